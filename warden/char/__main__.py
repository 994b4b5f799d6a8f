import argparse
import os
import re
import sys
import time
import tomllib
from pathlib import Path

from . import cells, constraints, deck, liberty, run
from .parse import LibertyError, read_liberty

LIBRARIES = {
    "warden": ("warden_sg13g2", cells.library, (deck.SLEWS_NS, deck.LOADS_PF)),
    "kitref": ("kitref_sg13g2", cells.kit_library, (deck.DENSE_SLEWS_NS, deck.DENSE_LOADS_PF)),
}


def corners(limits):
    found = {}
    for entry in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if "process" in entry:
            found[entry["name"]] = deck.Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                               float(entry["temp"]))
    if not found:
        raise run.CharError(f"{limits}: no corner with a process")
    return found


def lef_areas(paths, names):
    areas = {}
    for path in paths:
        path = Path(os.path.expandvars(path))
        if not path.is_file():
            raise run.CharError(f"{path}: no LEF file")
        text = path.read_text()
        for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.MULTILINE | re.DOTALL):
            size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(2))
            if size:
                areas[match.group(1)] = round(float(size.group(1)) * float(size.group(2)), 6)
    missing = [name for name in names if name not in areas]
    if missing:
        raise run.CharError(f"no LEF size for {', '.join(missing)}")
    return areas


def worst(groups):
    """Entry by entry, the greatest of the side states' tables."""
    return [[max(group[row][column] for group in groups) for column in range(len(groups[0][row]))]
            for row in range(len(groups[0]))]


def figures_of(cell, jobs, slews):
    mine = [job for job in jobs if job.cell is cell and job.result]
    arcs = []
    for number, arc in enumerate(cell.arcs):
        tables = {}
        for edge in ("rise", "fall"):
            sides = getattr(arc, edge)
            if not sides:
                continue
            tables[edge] = {}
            ran = [job for job in jobs if job.cell is cell and job.kind == "arc" and job.arc == number
                   and job.edge == edge]
            for side in range(len(sides)):
                found = sorted(job.slew for job in ran if job.side == side and (job.result or job.left_out))
                if found != list(range(len(slews))):
                    raise run.CharError(f"{cell.name}: the {arc.related} {edge} table misses a slew")
            for key in ("delay", "slew", "energy"):
                rows = []
                for slew in range(len(slews)):
                    found = [[job.result[key]] for job in ran if job.slew == slew and job.result]
                    if not found:
                        raise run.CharError(f"{cell.name}: no side state of the {arc.related} {edge} table ran "
                                            f"at slew {slews[slew]:g} ns")
                    rows.append(worst(found)[0])
                tables[edge][key] = rows
        arcs.append(tables)
    pins = {}
    for job in mine:
        if job.kind == "pin":
            pins.setdefault(job.pin, {})[job.edge] = job.result
    for pin in cell.inputs:
        if set(pins.get(pin, {})) != {"rise", "fall"}:
            raise run.CharError(f"{cell.name}: pin {pin} lacks a rise or a fall run")
    leakage = [job.result["leakage"] for job in mine if job.kind == "states"]
    if len(leakage) != 1 or len(leakage[0]) != len(cell.states):
        raise run.CharError(f"{cell.name}: the leakage run is missing or incomplete")
    return {"arcs": arcs, "pins": pins, "leakage": leakage[0]}


def committed_libraries(folder, prefix, corners):
    """Each corner's committed Liberty and searches, read once, None for a corner that has none."""
    found = {}
    for corner in corners:
        path = Path(folder) / f"{prefix}_{corner.name}.lib" if folder else None
        library = read_liberty(path) if path and path.is_file() else None
        searched = path.with_suffix(".searches") if path else None
        own = constraints.read_found(searched) if searched and searched.is_file() else {}
        found[corner.name] = (library, own)
        if folder and library is None:
            print(f"{path}: no committed Liberty, so every search at {corner.name} starts from its wide bracket")
    return found


