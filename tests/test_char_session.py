import dataclasses
import os
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from warden.char import cells, constraints, deck, measure, run, session
from warden.char.constraints import (HOLD_FALLING, HOLD_RISING, SETUP_FALLING, SETUP_HELD_0, SETUP_HELD_1,
                                     WIDTH_HIGH_FALL, WIDTH_HIGH_RISE, WIDTH_LOW)

ROOT = Path(__file__).resolve().parent.parent
CORNER = deck.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
VDD = CORNER.vdd
FAST = constraints.CONSTRAINT_SLEWS_NS[0]
SDOM = cells.sdom_or2()
DOM = cells.dom_or2()
PICOSECOND = 1e-12


def schematic(folder, name):
    """A cell's CDL as a netlist for ngspice, whose kit devices are subcircuits."""
    text = (ROOT / "cells" / f"{name}.cdl").read_text()
    path = Path(folder) / f"{name}.spice"
    path.write_text(re.sub(r"^M", "XM", text, flags=re.MULTILINE))
    return path


KIT_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT = {cell.name: cell for cell in cells.kit_library()}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    found = {name: schematic(folder, name) for name in ("DOM_OR2", "SDOM_OR2")}
    return {**found, **{name: KIT_SPICE for name in KIT}}


def source(name, node, points):
    return f"{name} {node} 0 pwl({' '.join(f'{time:g}n {level:g}' for time, level in points)})"


def text(points_a, points_b=((0, 0),), end=10.0):
    lines = ["* two sources", "VSS vss 0 0", "VDD vdd 0 1.2", source("VA", "in_a", points_a),
             source("VB", "in_b", points_b), "R1 in_a out 1k", "C1 out 0 1f"]
    control = deck.control(end, 0.002, ["v(out)", "i(VDD)"], "waves.txt", 0.1)
    return "\n".join(lines + control) + "\n"


# reading a deck

def test_deck_is_read_with_its_sources_and_transient():
    found = session.read_deck(text([(0, 0), (2, 0), (2.05, 1.2)]))
    assert found.sources["VA"] == ("in_a", [(0.0, 0.0), (2.0, 0.0), (2.05, 1.2)])
    assert found.driven == {"vss", "vdd", "in_a", "in_b"}
    assert found.transient == session.Transient(0.002, 10.0, 0.1, ("v(out)", "i(VDD)"))


@pytest.mark.parametrize("broken", [
    lambda deck_: deck_.split(".control")[0],
    lambda deck_: re.sub(r"^tran .*$", "", deck_, flags=re.MULTILINE),
    lambda deck_: re.sub(r"^wrdata .*$", "", deck_, flags=re.MULTILINE),
])
def test_deck_without_its_transient_fails(broken):
    with pytest.raises(session.SessionError, match="no control section"):
        session.read_deck(broken(text([(0, 0)])))


def test_source_that_starts_late_fails():
    with pytest.raises(session.SessionError, match="does not start at 0"):
        session.read_deck(text([(0.5, 0), (2, 1.2)]))


@pytest.mark.parametrize("name, vector", [("v(X0.N_DYN)", "x0.n_dyn"), ("i(VDD0)", "vdd0#branch")])
def test_vector_names(name, vector):
    assert session.vector_name(name) == vector


def test_vector_of_another_kind_fails():
    with pytest.raises(session.SessionError, match="neither"):
        session.vector_name("p(VDD0)")


# where runs part

def test_equal_decks_never_part():
    first = session.read_deck(text([(0, 0), (2, 0), (2.05, 1.2)]))
    assert session.diverge(first, first) is None


@pytest.mark.parametrize("order", [1, -1])
def test_decks_part_where_the_earlier_ramp_starts(order):
    early = session.read_deck(text([(0, 0), (2, 0), (2.05, 1.2), (4, 1.2), (4.05, 0)]))
    late = session.read_deck(text([(0, 0), (2, 0), (2.05, 1.2), (5, 1.2), (5.05, 0)]))
    first, second = (early, late)[::order]
    assert session.diverge(first, second) == pytest.approx(4.0)


def test_decks_part_on_the_second_source():
    first = session.read_deck(text([(0, 0)], [(0, 0), (3, 0), (3.1, 1.2)]))
    second = session.read_deck(text([(0, 0)], [(0, 0), (3, 0), (3.2, 1.2)]))
    assert session.diverge(first, second) == pytest.approx(3.0)


