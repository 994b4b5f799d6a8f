import argparse
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

from warden import gds
from warden import template as t
from warden.layout.build import CELL_INFO

COMMAND = "make spacing (python3 -m warden.spacing)"
# how far from a diffusion a tap is looked for, on each side
SEARCH = t.ROW_HEIGHT
REQUIRED = ("Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Metal1.text")


class SpacingError(ValueError):
    """A layout that the spacing rule cannot judge."""


@dataclass
class Side:
    """The tap facing one diffusion of a dynamic net on one side."""

    cell: str
    net: str
    diffusion: db.Box
    side: str
    tap: str
    distance: int | None
    d_max: int = t.D_MAX

    @property
    def passed(self):
        return self.distance is not None and self.distance <= self.d_max

    def message(self):
        where = f"{self.cell} {self.net} at x = {um(self.diffusion.left)} to {um(self.diffusion.right)} um"
        if self.distance is None:
            found = f"no {self.tap} {self.side} it within {um(SEARCH)} um"
        else:
            found = f"the {self.tap} {self.side} it is {um(self.distance)} um away"
        return f"{where} fails the spacing rule: {found}, over d_max = {um(self.d_max)} um"


def um(value):
    return f"{value * t.DBU_UM:.3f}"


def read(path, name):
    layout, cell = gds.read_cell(path, name, SpacingError)
    missing = [key for key in REQUIRED if layout.find_layer(*t.LAYERS[key]) is None]
    if missing:
        raise SpacingError(f"{path}: no {' '.join(missing)} layer, so the rule cannot find diffusions and taps")
    return layout, cell


def extract(layout, cell):
    """Nets of the layout, the diffusions that each kind of tap must face, and the taps.

    A cell without Metal2 gets an empty layer of it.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def index(key):
        found = layout.find_layer(*t.LAYERS[key])
        return layout.layer(*t.LAYERS[key]) if found is None else found

    def layer(key):
        return l2n.make_layer(index(key), key)

    activ, poly, pselect, well = layer("Activ"), layer("GatPoly"), layer("pSD"), layer("NWell")
    contact, metal1, via, metal2 = layer("Cont"), layer("Metal1"), layer("Via1"), layer("Metal2")
    labels = [l2n.make_text_layer(index(key), key) for key in ("Metal1.text", "Metal2.text")]
    n_diffusion = activ - poly - well - pselect
    p_diffusion = (activ & pselect & well) - poly
    l2n.register(n_diffusion, "n_diffusion")
    l2n.register(p_diffusion, "p_diffusion")
    for region in (n_diffusion, p_diffusion, contact, metal1, via, metal2):
        l2n.connect(region)
    for lower, upper in ((n_diffusion, contact), (p_diffusion, contact), (contact, metal1), (metal1, via),
                         (via, metal2), (metal1, labels[0]), (metal2, labels[1])):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    faced = {"ptap": n_diffusion, "ntap": p_diffusion}

    def flat(key):
        return db.Region(cell.begin_shapes_rec(index(key))).merged()

    taps = {"ptap": (flat("Activ") & flat("pSD")) - flat("NWell"), "ntap": (flat("Activ") & flat("NWell")) - flat("pSD")}
    return l2n, faced, taps


def facing_distance(box, taps, above):
    """The largest gap along the box's span to the nearest tap on one side, or None where none faces it."""
    if above:
        window = db.Box(box.left, box.top, box.right, box.top + SEARCH)
    else:
        window = db.Box(box.left, box.bottom - SEARCH, box.right, box.bottom)
    pieces = []
    for polygon in (taps & db.Region(window)).each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            pieces.append(part.bbox())
    edges = sorted({box.left, box.right} | {x for piece in pieces for x in (piece.left, piece.right)
                                            if box.left < x < box.right})
    worst = 0
    for left, right in zip(edges, edges[1:]):
        covering = [piece for piece in pieces if piece.left <= left and piece.right >= right]
        if not covering:
            return None
        gap = min(piece.bottom - box.top if above else box.bottom - piece.top for piece in covering)
        worst = max(worst, gap)
    return worst


def check_cell(path, name, nets):
    """Every side of every diffusion of the named dynamic nets."""
    layout, cell = read(path, name)
    l2n, faced, taps = extract(layout, cell)
    circuit = l2n.netlist().circuit_by_name(name)
    sides = []
    for net_name in nets:
        net = circuit.net_by_name(net_name) if circuit else None
        if net is None:
            raise SpacingError(f"{name}: the dynamic net {net_name} has no label")
        found = False
        for tap, diffusion in faced.items():
            for polygon in l2n.shapes_of_net(net, diffusion, True).merged().each():
                found = True
                box = polygon.bbox()
                for side, above in (("above", True), ("below", False)):
                    sides.append(Side(name, net_name, box, side, tap, facing_distance(box, taps[tap], above)))
        if not found:
            raise SpacingError(f"{name}: the label {net_name} names a net with no source or drain diffusion")
    return sides


def worst(sides):
    """{(cell, net): the side whose tap is farthest}, where a missing tap is farthest of all."""
    found = {}
    for side in sides:
        key = (side.cell, side.net)
        distance = float("inf") if side.distance is None else side.distance
        if key not in found or distance > found[key][0]:
            found[key] = (distance, side)
    return {key: side for key, (_, side) in found.items()}


def report(rows, cells_without):
    lines = [f"# generated by {COMMAND}", f"d_max {um(t.D_MAX)} um", "",
             "cell net diffusion_x_um side tap distance_um result"]
    for row in rows:
        distance = "none" if row.distance is None else um(row.distance)
        span = f"{um(row.diffusion.left)}..{um(row.diffusion.right)}"
        lines.append(f"{row.cell} {row.net} {span} {row.side} {row.tap} {distance} {'pass' if row.passed else 'fail'}")
    for name in cells_without:
        lines.append(f"{name} - - - - - no dynamic node, pass")
    lines += ["", "worst side of each net", "cell net side tap distance_um result"]
    for (cell, net), side in worst(rows).items():
        distance = "none" if side.distance is None else um(side.distance)
        lines.append(f"{cell} {net} {side.side} {side.tap} {distance} {'pass' if side.passed else 'fail'}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that taps face every N_DYN and N_FOOT diffusion within d_max")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/spacing")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    names = args.cells or sorted(CELL_INFO)
    unknown = [name for name in names if name not in CELL_INFO]
    if unknown:
        print(f"unknown cells: {' '.join(unknown)}", file=sys.stderr)
        return 2
    rows, cells_without = [], []
    try:
        for name in names:
            nets = CELL_INFO[name].get("dynamic", ())
            if nets:
                rows += check_cell(pathlib.Path(args.gds) / f"{name}.gds", name, nets)
            else:
                cells_without.append(name)
    except SpacingError as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 2
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(report(rows, cells_without))
    failed = [row for row in rows if not row.passed]
    for row in failed:
        print(row.message(), file=sys.stderr)
    print(f"spacing: {len(rows) - len(failed)} of {len(rows)} sides within d_max = {um(t.D_MAX)} um, "
          f"{len(cells_without)} cells with no dynamic node; report in {out / 'report.txt'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
