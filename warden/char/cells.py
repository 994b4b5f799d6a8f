from dataclasses import dataclass, field

from . import deck


@dataclass(frozen=True)
class Sequence:
    """Input levels at the start, set-up steps, then the measured edge."""

    about: str
    start: dict
    steps: tuple
    pin: str
    rising: bool
    before: int
    after: int


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    timing_type: str
    sense: str
    when: str | None
    rise: tuple = ()
    fall: tuple = ()


@dataclass(frozen=True)
class State:
    when: str
    about: str
    start: dict
    steps: tuple
    output: int


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    output: str | None = None
    function: str | None = None
    latch: tuple | None = None
    flop: tuple | None = None
    clock: str | None = None
    arcs: tuple = ()
    states: tuple = ()
    pin_runs: dict = field(default_factory=dict)
    physical: bool = False
    max_capacitance: float = 0.3
    domino: bool = False
    supply: str = "VDD"
    ground: str = "VSS"
    grid: tuple | None = None

    def sequences(self):
        for arc in self.arcs:
            for edge, group in (("rise", arc.rise), ("fall", arc.fall)):
                for index, sequence in enumerate(group):
                    yield arc, edge, index, sequence


# a held 1 falls through MN5, MNO and the footers against the output keeper: at ss it reaches 50 %
# 1.6 ns after CLK rises at 0.108 pF and 3.8 ns at 0.3 pF, which would set the evaluation
SDOM_MAX_CAPACITANCE_PF = 0.108


def _or2_side_states(pins):
    return ({pins[0]: 1}, {pins[1]: 1}, {pins[0]: 1, pins[1]: 1})


def _side_name(side):
    return "&".join(sorted(side))


def _data_arcs(evaluation):
    return [
        Arc(pin, "Y", "combinational", "positive_unate", f"CLK & !{other}", rise=(
            Sequence(
                about=f"every input low, {evaluation}, then {pin} rises in evaluation",
                start={"A": 0, "B": 0, "CLK": 0},
                steps=({"CLK": 1},),
                pin=pin, rising=True, before=0, after=1),))
        for pin, other in (("A", "B"), ("B", "A"))]


def dom_or2():
    inputs = ("A", "B")
    rise = tuple(
        Sequence(
            about=f"{_side_name(side)} rise in precharge, then CLK rises and Y rises",
            start={"A": 0, "B": 0, "CLK": 0},
            steps=(side,),
            pin="CLK", rising=True, before=0, after=1)
        for side in _or2_side_states(inputs))
    reset = tuple(
        Sequence(
            about=f"{_side_name(side)} rise in precharge, CLK rises and Y rises, then CLK falls and Y falls",
            start={"A": 0, "B": 0, "CLK": 0},
            steps=(side, {"CLK": 1}),
            pin="CLK", rising=False, before=1, after=0)
        for side in _or2_side_states(inputs))
    arcs = [Arc("CLK", "Y", "combinational", "positive_unate", "A | B", rise=rise, fall=reset)]
    arcs += _data_arcs("CLK rises and Y stays 0")
    return Cell(
        name="DOM_OR2", inputs=("A", "B", "CLK"),
        output="Y", function="CLK & (A | B)", clock="CLK", domino=True, arcs=tuple(arcs),
        states=_domino_states(held=False), pin_runs=_domino_pin_runs())


def sdom_or2():
    inputs = ("A", "B")
    rise = tuple(
        Sequence(
            about=f"every input low, CLK rises and falls so Y is held at 0, {_side_name(side)} rise in precharge, "
                  "then CLK rises and Y rises",
            start={"A": 0, "B": 0, "CLK": 0},
            steps=({"CLK": 1}, {"CLK": 0}, side),
            pin="CLK", rising=True, before=0, after=1)
        for side in _or2_side_states(inputs))
    fall = (
        Sequence(
            about="A high, CLK rises and falls so Y is held at 1, A falls in precharge, then CLK rises and Y falls",
            start={"A": 1, "B": 0, "CLK": 0},
            steps=({"CLK": 1}, {"CLK": 0}, {"A": 0}),
            pin="CLK", rising=True, before=1, after=0),)
    arcs = [Arc("CLK", "Y", "rising_edge", "non_unate", None, rise=rise, fall=fall)]
    arcs += _data_arcs("CLK rises and Y evaluates to 0")
    return Cell(
        name="SDOM_OR2", inputs=("A", "B", "CLK"),
        output="Y", latch=("CLK", "A | B"), clock="CLK", domino=True, arcs=tuple(arcs),
        states=_domino_states(held=True), pin_runs=_domino_pin_runs(), max_capacitance=SDOM_MAX_CAPACITANCE_PF)


