import argparse
import pathlib
import sys

from warden.layout import domino, inverter, physical, tie

GENERATORS = {**inverter.GENERATORS, **tie.GENERATORS, **physical.GENERATORS, **domino.GENERATORS}
CELL_INFO = {name: info for name, (_, info) in GENERATORS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the layout of each cell as GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--fingers", type=finger_counts, default={},
                        help="fingers of the semi-domino stage's devices, as MN2=2,MN4=2")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    names = args.cells or sorted(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        print(f"unknown cells: {' '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        generator = GENERATORS[name][0]
        if args.fingers and generator is domino.sdom:
            generator(name, fingers=args.fingers).write(out / f"{name}.gds")
        else:
            generator().write(out / f"{name}.gds")
    return 0


def finger_counts(text):
    counts = {}
    for item in text.split(","):
        device, _, count = item.partition("=")
        if not device or not count.isdigit():
            raise argparse.ArgumentTypeError(f"'{item}' is not DEVICE=COUNT")
        counts[device] = int(count)
    return counts


if __name__ == "__main__":
    sys.exit(main())
