import argparse
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from warden.char.parse import LibertyError, parse_liberty
from warden.char.targets import TargetError, load_unit_ff
from warden.hardening import charge
from warden.hardening.common import StudyError
from warden.hardening.report import FIGURE, table
from warden.studies.candidates import CANDIDATES, CELL, SIZED, CandidateError, check, sized_counts
from warden.studies.candidates import number as spice_number

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TEMPS = (-40.0, 25.0, 125.0)
TYPICAL = ("typ_1p20V_25C", 25.0)
LOADS_FF = (1.0, 23.4)
# the runs of each candidate: the benches at 1 fF, the delays at 23.4 fF, and the holding bench on
# the eight-input stand-in without and with the extracted wiring
VARIANTS = ("benches", "load", "standin", "standin_wired")
SUMMARY = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)+): (.*)$")
CONDITION = re.compile(r"(\w+)=(\S+)")
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
MORE = re.compile(r" and \d+ more$")

DELAYS = {
    "domino_delay.sdom_or2_clk_rise_to_y_rise_ps": "CLK rise to Y rise",
    "domino_delay.sdom_or2_clk_rise_to_y_fall_ps": "CLK rise to Y fall",
    "domino_delay.sdom_or2_a_rise_to_y_rise_ps": "A rise to Y rise",
}
FASTEST = "domino_delay.sdom_or2_clk_rise_to_y_rise_ps"
TIE_BREAK = "domino_delay.sdom_or2_a_rise_to_y_rise_ps"
NODES = {
    "n_dyn_evaluation": "N_DYN pulled down, evaluation",
    "n_foot_evaluation": "N_FOOT pulled down, evaluation",
    "y0_evaluation": "Y held at 0 pushed up, evaluation",
    "y1_evaluation": "Y held at 1 pulled down, evaluation",
    "y0_precharge": "Y held at 0 pushed up, precharge",
    "y1_precharge": "Y held at 1 pulled down, precharge",
    "y0_parked": "Y held at 0 pushed up, CLK parked low",
    "y1_parked": "Y held at 1 pulled down, CLK parked low",
}
CHARGES = {f"sdom_or2_charge.sdom_or2_qcrit_{node}_fc": words for node, words in NODES.items()}
NOISE = {
    "sdom_or2_noise.sdom_or2_ung_v": "UNG",
    "sdom_or2_noise.sdom_or2_immunity_100ps_v": "least amplitude of a 100 ps pulse on A",
}
CLOCK = "clock_pin.sdom_or2_clk_capacitance_ff"
ENERGY = {"domino_cost.sdom_held_0_cycle_energy_fj": "energy"}
HOLDING = {
    "domino_holding.holding_distance_pct": "holding distance (% of VDD)",
    "domino_holding.lowest_dip_pct": "lowest held 1 (% of VDD)",
}
STUDIED = (*DELAYS, *CHARGES, *NOISE, CLOCK, *ENERGY, *HOLDING)
# the benches whose specification rows the study judges, beside those it reads figures from
SPEC_BENCHES = ("domino_holding", "domino_parked", "domino_keeper", "cascade")
# rule 2 takes the charge bench's own bisection step as its only tolerance
RESOLUTION_FC = charge.TOP_FC / 2 ** charge.HALVINGS
NOISE_SHARE = 0.10
RULES = {
    1: "every specification row passes at every corner and temperature",
    2: f"no node's critical charge below today's by more than one step of {RESOLUTION_FC:.4g} fC",
    3: "UNG and the 100 ps point within 10 % of today's",
}


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""

    def passes(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def bound(self):
        words = []
        if self.low is not None:
            words.append(f"at least {self.low:g}")
        if self.high is not None:
            words.append(f"at most {self.high:g}")
        return " and ".join(words) + (f" {self.unit}" if self.unit else "")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: {text} is not a finite number")
    return value


def bare_names(wanted, bench):
    """The names of the wanted figures, given as bench.name, that a bench prints."""
    return sorted(name.split(".", 1)[1] for name in wanted if name.startswith(bench + "."))


def read_log_text(text, names, where):
    """The named figures of one run, as its deck or command printed them as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            value = number(match.group(2), f"{where}, {match.group(1)}")
            if match.group(1) in found and found[match.group(1)] != value:
                raise StudyError(f"{where}: {match.group(1)} printed twice with different values")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)}")
    return found


def read_log(path, names):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    return read_log_text(text, names, path)


def run_folder(out, bench, label):
    return Path(out) / "spec" / bench / re.sub(r"[^\w.+-]", "_", label)


def read_output(text, out, wanted):
    """Every run of one `signoff sim`, by (corner, temperature, load in fF): its figures as bench.name.

    The summary lines give each run and the figures that signoff read, with at most 30 names, so the
    figures come from each run's own log, and every figure that the summary shows must agree with it
    to its five digits. A failed run, a figure given as none, or a line that cannot be read fails.
    """
    runs = {}
    for line in text.splitlines():
        if line.startswith(("row ", "Not a sign-off", "note:")) or not line.strip():
            continue
        match = SUMMARY.match(line)
        if not match:
            raise StudyError(f"unread line of signoff sim: {line}")
        bench, corner, conditions, summary = match.groups()
        label = f"{corner}{conditions}"
        settings = dict(CONDITION.findall(conditions))
        if "temp" not in settings:
            raise StudyError(f"no temperature in: {line}")
        temp = number(settings["temp"], line)
        try:
            load = round(spice_number(settings.get("cload", "1f")) * 1e15, 6)
        except CandidateError as error:
            raise StudyError(f"{error} in: {line}") from None
        items = MORE.sub("", summary).split(", ")
        shown = {}
        for item in items:
            figure = FIGURE.match(item)
            if not figure:
                raise StudyError(f"{bench} at {label}: the run failed or printed '{item}'")
            if figure.group(2) == "none":
                raise StudyError(f"{bench} at {label}: {figure.group(1)} has no value")
            shown[figure.group(1)] = number(figure.group(2), f"{bench} at {label}")
        names = bare_names(wanted, bench)
        if not names:
            continue
        folder = run_folder(out, bench, label)
        log = folder / "run.log" if (folder / "run.log").exists() else folder / "command.log"
        found = read_log(log, names)
        for name, value in found.items():
            if name in shown and not math.isclose(shown[name], value, rel_tol=1e-4, abs_tol=1e-12):
                raise StudyError(f"{log}: {name} = {value:g}, where signoff read {shown[name]:g}")
        figures = runs.setdefault((corner, temp, load), {})
        for name, value in found.items():
            key = f"{bench}.{name}"
            if key in figures:
                raise StudyError(f"{key} at {label} given by two runs")
            figures[key] = value
    if not runs:
        raise StudyError("no run of signoff sim in the output")
    return runs


def read_limits(text):
    """The non-stretch specification rows of a configuration, and the benches that they use."""
    try:
        configuration = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"the configuration cannot be read: {error}") from None
    rows = []
    for entry in configuration.get("spec", []):
        if entry.get("stretch"):
            continue
        try:
            name, figure = entry["name"], entry["figure"]
        except KeyError as error:
            raise StudyError(f"a [[spec]] row has no {error.args[0]}") from None
        if "min" not in entry and "max" not in entry:
            raise StudyError(f"row {name} is not stretch and has no limit")
        rows.append(Row(name, figure, entry.get("min"), entry.get("max"), entry.get("unit", "")))
    if not rows:
        raise StudyError("no specification row with a limit")
    return rows


def study_rows(rows, benches):
    """The rows whose bench the study runs, and the names of those it leaves out."""
    kept = [row for row in rows if row.figure.split(".", 1)[0] in benches]
    left = [(row.name, row.figure.split(".", 1)[0]) for row in rows if row not in kept]
    if not kept:
        raise StudyError("no specification row uses a bench of the study")
    return kept, left


def points():
    return [(corner, temp) for corner in CORNERS for temp in TEMPS]


def figure(data, candidate, variant, point, name, load=LOADS_FF[0]):
    try:
        return data[candidate][variant][(point[0], point[1], load)][name]
    except KeyError:
        raise StudyError(f"no {name} of {candidate} ({variant}) at {point[0]} {point[1]:g} C, "
                         f"{load:g} fF") from None


def load_figures(data, candidate, point, name, load):
    variant = "benches" if load == LOADS_FF[0] else "load"
    return figure(data, candidate, variant, point, name, load)


def rule_one(data, candidate, rows):
    """Rows that fail, as (row, corner, temperature, value)."""
    failing = []
    for row in rows:
        for point in points():
            value = figure(data, candidate, "benches", point, row.figure)
            if not row.passes(value):
                failing.append((row.name, point[0], point[1], value))
    return failing


def charge_steps(value):
    """The whole numbers of bisection steps that a printed critical charge can stand for. The bench
    returns a whole number of steps and prints four significant digits, which name one step below
    100 fC and one of two above it."""
    if not value > 0:
        raise StudyError(f"a critical charge of {value:g} fC is not positive")
    half = 0.5 * 10 ** (math.floor(math.log10(value)) - 3)
    low = math.ceil((value - half) / RESOLUTION_FC - 1e-6)
    high = math.floor((value + half) / RESOLUTION_FC + 1e-6)
    if low > high:
        raise StudyError(f"{value:g} fC is no whole number of bisection steps of {RESOLUTION_FC:.6g} fC")
    return low, high


def rule_two(data, candidate, reference="today"):
    """Nodes whose critical charge falls below the reference's by more than one bisection step."""
    failing = []
    for name in CHARGES:
        for point in points():
            value, base = (figure(data, which, "benches", point, name) for which in (candidate, reference))
            (low, high), (base_low, base_high) = charge_steps(value), charge_steps(base)
            if high - base_low < -1:
                failing.append((name, point[0], point[1], value - base))
            elif low - base_high < -1:
                raise StudyError(f"{name} of {candidate} at {point[0]} {point[1]:g} C, {value:g} fC against "
                                 f"{base:g} fC, cannot be judged from four digits")
    return failing


def rule_three(data, candidate, reference="today"):
    """UNG or the 100 ps point more than 10 % from the reference's."""
    failing = []
    for name in NOISE:
        for point in points():
            base = figure(data, reference, "benches", point, name)
            if base <= 0:
                raise StudyError(f"{name} of {reference} at {point[0]} {point[1]:g} C is not positive")
            share = figure(data, candidate, "benches", point, name) / base - 1
            if abs(share) > NOISE_SHARE:
                failing.append((name, point[0], point[1], share))
    return failing


def verdicts(data, candidates, rows):
    """For each candidate, what each of rules 1 to 3 found against it."""
    return {candidate: {1: rule_one(data, candidate, rows), 2: rule_two(data, candidate),
                        3: rule_three(data, candidate)} for candidate in candidates}


def fastest(data, candidates):
    """Rule 4: the least CLK rise to Y rise at typ 25 C and 1 fF, A rise to Y rise breaking a tie."""
    if not candidates:
        return None
    return min(candidates, key=lambda candidate: (figure(data, candidate, "benches", TYPICAL, FASTEST),
                                                  figure(data, candidate, "benches", TYPICAL, TIE_BREAK)))


def select(data, found, rules=(1, 2, 3)):
    kept = [candidate for candidate, failures in found.items() if not any(failures[rule] for rule in rules)]
    return fastest(data, kept)


def liberty_capacitance(text, cell, pin):
    """The capacitance of a pin in a Liberty file, in fF."""
    try:
        library = parse_liberty(text)
        scale = load_unit_ff(library)
    except (LibertyError, TargetError) as error:
        raise StudyError(f"the Liberty file: {error}") from None
    found = library.find("cell", cell)
    if found is None:
        raise StudyError(f"no cell {cell} in the Liberty file")
    group = found.find("pin", pin)
    if group is None:
        raise StudyError(f"no pin {pin} in cell {cell}")
    values = {}
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if key not in group.attributes:
            raise StudyError(f"{cell} pin {pin} has no {key}")
        values[key] = number(group.attributes[key], f"{cell} {pin} {key}") * scale
    return values


def column_names():
    return [f"{corner} {temp:g} °C" for corner, temp in points()]


def fingers_table(candidates):
    rows = [[candidate] + [str(CANDIDATES[candidate][device]) for device in SIZED] for candidate in candidates]
    return table("Fingers of the sized devices of SDOM_OR2", ["candidate", *SIZED], rows)


def per_point(data, title, names, candidates, digits, variant="benches", load=LOADS_FF[0]):
    rows = []
    for name, words in names.items():
        for candidate in candidates:
            rows.append([f"{words}, {candidate}"] + [f"{figure(data, candidate, variant, point, name, load):.{digits}f}"
                                                     for point in points()])
    return table(title, ["figure", *column_names()], rows)


def failure_words(rule, failures):
    if not failures:
        return "passes"
    more = f", and {len(failures) - 1} more" if len(failures) > 1 else ""
    if rule == 1:
        name, corner, temp, value = failures[0]
        return f"{name} {value:.4g} at {corner} {temp:g} °C{more}"
    if rule == 2:
        name, corner, temp, value = min(failures, key=lambda item: item[3])
        return f"{NODES[name.split('qcrit_')[1].removesuffix('_fc')]} {value:+.2f} fC at {corner} {temp:g} °C{more}"
    name, corner, temp, value = max(failures, key=lambda item: abs(item[3]))
    return f"{NOISE[name]} {100 * value:+.1f} % at {corner} {temp:g} °C{more}"


def delay_words(data, candidate):
    if candidate is None:
        return "none", ""
    return candidate, f"{figure(data, candidate, 'benches', TYPICAL, FASTEST):.1f}"


def changes_table(data, candidates, names, title, share):
    """The change from today's of each figure that is worst over every corner and temperature."""
    others = [candidate for candidate in candidates if candidate != "today"]
    rows = []
    for name, words in names.items():
        cells = []
        for candidate in others:
            changes = []
            for point in points():
                value = figure(data, candidate, "benches", point, name)
                base = figure(data, "today", "benches", point, name)
                changes.append((100 * (value / base - 1) if share else value - base, point))
            change, (corner, temp) = max(changes, key=lambda item: abs(item[0])) if share else min(changes)
            cells.append(f"{change:+.2f} ({corner} {temp:g} °C)")
        rows.append([words, *cells])
    return table(title, ["figure", *others], rows) if others else []


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), 100).splitlines() + [""]