def _domino_states(held):
    states = []
    for a in (0, 1):
        for b in (0, 1):
            levels = {"A": a, "B": b}
            term = f"{'' if a else '!'}A & {'' if b else '!'}B"
            evaluated = int(a or b)
            states.append(State(
                when=f"CLK & {term}", about=f"A={a} B={b} set in precharge, CLK parked high",
                start={"A": 0, "B": 0, "CLK": 0}, steps=(levels, {"CLK": 1}), output=evaluated))
            if not held:
                states.append(State(
                    when=f"!CLK & {term}", about=f"A={a} B={b}, CLK parked low",
                    start={"A": 0, "B": 0, "CLK": 0}, steps=(levels,), output=0))
                continue
            for y in (0, 1):
                states.append(State(
                    when=f"!CLK & {term} & {'' if y else '!'}Y",
                    about=f"Y held at {y} by an evaluation, then A={a} B={b} set in precharge, CLK parked low",
                    start={"A": y, "B": 0, "CLK": 0},
                    steps=({"CLK": 1}, {"CLK": 0}, {"A": 0}, levels), output=y))
    return tuple(states)


def _domino_pin_runs():
    # input edges that move no output, from Y held at 0 by an evaluation: the pin's capacitance and
    # its share of energy
    low = {"A": 0, "B": 0, "CLK": 0}
    held = ({"CLK": 1}, {"CLK": 0})
    return {
        "CLK": (
            Sequence("every input low, Y held at 0, CLK rises", low, held, "CLK", True, 0, 0),
            Sequence("every input low, Y held at 0, CLK falls", low, held + ({"CLK": 1},), "CLK", False, 0, 0)),
        "A": (
            Sequence("Y held at 0, A rises in precharge", low, held, "A", True, 0, 0),
            Sequence("Y held at 0, A falls in precharge", low, held + ({"A": 1},), "A", False, 0, 0)),
        "B": (
            Sequence("Y held at 0, B rises in precharge", low, held, "B", True, 0, 0),
            Sequence("Y held at 0, B falls in precharge", low, held + ({"B": 1},), "B", False, 0, 0)),
    }


def inv_x1(name="INV_X1", grid=None):
    arc = Arc("A", "Y", "combinational", "negative_unate", None,
              rise=(Sequence("A falls and Y rises", {"A": 1}, (), "A", False, 0, 1),),
              fall=(Sequence("A rises and Y falls", {"A": 0}, (), "A", True, 1, 0),))
    states = (
        State("!A", "A low", {"A": 0}, (), 1),
        State("A", "A high", {"A": 1}, (), 0))
    pins = {"A": (Sequence("A rises and Y falls", {"A": 0}, (), "A", True, 1, 0),
                  Sequence("A falls and Y rises", {"A": 1}, (), "A", False, 0, 1))}
    return Cell(name=name, inputs=("A",), output="Y", function="!A", arcs=(arc,),
                states=states, pin_runs=pins, grid=grid)


def tie(name, level):
    return Cell(name=name, inputs=(), output="Y", function=str(level),
                states=(State("", "no input", {}, (), level),))


def physical(name):
    return Cell(name=name, inputs=(), physical=True)


# the kit reference's tables leave out the dense grid's points where the committed tables at commit 3e0c359
# interpolate to within 2 % on OR4 and 1.4 % on the flip-flop, at all three corners, from the points kept;
# at the middle points that signoff checks they came 3.6 % and 2 % off
KIT_OR4_GRID = (tuple(sorted(deck.SLEWS_NS + (0.0576,))), tuple(sorted(deck.LOADS_PF + (0.0066, 0.0122))))
KIT_FLOP_GRID = (deck.SLEWS_NS, tuple(sorted(deck.LOADS_PF + (0.0066,))))