def test_decks_with_other_sources_fail():
    first = session.read_deck(text([(0, 0)]))
    second = session.read_deck(text([(0, 0)]).replace("VB in_b", "VC in_b"))
    with pytest.raises(session.SessionError, match="missing"):
        session.diverge(first, second)


@pytest.mark.parametrize("gap, moved", [
    (session.LEAD_NS + session.QUIET_NS + 0.01, False),
    (session.LEAD_NS + session.QUIET_NS - 0.01, True),
])
def test_prefix_ends_before_a_ramp_that_ends_near_it(gap, moved):
    ramp_end = 4.0 - gap
    found = session.read_deck(text([(0, 0), (ramp_end - 0.05, 0), (ramp_end, 1.2)]))
    end = session.prefix_end(found, 4.0)
    assert end == pytest.approx(ramp_end - 0.05 - session.LEAD_NS if moved else 4.0 - session.LEAD_NS)


def test_restart_settles_after_the_last_shared_ramp():
    found = session.read_deck(text([(0, 0), (0.95, 0), (1.0, 1.2), (5.0, 1.2), (5.05, 0)]))
    assert session.prefix_end(found, 8.0) == pytest.approx(5.05 + session.SETTLE_NS)
    assert session.prefix_end(found, 4.0) == pytest.approx(1.0 + session.SETTLE_NS)


@pytest.mark.parametrize("points, differs", [([(0, 0)], 4.0), ([(0, 0), (0.2, 0), (0.25, 1.2)], 0.6)])
def test_runs_that_share_no_ramp_have_no_prefix(points, differs):
    assert session.prefix_end(session.read_deck(text(points)), differs) is None


def test_cut_waveform_starts_at_its_level_then():
    points = [(0, 0), (2, 0), (2.1, 1.2), (5, 1.2)]
    found = session.cut(points, 2.05)
    assert [value for point in found for value in point] == pytest.approx([0, 0.6, 0.05, 1.2, 2.95, 1.2])
    assert session.same_until(points, [(0, 0), (2, 0), (2.1, 1.2)], 4.0)
    assert not session.same_until(points, [(0, 0), (2, 0), (2.2, 1.2)], 4.0)


# restarting from the prefix against full runs, in processes of their own

def crossings(waves, name, after):
    """The 50 % crossings of a node after a time in ns, where a restarted run has waves."""
    values = waves[name]
    return sorted(moment for rising in (True, False)
                  for moment in measure.crossings(waves.time, values, VDD / 2, rising) if moment > after * 1e-9)


def both_ways(decks, folder):
    """The waves of each deck restarted from its set-up steps, as the delay runs of an arc are."""
    restarted = []
    deck_, when = decks[0]
    runs = session.Restart(session.Session(Path(folder) / "kept"), deck_, when.edge_start)
    for index, (deck_, _) in enumerate(decks):
        restarted.append(runs.run(deck_, Path(folder) / f"kept/run{index}"))
    return restarted, runs.moment


def alone(deck_, folder):
    return session.Restart(session.Session(folder), deck_, None).run(deck_, Path(folder) / "run")


def arc_decks(cell, netlist, arc, edge, loads=(0.001, 0.108)):
    sequence = getattr(cell.arcs[arc], edge)[0]
    found = []
    for slew in (deck.SLEWS_NS[4],):
        written, when = deck.arc_deck(cell, sequence, slew, loads, CORNER, netlist)
        found.append((session.read_deck(written), when))
    return found


def pooled(calls):
    """Each call in a fresh process, two at a time as on CI's two cores, by key."""
    with ProcessPoolExecutor(max_workers=2, mp_context=run.fresh(), max_tasks_per_child=1) as pool:
        futures = {key: pool.submit(function, *arguments) for key, (function, arguments) in calls.items()}
        return {key: future.result() for key, future in futures.items()}


# the kit OR4's inputs B to D have A's sequences, so A stands for them
ARCS = [(cell, arc, edge) for cell in (SDOM, DOM, *KIT.values()) for arc in range(len(cell.arcs))
        for edge in ("rise", "fall") if getattr(cell.arcs[arc], edge) and (cell.name, arc) not in
        (("sg13g2_or4_1", 1), ("sg13g2_or4_1", 2), ("sg13g2_or4_1", 3))]