def commit():
    def git(*words):
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True).stdout.strip()

    head, changed = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain")
    return f"a working copy of commit {head}" if changed else f"commit {head}"


def fingers_words(candidate):
    counts = CANDIDATES[candidate]
    groups = {}
    for device in SIZED:
        groups.setdefault(counts[device], []).append(device)
    words = []
    for count, devices in sorted(groups.items(), reverse=True):
        names = devices[0] if len(devices) == 1 else ", ".join(devices[:-1]) + " and " + devices[-1]
        words.append(f"{'one finger' if count == 1 else f'{count} fingers'} on {names}")
    return " and ".join(words)


def write(data, rows, left_out, liberty, made_at, candidates):
    found = verdicts(data, candidates, rows)
    chosen = select(data, found)
    lines = [f".. generated by make sizing-study (python3 -m warden.studies.sizing) at {made_at}", "",
             "Sizing study of the two-finger stage", "====================================", ""]
    lines += paragraph(
        f"``make sizing-study`` at {made_at} drew each candidate of SDOM_OR2 with the layout generator,",
        "wrote its CDL from cells/SDOM_OR2.cdl, and ran the benches of benches/sizing/candidates.toml with",
        "``signoff sim`` on the extracted cells, at each corner and at -40, 25 and 125 °C. Before any figure",
        "was read, every extracted SDOM_OR2 that a run used was checked to hold its candidate's devices,",
        "width for width. The sized devices are named for every candidate, so that a later change of a",
        "default leaves each candidate as it is.")
    lines += fingers_table(candidates)
    lines += ["Delays", "------", ""]
    lines += paragraph("Delays run between 50 % points after ramps of 31 ps, 18.6 ps from 20 % to 80 %,",
                       "with the load on Y. The first table gives them at the typical corner and 25 °C.")
    rows_typical = []
    for candidate in candidates:
        rows_typical.append([candidate] + [f"{load_figures(data, candidate, TYPICAL, name, load):.1f}"
                                           for load in LOADS_FF for name in DELAYS])
    header = ["candidate"] + [f"{words}, {load:g} fF" for load in LOADS_FF for words in DELAYS.values()]
    lines += table("Delays at typ_1p20V_25C and 25 °C (ps)", header, rows_typical)
    for load in LOADS_FF:
        variant = "benches" if load == LOADS_FF[0] else "load"
        lines += per_point(data, f"Delays at {load:g} fF (ps)", DELAYS, candidates, 1, variant, load)
    lines += ["Specification rows", "------------------", ""]
    benches = {}
    for name, bench in left_out:
        benches.setdefault(bench, []).append(name)
    lines += paragraph(
        "The rows are those of signoff/warden.toml that are not stretch rows and whose bench the study",
        "runs, with the limits that that file states. The study leaves out the rows of "
        + "; ".join(f"{bench} ({', '.join(names)})" for bench, names in benches.items()) + ".",
        "Those benches read or check the committed Liberty, which no candidate has.")
    spec_rows = []
    for row in rows:
        for candidate in candidates:
            spec_rows.append([f"{row.name} ({row.bound()}), {candidate}"]
                             + [f"{figure(data, candidate, 'benches', point, row.figure):.4g}" for point in points()])
    lines += table("Specification rows at 1 fF", ["row", *column_names()], spec_rows)
    lines += ["Clock cost", "----------", ""]
    lines += paragraph(
        "The CLK capacitance is the charge that the CLK source gives over a rise and over a fall, with",
        "every input low and Y held at 0, over VDD, and the mean of both edges, as the characteriser",
        "defines a pin's capacitance. The energy of a cycle that holds 0 is what the supply gives in it, as",
        "cost.sp measures it.")
    lines += per_point(data, "CLK capacitance (fF)", {CLOCK: "CLK capacitance"}, candidates, 3)
    lines += per_point(data, "Supply energy of a cycle that holds 0 (fJ)", ENERGY, candidates, 2)
    measured = figure(data, "today", "benches", TYPICAL, CLOCK)
    apart = 100 * (measured / liberty["capacitance"] - 1)
    lines += paragraph(
        f"At typ_1p20V_25C and 25 °C today's SDOM_OR2 takes {measured:.3f} fF at CLK in this study, and",
        f"the committed Liberty of that corner gives {liberty['capacitance']:.3f} fF, with",
        f"{liberty['rise_capacitance']:.3f} fF for the rise and {liberty['fall_capacitance']:.3f} fF for the fall.",
        f"The study's figure lies {abs(apart):.2f} % {'below' if apart < 0 else 'above'} the Liberty's.")
    lines += ["Hardening", "---------", ""]
    lines += paragraph(
        f"The charge bench bisects in steps of {RESOLUTION_FC:.4g} fC, {charge.TOP_FC:g} fC over",
        f"{charge.HALVINGS} halvings, returns a whole number of steps and prints four significant digits.",
        "Rule 2 compares the charges in steps. A printed figure below 100 fC names one step, and one above",
        "100 fC may stand for either of two, so a comparison that those two could decide stops the report.",
        "The noise bench",
        "gives UNG, with A and B ramped together, and the least amplitude of a 100 ps pulse on A that",
        "flips Y.")
    lines += per_point(data, "Critical charge (fC)", CHARGES, candidates, 2)
    lines += changes_table(data, candidates, CHARGES, "Least change of critical charge from today's (fC), "
                           "over every corner and temperature", False)
    lines += per_point(data, "Unity noise gain and the 100 ps point (V)", NOISE, candidates, 3)
    lines += changes_table(data, candidates, NOISE, "Largest change of UNG and the 100 ps point from today's "
                           "(%), over every corner and temperature", True)
    lines += ["Eight-input stand-in", "--------------------", ""]
    lines += paragraph(
        "The stand-in is each candidate's CDL with six more pull-down devices from N_DYN to N_FOOT, their",
        "gates and bodies on VSS, still named SDOM_OR2, run through domino_holding on the schematic. Its",
        "second form adds to each net a capacitor to VSS that holds the wiring capacitance of that net in",
        "the candidate's extracted SDOM_OR2. The stand-in's figures are reported and are no rule of the",
        "selection.")
    for variant, words in (("standin", "stand-in"), ("standin_wired", "stand-in with wiring")):
        named = {name: f"{text}, {words}" for name, text in HOLDING.items()}
        lines += per_point(data, f"Holding of the {words}", named, candidates, 2, variant)
    lines += ["Selection", "---------", "",
              "1. Every specification row above passes at every corner and temperature.",
              "2. No node's critical charge falls below today's by more than one bisection step,",
              f"   {RESOLUTION_FC:.4g} fC, at any corner and temperature.",
              "3. UNG and the 100 ps point stay within 10 % of today's at every corner and temperature.",
              "4. Within those, the least CLK rise to Y rise at typ_1p20V_25C, 25 °C and 1 fF is chosen, and",
              "   A rise to Y rise breaks a tie.", ""]
    verdict_rows = [[candidate] + [failure_words(rule, found[candidate][rule]) for rule in (1, 2, 3)]
                    + [f"{figure(data, candidate, 'benches', TYPICAL, FASTEST):.1f}"] for candidate in candidates]
    lines += table("Each candidate against rules 1 to 3, with its worst failure", [
        "candidate", "rule 1", "rule 2", "rule 3", "CLK rise to Y rise (ps)"], verdict_rows)
    cost_rows = []
    for left in ((1,), (2,), (3,), (2, 3)):
        removed = [candidate for candidate in candidates if any(found[candidate][rule] for rule in left)]
        without = select(data, found, [other for other in (1, 2, 3) if other not in left])
        words = f"{left[0]}, {RULES[left[0]]}" if len(left) == 1 else "2 and 3 together"
        cost_rows.append([words, ", ".join(removed) or "none", *delay_words(data, chosen), *delay_words(data, without)])
    lines += table("What each rule cost", ["rule", "removed", "chosen", "its CLK rise to Y rise (ps)",
                                            "chosen without the rule", "its CLK rise to Y rise (ps)"], cost_rows)
    if chosen is None:
        lines += paragraph("No candidate passes rules 1 to 3.")
    else:
        lines += paragraph(
            f"The study chooses {chosen}, with {fingers_words(chosen)}. Its CLK rise to Y rise is",
            f"{figure(data, chosen, 'benches', TYPICAL, FASTEST):.1f} ps at typ_1p20V_25C, 25 °C and 1 fF.")
    return "\n".join(lines), chosen