def warm(searches, libraries):
    """A search starts from its own committed value, else from its Liberty entry, which may be the larger
    of two searches."""
    for search in searches:
        library, own = libraries[search.corner.name]
        value = constraints.committed(library, search.cell, search.kind, search.pin, search.data_slew,
                                      search.clock_slew)
        search.hint = own.get(constraints.key(search), None if value is None else constraints.unguarded(value))
    return searches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m warden.char")
    parser.add_argument("--library", choices=sorted(LIBRARIES), default="warden")
    parser.add_argument("--limits", default="signoff/warden.limits.toml")
    parser.add_argument("--corner", action="append", required=True)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--runs", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--committed", help="folder of the committed Liberty, whose constraints start the searches")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    prefix, make, grid = LIBRARIES[arguments.library]
    library = make()
    try:
        known = corners(arguments.limits)
        unknown = [name for name in arguments.corner if name not in known]
        if unknown:
            raise run.CharError(f"{arguments.limits}: no corner {', '.join(unknown)}")
        chosen = [known[name] for name in arguments.corner]
        areas = lef_areas(arguments.lef, [cell.name for cell in library])
        libraries = committed_libraries(arguments.committed, prefix, chosen)
    except (run.CharError, constraints.SearchError, OSError, tomllib.TOMLDecodeError, LibertyError) as error:
        print(f"characterisation not started: {error}", file=sys.stderr)
        return 1
    jobs, searches = [], []
    for corner in chosen:
        for cell in library:
            if cell.physical:
                continue
            netlist = Path(arguments.netlists) / f"{cell.name}.spice"
            if not netlist.is_file():
                print(f"{netlist}: no extracted netlist", file=sys.stderr)
                return 1
            runs = Path(arguments.runs) / arguments.library
            jobs += run.jobs_for(cell, corner, netlist, runs, *(cell.grid or grid))
            searches += constraints.searches_for(cell, corner, netlist, runs)
            searches += constraints.searches_for(cell, corner, netlist, runs, constraints.groups(cell)[1:], True)
    warm(searches, libraries)
    started = time.monotonic()
    try:
        run.run_all(run.grouped(jobs) + searches, arguments.jobs)
        lines, unshared = constraints.disagreements([search for search in searches if search.value is not None])
        for line in lines:
            print(line)
        again = []
        for name, corner_name, pin in sorted(unshared):
            cell = next(cell for cell in library if cell.name == name)
            corner = known[corner_name]
            again += constraints.searches_for(cell, corner, Path(arguments.netlists) / f"{name}.spice",
                                              Path(arguments.runs) / arguments.library, (pin,))
        run.run_all(warm(again, libraries), arguments.jobs)
        searches += again
    except (run.CharError, constraints.SearchError) as error:
        print(f"characterisation stopped: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - started
    print("run time by cell and kind of run, summed over the corners")
    for cell in library:
        for kind in ("arc", "pin", "states"):
            mine = [job for job in jobs if job.cell is cell and job.kind == kind]
            left_out = sum(job.left_out for job in mine)
            if mine:
                print(f"  {cell.name} {kind}: {len(mine) - left_out} runs, {sum(job.seconds for job in mine):.1f} s"
                      + (f", {left_out} runs of side states left out" if left_out else ""))
        for kind in constraints.kinds_for(cell):
            theirs = [search for search in searches if search.cell is cell and search.kind == kind]
            if theirs:
                print(f"  {cell.name} {kind.name}: {len(theirs)} searches of "
                      f"{sum(len(search.trials) for search in theirs)} trials, "
                      f"{sum(search.seconds for search in theirs):.1f} s")
    for corner in chosen:
        mine = [job for job in jobs if job.corner == corner and not job.left_out]
        theirs = [search for search in searches if search.corner == corner]
        print(f"{corner.name}: {len(mine)} runs, {len(theirs)} searches of "
              f"{sum(len(search.trials) for search in theirs)} trials, "
              f"{sum(1 for search in theirs if search.hint is not None)} of them from committed values")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        corner_jobs = [job for job in jobs if job.corner == corner]
        try:
            figures = {cell.name: figures_of(cell, corner_jobs, (cell.grid or grid)[0])
                       for cell in library if not cell.physical}
            for cell in library:
                if constraints.kinds_for(cell):
                    figures[cell.name]["constraints"] = constraints.tables(cell, corner, searches)
        except run.CharError as error:
            print(f"no Liberty written: {error}", file=sys.stderr)
            return 1
        for cell in library:
            figures.setdefault(cell.name, {"arcs": [], "pins": {}, "leakage": []})
        name = f"{prefix}_{corner.name}"
        command = (f"python -m warden.char --library {arguments.library} --limits {arguments.limits} "
                   f"--corner {corner.name} --netlists {arguments.netlists} "
                   + " ".join(f"--lef {path}" for path in arguments.lef) + f" --out {arguments.out}"
                   + (f" --committed {arguments.committed}" if arguments.committed else ""))
        liberty.write_library(out / f"{name}.lib", name, corner, library, figures, areas,
                              {cell.name: cell.max_capacitance for cell in library}, command, grid)
        print(f"wrote {out / (name + '.lib')}")
        mine = [search for search in searches if search.corner == corner]
        if mine:
            constraints.write_found(out / f"{name}.searches", mine, command)
    trials = sum(len(search.trials) for search in searches)
    print(f"{sum(not job.left_out for job in jobs)} runs and {len(searches)} searches of {trials} trials "
          f"on {arguments.jobs} workers "
          f"in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