def kit_or4():
    inputs = ("A", "B", "C", "D")
    low = {pin: 0 for pin in inputs}
    arcs, pins = [], {}
    for pin in inputs:
        rise = Sequence(f"the other inputs low, {pin} rises and X rises", low, (), pin, True, 0, 1)
        fall = Sequence(f"the other inputs low, {pin} falls and X falls", low, ({pin: 1},), pin, False, 1, 0)
        arcs.append(Arc(pin, "X", "combinational", "positive_unate", None, rise=(rise,), fall=(fall,)))
        pins[pin] = (rise, fall)
    states = []
    for code in range(16):
        levels = {pin: (code >> (3 - index)) & 1 for index, pin in enumerate(inputs)}
        when = " & ".join(f"{'' if levels[pin] else '!'}{pin}" for pin in inputs)
        states.append(State(when, f"inputs {levels}", levels, (), int(any(levels.values()))))
    return Cell(name="sg13g2_or4_1", inputs=inputs, output="X", function="A | B | C | D",
                arcs=tuple(arcs), states=tuple(states), pin_runs=pins, grid=KIT_OR4_GRID)


def kit_dfrbpq():
    reset = {"CLK": 0, "D": 0, "RESET_B": 0}
    release = ({"RESET_B": 1},)
    set_one = ({"RESET_B": 1, "D": 1}, {"CLK": 1}, {"CLK": 0})
    clock = Arc("CLK", "Q", "rising_edge", "non_unate", None,
                rise=(Sequence("reset released, D rises, then CLK rises and Q rises",
                               reset, release + ({"D": 1},), "CLK", True, 0, 1),),
                fall=(Sequence("a 1 clocked in, D falls, then CLK rises and Q falls",
                               reset, set_one + ({"D": 0},), "CLK", True, 1, 0),))
    # D moves only after the clock edge that stored the 1, so Q stays 1 in every side state
    clear = Arc("RESET_B", "Q", "clear", "positive_unate", None, fall=tuple(
        Sequence(f"a 1 clocked in, CLK={clk} D={d}, then RESET_B falls and Q falls",
                 reset, set_one[:2] + (() if clk else ({"CLK": 0},)) + ({"D": d},), "RESET_B", False, 1, 0)
        for clk in (0, 1) for d in (0, 1)))
    pins = {
        "CLK": (Sequence("reset released, D low, Q at 0, CLK rises", reset, release, "CLK", True, 0, 0),
                Sequence("reset released, D low, Q at 0, CLK falls", reset, release + ({"CLK": 1},),
                         "CLK", False, 0, 0)),
        "D": (Sequence("reset released, CLK low, D rises", reset, release, "D", True, 0, 0),
              Sequence("reset released, CLK low, D falls", reset, release + ({"D": 1},), "D", False, 0, 0)),
        "RESET_B": (Sequence("Q at 0, RESET_B rises", reset, (), "RESET_B", True, 0, 0),
                    Sequence("Q at 0, RESET_B falls", reset, release, "RESET_B", False, 0, 0)),
    }
    states = []
    for q in (0, 1):
        for reset_level in (0, 1):
            if q and not reset_level:
                continue
            for clk in (0, 1):
                for d in (0, 1):
                    if q:
                        steps = set_one[:2] + (() if clk else ({"CLK": 0},)) + ({"D": d},)
                    else:
                        steps = ({"RESET_B": reset_level}, {"CLK": clk}, {"D": d})
                    when = (f"{'' if clk else '!'}CLK & {'' if d else '!'}D & "
                            f"{'' if reset_level else '!'}RESET_B & {'' if q else '!'}Q")
                    states.append(State(when, when, reset, steps, q))
    return Cell(name="sg13g2_dfrbpq_1", inputs=("CLK", "D", "RESET_B"), output="Q",
                flop=("CLK", "D", "!RESET_B"), clock="CLK", arcs=(clock, clear), states=tuple(states),
                pin_runs=pins, grid=KIT_FLOP_GRID)


def kit_library():
    return (inv_x1("sg13g2_inv_1"), kit_or4(), kit_dfrbpq())


# INV_X1's delay is concave in load between 1 fF and 23.4 fF, where lookups on the kit's grid came up to 15 %
# fast; the kit reference inverter's grid left 5.1 % between 1 fF and 6.6 fF, so 3.8 fF is added
INV_X1_GRID = (deck.DENSE_SLEWS_NS, tuple(sorted(deck.DENSE_LOADS_PF + (0.0038,))))


def library():
    return (
        inv_x1(grid=INV_X1_GRID), tie("TIEHI", 1), tie("TIELO", 0), physical("TAP"),
        physical("FILL_X1"), physical("FILL_X2"), physical("FILL_X4"),
        dom_or2(), sdom_or2())
