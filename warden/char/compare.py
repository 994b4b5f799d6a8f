import argparse
import sys
from dataclasses import dataclass

from .parse import LibertyError, read_liberty, walk

# tables of these groups are times in ns, which may also agree to within an absolute bound
TIMES = {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"}
NUMBERS = {"area", "capacitance", "rise_capacitance", "fall_capacitance", "cell_leakage_power", "value",
           "max_capacitance"}
ABSOLUTE_NS = 0.002
SHARE = 0.01


@dataclass(frozen=True)
class Difference:
    where: str
    old: float
    new: float
    time: bool

    @property
    def size(self):
        return abs(self.new - self.old)

    @property
    def share(self):
        return self.size / abs(self.old) if self.old else float("inf") if self.size else 0.0

    def agrees(self, absolute=ABSOLUTE_NS, share=SHARE):
        # the small tolerances keep a difference of exactly the bound, as floats, within it
        return self.share <= share + 1e-12 or self.time and self.size <= absolute + 1e-12


def path(group):
    parts = []
    while group is not None and group.kind != "library":
        label = group.kind
        if group.kind == "timing" or group.kind == "internal_power" or group.kind == "leakage_power":
            keys = ("related_pin", "timing_type", "when")
            label += "(" + ",".join(str(group.attributes.get(key, "")).strip('"') for key in keys) + ")"
        elif group.args:
            label += f"({','.join(group.args)})"
        parts.append(label)
        group = group.parent
    return "/".join(reversed(parts))


def entries(library):
    """Every number of a library by its place: table entries and the numeric attributes of cells and pins."""
    found = {}
    for group in walk(library):
        where = path(group)
        if "values" in group.attributes:
            table = group.table()
            for row, values in enumerate(table.values):
                for column, value in enumerate(values):
                    found[f"{where}[{row}][{column}]"] = (value, group.kind in TIMES)
        for key in NUMBERS & set(group.attributes):
            if group.kind in ("cell", "pin", "leakage_power"):
                try:
                    found[f"{where}.{key}"] = (float(group.attributes[key]), False)
                except ValueError:
                    raise LibertyError(f"{where}.{key} is not a number", group.lines.get(key)) from None
    return found


def compare(old, new):
    """Differences of every entry of two libraries of the same shape; a missing entry fails."""
    before, after = entries(old), entries(new)
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise LibertyError(f"{len(missing)} entries are in one library only, first {missing[0]}")
    return [Difference(where, before[where][0], after[where][0], before[where][1]) for where in sorted(before)]


def report(differences, absolute=ABSOLUTE_NS, share=SHARE):
    larger = sorted((entry for entry in differences if not entry.agrees(absolute, share)),
                    key=lambda entry: -entry.share)
    lines = [f"{len(differences)} entries, {len(larger)} differ by more than "
             f"{absolute * 1e3:g} ps and {share:.0%}"]
    for entry in larger:
        unit = " ns" if entry.time else ""
        lines.append(f"  {entry.where}: {entry.old:.6g}{unit} then {entry.new:.6g}{unit} "
                     f"({entry.size * 1e3 if entry.time else entry.size:.4g}{' ps' if entry.time else ''}, "
                     f"{entry.share:.2%})")
    return lines, larger


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m warden.char.compare")
    parser.add_argument("old")
    parser.add_argument("new")
    arguments = parser.parse_args(argv)
    try:
        differences = compare(read_liberty(arguments.old), read_liberty(arguments.new))
    except LibertyError as error:
        print(f"no comparison: {error}", file=sys.stderr)
        return 1
    lines, _ = report(differences)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
