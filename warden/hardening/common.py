import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
ERROR = re.compile(r"^\s*(error|fatal)", re.IGNORECASE | re.MULTILINE)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    """What signoff gives a command bench: the models and temperature, the cell netlists, a folder and VDD."""
    corner: str
    header: str
    netlist: Path
    folder: Path
    vdd: float


def setting(environment=None):
    environment = os.environ if environment is None else environment
    try:
        return Setting(environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_HEADER"]).read_text(),
                       Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]),
                       float(environment["SIGNOFF_VDD"]))
    except KeyError as error:
        raise StudyError(f"{error.args[0]} is not set; the bench runs under signoff") from None
    except (OSError, ValueError) as error:
        raise StudyError(str(error)) from None


def run(folder, name, text, wanted):
    """Runs a deck with ngspice and gives the figures it printed; an error, a crash or a missing figure fails."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise StudyError(f"{path}: ngspice did not start: {error}") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or ERROR.search(output):
        raise StudyError(f"{path}: ngspice failed")
    found = {}
    for key, value in PRINTED.findall(output):
        if key in wanted:
            if key in found:
                raise StudyError(f"{path}: {key} printed twice")
            try:
                found[key] = float(value)
            except ValueError:
                raise StudyError(f"{path}: {key} = {value} is not a number") from None
    missing = [key for key in wanted if key not in found]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)} in the output")
    return found


def bisect(flips, low, high, count):
    """The least value that flips, to within (high - low) / 2**count; low must hold and high must flip."""
    if not low < high or count < 1:
        raise StudyError(f"no bracket from {low:g} to {high:g} in {count} steps")
    if flips(low):
        raise StudyError(f"the low end {low:g} already flips")
    if not flips(high):
        raise StudyError(f"the high end {high:g} does not flip")
    for _ in range(count):
        middle = (low + high) / 2
        if flips(middle):
            high = middle
        else:
            low = middle
    return high