ARC_IDS = [f"{cell.name}-{cell.arcs[arc].related}-{edge}" for cell, arc, edge in ARCS]
ARC_OF = dict(zip(ARC_IDS, ARCS))


@pytest.fixture(scope="module")
def arc_runs(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("arcs")
    calls, timing = {}, {}
    for name, (cell, arc, edge) in zip(ARC_IDS, ARCS):
        decks = arc_decks(cell, netlists[cell.name], arc, edge)
        calls[name, "kept"] = (both_ways, (decks, folder / name))
        calls[name, "alone"] = (alone, (decks[0][0], folder / name / "alone"))
        timing[name] = decks[0][1]
    return pooled(calls), timing


@pytest.mark.parametrize("name", ARC_IDS)
def test_arc_restart_equals_full_run(arc_runs, name):
    found, timing = arc_runs
    (restarted,), moment = found[name, "kept"]
    when, full = timing[name], found[name, "alone"]
    cell, arc, edge = ARC_OF[name]
    if getattr(cell.arcs[arc], edge)[0].steps:
        assert moment == pytest.approx(when.edge_start - when.gap + deck.SETUP_RAMP_NS / 2 + session.SETTLE_NS)
    else:
        assert moment is None
        moment = 0.0
    for copy in (0, 1):
        kept = crossings(restarted, f"v(out_{copy})", moment)
        own = crossings(full, f"v(out_{copy})", moment)
        assert len(kept) == len(own) > 0
        assert kept == pytest.approx(own, abs=0.1 * PICOSECOND)


SLOW = deck.Corner("slow_1p08V_125C", "ss", 1.08, 125.0)


def characterised(jobs, folder, together):
    """Delay runs measured as one group restarted from its set-up steps, or each as a full run alone."""
    groups = [run.Group(Path(folder), jobs)] if together else [run.Group(job.folder, [job]) for job in jobs]
    run.run_all(groups, 2)
    return [job.result for job in jobs]


def test_energy_of_restarted_runs_equals_full_runs(netlists, tmp_path):
    # DOM_OR2's reset at the slow corner and 0.3 pF, where a restart too close to the edge took 3 % off
    found = {}
    for together in (True, False):
        jobs = [job for job in run.jobs_for(DOM, SLOW, netlists["DOM_OR2"], tmp_path / str(together),
                                            (deck.SLEWS_NS[0], deck.SLEWS_NS[4]), (0.001, 0.3))
                if job.kind == "arc" and job.edge == "fall" and job.side == 0]
        found[together] = characterised(jobs, tmp_path / f"group{together}", together)
    for kept, alone_ in zip(found[True], found[False]):
        assert kept["energy"] == pytest.approx(alone_["energy"], rel=0.005)
        assert kept["delay"] == pytest.approx(alone_["delay"], abs=0.0005)


# the grid point that a cold search of each kind found on the schematic cell at tt, which a trial 2 ps
# later passes by a clear margin
OFFSETS = {
    ("SDOM_OR2", "setup_held_0"): -0.0185, ("SDOM_OR2", "setup_held_1"): -0.0545, ("SDOM_OR2", "hold_rising"): 0.157,
    ("SDOM_OR2", "setup_falling"): 0.1805, ("SDOM_OR2", "hold_falling"): -0.0035,
    ("SDOM_OR2", "width_high_rise"): 1.0495, ("SDOM_OR2", "width_high_fall"): 1.6245, ("SDOM_OR2", "width_low"): 0.08,
    ("DOM_OR2", "setup_held_0"): -0.0305, ("DOM_OR2", "hold_rising"): 0.114, ("DOM_OR2", "width_high_rise"): 0.886,
    ("DOM_OR2", "width_low"): 0.068, ("SDOM_OR2", "width_low_light"): 0.079, ("DOM_OR2", "width_low_light"): 0.1355}


def trial_both_ways(search, offset):
    """One trial's waves and margin restarted from the search's prefix, the prefix's end, and the deck."""
    constraints.start(search)
    trial_, deck_ = constraints.search_deck(search, offset)
    waves = search.runs.run(deck_, search.folder / "trial")
    return waves, constraints.margin(search.kind, waves, trial_, VDD), search.runs.moment, deck_, trial_


@pytest.fixture(scope="module")
def trial_runs(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("trials")
    calls, trials = {}, {}
    for cell in (SDOM, DOM):
        for kind in constraints.kinds_for(cell):
            name = f"{cell.name}-{kind.name}"
            load = 0.108 if kind.largest_load else 0.001
            # kinds that keep the full sequence are restarted here all the same, to show why they keep it
            search = constraints.Search(cell, dataclasses.replace(kind, restart=True), "A", CORNER,
                                        netlists[cell.name], folder / name, FAST, FAST, load)
            offset = OFFSETS[cell.name, kind.name] + 0.002
            trial_, deck_ = constraints.search_deck(search, offset)
            calls[name, "kept"] = (trial_both_ways, (search, offset))
            calls[name, "alone"] = (alone, (deck_, folder / name / "alone"))
            trials[name] = (kind, trial_)
    return pooled(calls), trials


KINDS = [pytest.param(f"{cell.name}-{kind.name}", id=f"{cell.name}-{kind.name}",
                      marks=[] if kind.restart else [pytest.mark.xfail(reason=(
                          "a slow edge of Y moved by more than 0.1 ps, so this kind keeps the full sequence"),
                          strict=False)])
         for cell in (SDOM, DOM) for kind in constraints.kinds_for(cell)]


@pytest.mark.parametrize("name", KINDS)
def test_search_restart_equals_full_run(trial_runs, name):
    found, trials = trial_runs
    kept, kept_margin, moment, _, _ = found[name, "kept"]
    full, (kind, trial_) = found[name, "alone"], trials[name]
    assert moment is not None and moment > 1.0
    # one breakpoint added to a full run at the restart's moment moves a margin by up to 3e-4 of VDD
    assert constraints.margin(kind, full, trial_, VDD) == pytest.approx(kept_margin, abs=1e-3)
    assert kept_margin >= 0
    for node in ("v(out)", "v(x0.n_dyn)"):
        restarted, own = crossings(kept, node, moment), crossings(full, node, moment)
        assert len(restarted) == len(own)
        assert restarted == pytest.approx(own, abs=0.1 * PICOSECOND)


def prefix_of(search):
    constraints.start(search)
    return search.runs.moment


@pytest.mark.parametrize("kind", [kind for kind in constraints.kinds_for(SDOM) if not kind.restart])
def test_kind_that_keeps_the_full_sequence_has_no_prefix(netlists, tmp_path, kind):
    search = constraints.Search(SDOM, kind, "A", CORNER, netlists["SDOM_OR2"], tmp_path, FAST, FAST, 0.001)
    assert run.isolated(prefix_of, search) is None


def separate_trial(search, offset):
    trial_, deck_ = constraints.search_deck(search, offset)
    waves = alone(deck_, search.folder / f"alone{len(search.trials)}")
    return constraints.margin(search.kind, waves, trial_, VDD)


def separate_search(search):
    """The search with every trial a full run in a process of its own, as before the kept circuit."""
    def trial_alone(found, offset):
        value = run.isolated(separate_trial, dataclasses.replace(found, trials=list(found.trials)), offset)
        found.trials.append((offset, value))
        return value
    constraints.try_offset = trial_alone
    return constraints.execute(search)


def test_kept_circuit_search_equals_separate_runs(netlists, tmp_path):
    hint = OFFSETS["SDOM_OR2", "hold_falling"]
    kept = constraints.Search(SDOM, HOLD_FALLING, "A", CORNER, netlists["SDOM_OR2"], tmp_path / "kept",
                              FAST, FAST, 0.001, hint=hint)
    run.execute(kept)
    apart = constraints.Search(SDOM, HOLD_FALLING, "A", CORNER, netlists["SDOM_OR2"], tmp_path / "apart",
                               FAST, FAST, 0.001, hint=hint)
    apart = run.isolated(separate_search, apart)
    assert len(apart.trials) == len(kept.trials)
    assert apart.value == pytest.approx(kept.value, abs=0.1e-3)


# a failure anywhere in a search fails the whole search with the deck of the trial

class BrokenTrial(constraints.Search):
    """A search whose third trial is spoilt in one way, in the process that runs it."""

    def perform(self):
        spoil = self.spoil
        made = constraints.search_deck

        def spoilt(search, offset):
            trial_, deck_ = made(search, offset)
            if len(search.trials) != 2:
                return trial_, deck_
            if spoil == "errors":
                # a source the circuit does not have
                sources = {**deck_.sources, "VNONE": ("none", [(0.0, 0.0)])}
                return trial_, dataclasses.replace(deck_, sources=sources)
            if spoil == "stops":
                return trial_, deck_
            saved = tuple(name.replace("n_dyn", "n_none") for name in deck_.transient.saved)
            return trial_, dataclasses.replace(deck_, transient=dataclasses.replace(deck_.transient, saved=saved))

        constraints.search_deck = spoilt
        if spoil == "stops":
            command = session.Session.command

            def stopping(self_, line):
                # the third trial's transient ends short of the deck's end
                if line.startswith("tran ") and len(search_trials) == 2:
                    words = line.split()
                    words[2] = f"{float(words[2][:-1]) / 2:.6g}n"
                    line = " ".join(words)
                return command(self_, line)
            search_trials = self.trials
            session.Session.command = stopping
        return constraints.execute(self)


@pytest.mark.parametrize("spoil, message", [
    ("errors", "vnone"),
    ("stops", "the transient stopped"),
    ("unreadable", "no vector x0.n_none"),
])
def test_failure_in_a_trial_fails_the_search_with_its_deck(netlists, tmp_path, spoil, message):
    search = BrokenTrial(SDOM, SETUP_HELD_0, "A", CORNER, netlists["SDOM_OR2"], tmp_path / "search", FAST, FAST,
                         0.001, hint=0.03)
    search.spoil = spoil
    with pytest.raises(run.CharError) as error:
        run.execute(search)
    assert str(tmp_path / "search" / "trial2" / "deck.sp") in str(error.value)
    assert message in str(error.value).lower()


class Crashing(constraints.Search):
    """A search whose process dies after writing its first deck, as a crash of ngspice takes it down."""

    def perform(self):
        deck_ = self.folder / "trial0" / "deck.sp"
        deck_.parent.mkdir(parents=True)
        deck_.write_text("* the deck that ngspice was running\n")
        os._exit(139)


def test_crash_of_the_process_names_the_deck_it_ran(netlists, tmp_path):
    search = Crashing(SDOM, HOLD_FALLING, "A", CORNER, netlists["SDOM_OR2"], tmp_path / "search", FAST, FAST, 0.001)
    with pytest.raises(run.CharError, match="ended without a result") as error:
        run.execute(search)
    assert str(tmp_path / "search" / "trial0" / "deck.sp") in str(error.value)


def test_broken_netlist_fails_with_the_prefix_deck(netlists, tmp_path):
    broken = tmp_path / "SDOM_OR2.spice"
    text = netlists["SDOM_OR2"].read_text()
    broken.write_text(re.sub(r"^(XMPC .*?) w=\S+", r"\1 w=-1u", text, count=1, flags=re.MULTILINE))
    assert broken.read_text() != text
    search = constraints.Search(SDOM, HOLD_FALLING, "A", CORNER, broken, tmp_path / "search", FAST, FAST, 0.001)
    with pytest.raises(run.CharError) as error:
        run.execute(search)
    assert str(tmp_path / "search") in str(error.value) and ".sp" in str(error.value)


class Printed:
    """What Session.check reads: the lines ngspice printed, a folder for its log and no exit."""

    def __init__(self, folder, lines):
        self.folder, self.output, self.exited = folder, lines, None


@pytest.mark.parametrize("line", ["stderr Error: unknown subckt", "stdout fatal error in model",
                                  "stderr Error: ngspice.dll cannot recover", "stderr Please check line 12"])
def test_printed_error_fails(tmp_path, line):
    with pytest.raises(session.SessionError, match="loading"):
        session.Session.check(Printed(tmp_path, ["stdout Circuit: deck", line]), "loading")


def test_printed_warning_passes_and_is_logged(tmp_path):
    session.Session.check(Printed(tmp_path, ["stderr Warning: a pwl time repeated"]), "loading")
    assert "Warning" in (tmp_path / "session.log").read_text()