def check_candidate(folder, candidate):
    """The candidate's CDL must hold its finger counts, and every extracted SDOM_OR2 that its runs used
    must hold the devices of that CDL."""
    schematic = Path(folder) / candidate / "cells" / f"{CELL}.cdl"
    try:
        counts = sized_counts(schematic.read_text())
        if counts != CANDIDATES[candidate]:
            raise StudyError(f"{schematic} sets {counts}, not the fingers of {candidate}")
        netlists = sorted(Path(folder, candidate).glob("benches/spec/*/*/cells.spice"))
        netlists += sorted(Path(folder, candidate).glob("load/spec/*/*/cells.spice"))
        check(schematic, netlists)
    except CandidateError as error:
        raise StudyError(str(error)) from None


def read_study(folder, candidates, rows):
    wanted = {*STUDIED, *(row.figure for row in rows)}
    data = {}
    for candidate in candidates:
        try:
            check_candidate(folder, candidate)
        except OSError as error:
            raise StudyError(f"{error.filename}: {error.strerror}") from None
        for variant in VARIANTS:
            out = Path(folder) / candidate / variant
            text_path = Path(folder) / candidate / f"{variant}.txt"
            try:
                text = text_path.read_text()
            except OSError as error:
                raise StudyError(f"{text_path}: {error.strerror}") from None
            data.setdefault(candidate, {})[variant] = read_output(text, out, wanted)
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m warden.studies.sizing")
    parser.add_argument("--runs", default="build/sizing")
    parser.add_argument("--limits", default="signoff/warden.toml")
    parser.add_argument("--liberty", default="lib/warden_sg13g2_typ_1p20V_25C.lib")
    parser.add_argument("--out", required=True)
    parser.add_argument("candidates", nargs="*", default=list(CANDIDATES))
    arguments = parser.parse_args(argv)
    try:
        if "today" not in arguments.candidates:
            raise StudyError("today is the reference of rules 2 and 3")
        unknown = [name for name in arguments.candidates if name not in CANDIDATES]
        if unknown:
            raise StudyError(f"no candidate {', '.join(unknown)}")
        benches = {name.split(".")[0] for name in STUDIED} | set(SPEC_BENCHES)
        rows, left_out = study_rows(read_limits(Path(arguments.limits).read_text()), benches)
        liberty = liberty_capacitance(Path(arguments.liberty).read_text(), "SDOM_OR2", "CLK")
        data = read_study(arguments.runs, arguments.candidates, rows)
        text, chosen = write(data, rows, left_out, liberty, commit(), arguments.candidates)
    except (OSError, StudyError, subprocess.CalledProcessError) as error:
        print(f"no sizing report written: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text + "\n")
    print(f"wrote {arguments.out}; chosen: {chosen or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
