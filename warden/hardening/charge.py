import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import count

from warden.char.deck import DeckError, ramp_source, subcircuit_ports
from warden.hardening.common import StudyError, bisect, run, setting

RISE_PS = 5.0
FALL_PS = 50.0
# N_FOOT needs the most, up to 124 fC at fast and -40 C, so 200 fC flips every node; twelve halvings
# give 0.05 fC
TOP_FC = 200.0
HALVINGS = 12
RAMP_NS = 0.02
WINDOW_NS = 2.0
# the set-up and a park run at long steps, and a grid of time points bounds the step through the
# strike itself: on both cells at typ this matched a 1 ps step to within 0.05 fC
LONGEST_STEP_PS = 1000.0
GRID_PS = 5.0
GRID_SPAN_PS = 300.0
# Y must be within this share of VDD of its held level when the strike starts
SETTLED_PCT = 10.0
LEVELS = ("start", "highest", "lowest")


@dataclass(frozen=True)
class Strike:
    """One node struck in one state: the CLK and A points (ns, share of VDD) that set the state up, the
    level Y holds, the way the current pulls the node, and the moment of the strike in ns."""
    name: str
    node: str
    pull: int
    held: int
    clock: tuple
    data: tuple
    moment: float


# CLK rises at 1 ns; a precharge follows an evaluation that ends at 3 ns
EVALUATION = ((0, 0), (1, 1))
PRECHARGE = ((0, 0), (1, 1), (3, 0))
LOW = ((0, 0),)
HIGH_IN_EVALUATION = ((0, 0), (0.5, 1))
HIGH_UNTIL_PRECHARGE = ((0, 0), (0.5, 1), (3.5, 0))
# a 10 us park at typ and 125 C moved neither parked figure by 0.4 fC
PARK_NS = 300.0

# N_FOOT is pulled down because below VSS it opens the off pull-down network onto N_DYN. Pushed up,
# it only reverse-biases that network and lifts SDOM_OR2's held 0 through MNO and MN5 against the
# footers: DOM_OR2 held at 200 fC at the three corners, and SDOM_OR2 flipped at 172 fC against 92 fC
# at typ, 109 fC against 81 fC at slow, and not at 200 fC at fast.
EVALUATED = (
    Strike("n_dyn_evaluation", "x1.n_dyn", -1, 0, EVALUATION, LOW, 3),
    Strike("n_foot_evaluation", "x1.n_foot", -1, 0, EVALUATION, LOW, 3),
    Strike("y0_evaluation", "y", 1, 0, EVALUATION, LOW, 3),
    Strike("y1_evaluation", "y", -1, 1, EVALUATION, HIGH_IN_EVALUATION, 3),
)
HELD = (
    Strike("y0_precharge", "y", 1, 0, PRECHARGE, LOW, 5),
    Strike("y1_precharge", "y", -1, 1, PRECHARGE, HIGH_UNTIL_PRECHARGE, 5),
    Strike("y0_parked", "y", 1, 0, PRECHARGE, LOW, PARK_NS),
    Strike("y1_parked", "y", -1, 1, PRECHARGE, HIGH_UNTIL_PRECHARGE, PARK_NS),
)
STRIKES = {"DOM_OR2": EVALUATED, "SDOM_OR2": EVALUATED + HELD}


def source(node, pull, charge, moment):
    """A double-exponential current from the moment in ns whose integral is the charge in fC, drawn out
    of the node (pull -1) or pushed into it (pull 1)."""
    amplitude = charge * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12)
    ends = f"0 {node}" if pull > 0 else f"{node} 0"
    return f"ISTRIKE {ends} exp(0 {amplitude:.9g} {moment:g}n {RISE_PS:g}p {moment:g}n {FALL_PS:g}p)"


def grid(moment):
    """A quiet source with a corner every GRID_PS from the strike on; ngspice takes a time point at
    every corner of a pwl source and sets no breakpoint for an exp() source."""
    corners = [moment + index * GRID_PS * 1e-3 for index in range(int(GRID_SPAN_PS / GRID_PS) + 1)]
    return f"VGRID grid 0 pwl(0 0 {' '.join(f'{corner:.6f}n 0' for corner in corners)})"


def trial_deck(header, netlist, cell, ports, strike, charge, vdd):
    end = strike.moment + WINDOW_NS
    direction = "pulled down" if strike.pull < 0 else "pushed up"
    nodes = {"A": "a", "B": "b", "CLK": "clk", "Y": "y", "VDD": "vdd", "VSS": "0"}
    lines = [f"* {cell} {strike.name}, {strike.node} {direction} by {charge:.6g} fC", header,
             f'.include "{netlist}"', f"VDD vdd 0 {vdd:g}", ramp_source("CLK", strike.clock, vdd, RAMP_NS),
             ramp_source("A", strike.data, vdd, RAMP_NS), "VB b 0 0", grid(strike.moment),
             f"X1 {' '.join(nodes[port] for port in ports)} {cell}",
             source(strike.node, strike.pull, charge, strike.moment),
             ".control", "set num_threads=1", f"tran 1p {end:g}n 0 {LONGEST_STEP_PS:g}p",
             f"meas tran y_start find v(y) at={strike.moment:g}n",
             f"meas tran y_highest max v(y) from={strike.moment:g}n to={end:g}n",
             f"meas tran y_lowest min v(y) from={strike.moment:g}n to={end:g}n"]
    for level in LEVELS:
        lines += [f"let {level} = 100 * y_{level} / {vdd:g}", f'echo "{level} = $&{level}"']
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def upset(found, strike, deck):
    """Whether Y crossed half of VDD after the strike, from the deck's levels of Y in % of VDD."""
    if abs(found["start"] - 100 * strike.held) > SETTLED_PCT:
        raise StudyError(f"{deck}: Y is at {found['start']:.1f} % of VDD at the strike, not held at {strike.held}")
    if strike.held:
        return found["lowest"] < 50
    return found["highest"] > 50


def trial(environment, cell, ports, strike, charge, name):
    text = trial_deck(environment.header, environment.netlist, cell, ports, strike, charge, environment.vdd)
    found = run(environment.folder, name, text, LEVELS)
    return upset(found, strike, environment.folder / f"{name}.sp")


def critical(environment, cell, ports, strike):
    """The least charge in fC that flips Y, bisected between none and TOP_FC."""
    trials = count()

    def flips(charge):
        return trial(environment, cell, ports, strike, charge, f"{strike.name}_{next(trials):02d}")

    try:
        return bisect(flips, 0.0, TOP_FC, HALVINGS)
    except StudyError as error:
        raise StudyError(f"{cell} {strike.name}: {error}") from None


def study(environment, cell):
    ports = subcircuit_ports(environment.netlist, cell)
    strikes = STRIKES[cell]
    # one ngspice a core; the parked strikes run longest, so they start first
    workers = max(1, min(len(strikes), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        started = {strike: pool.submit(critical, environment, cell, ports, strike)
                   for strike in sorted(strikes, key=lambda strike: -strike.moment)}
        try:
            return {f"{cell.lower()}_qcrit_{strike.name}_fc": started[strike].result() for strike in strikes}
        finally:
            # a failed strike cancels those not yet started
            pool.shutdown(cancel_futures=True)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1 or arguments[0] not in STRIKES:
        print(f"usage: python3 -m warden.hardening.charge {'|'.join(STRIKES)}", file=sys.stderr)
        return 2
    cell = arguments[0]
    try:
        figures = study(setting(), cell)
    except (StudyError, DeckError, OSError) as error:
        print(f"critical charge failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
