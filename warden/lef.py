import argparse
import pathlib
import sys

import klayout.db as db

from warden import gds
from warden import template as t
from warden.layout.build import CELL_INFO

COMMAND = "make lef (python3 -m warden.lef)"
METALS = (("Metal1", "Metal1.pin", "Metal1.text"), ("Metal2", "Metal2.pin", "Metal2.text"))
USES = {"VDD": "POWER", "VSS": "GROUND"}


class AbstractError(ValueError):
    """A layout that cannot give a true abstract."""


def _fmt(value):
    return f"{value * t.DBU_UM:.3f}"


def _rects(region):
    rects = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = part.bbox()
            if db.Polygon(box).area() != part.area():
                raise AbstractError(f"a non-Manhattan shape at {box} cannot be written as rectangles")
            rects.append(box)
    return sorted(rects, key=lambda box: (box.bottom, box.left, box.top, box.right))


def pins_and_obstructions(layout, cell, pin_names):
    """{net: {metal: Region}} and {metal: Region} of the metal that is no pin.

    A label that names no pin of the cell names an inner net, for probes and checks,
    and must not sit on a pin shape.
    """
    pins, obstructions = {}, {}
    for metal, pin_layer, text_layer in METALS:
        def region(key):
            index = layout.find_layer(*t.LAYERS[key])
            return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        drawn, pin_shapes = region(metal), region(pin_layer)
        index = layout.find_layer(*t.LAYERS[text_layer])
        labelled = db.Region()
        shapes_of = {}
        for shape in ([] if index is None else cell.begin_shapes_rec(index)):
            if not shape.shape().is_text():
                continue
            text = shape.shape().text.transformed(shape.trans())
            net = text.string
            point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            under = pin_shapes.interacting(db.Region(point))
            if net not in pin_names:
                if not under.is_empty():
                    raise AbstractError(f"the inner net {net} is labelled on a {pin_layer} shape")
                continue
            if under.is_empty():
                raise AbstractError(f"the label {net} at ({_fmt(text.x)}, {_fmt(text.y)}) is on no {pin_layer} shape")
            shapes_of[net] = shapes_of.get(net, db.Region()) + under
            metal_of_net = drawn.interacting(under)
            pins.setdefault(net, {}).setdefault(metal, db.Region())
            pins[net][metal] += metal_of_net
            labelled += metal_of_net
        off = pin_shapes - drawn
        if not off.is_empty():
            piece = db.Region(next(off.each()))
            owner = next((f" of {net}" for net, under in shapes_of.items() if not under.interacting(piece).is_empty()), "")
            raise AbstractError(f"the pin shape{owner} at {piece.bbox()} is off its net's {metal}")
        named = pin_shapes.interacting(labelled)
        unnamed = pin_shapes - named
        if not unnamed.is_empty():
            raise AbstractError(f"the {pin_layer} shape at {next(unnamed.each()).bbox()} has no label")
        for net, by_metal in pins.items():
            for other, by_other in pins.items():
                if other < net and metal in by_metal and metal in by_other and not (by_metal[metal] & by_other[metal]).is_empty():
                    raise AbstractError(f"{net} and {other} share one {metal} shape")
        bare = drawn - labelled
        if not bare.is_empty():
            obstructions[metal] = bare
    return pins, obstructions


def macro_text(path, name):
    if name not in CELL_INFO:
        raise AbstractError(f"{name} is not a cell of {t.LIBRARY}")
    info = CELL_INFO[name]
    layout, cell = gds.read_cell(path, name, AbstractError)
    boundary_layer = layout.find_layer(*t.LAYERS["prBoundary"])
    if boundary_layer is None or db.Region(cell.begin_shapes_rec(boundary_layer)).is_empty():
        raise AbstractError(f"{name} has no prBoundary")
    box = db.Region(cell.begin_shapes_rec(boundary_layer)).bbox()
    if box.left != 0 or box.bottom != 0:
        raise AbstractError(f"{name}: the boundary does not start at the origin")
    if box.width() % t.SITE_WIDTH or box.height() != t.ROW_HEIGHT:
        raise AbstractError(f"{name}: {box.width()} by {box.height()} nm is no whole number of sites")
    pins, obstructions = pins_and_obstructions(layout, cell, set(info["pins"]))
    missing = [pin for pin in info["pins"] if pin not in pins]
    extra = [net for net in pins if net not in info["pins"]]
    if missing or extra:
        raise AbstractError(f"{name}: pins {' '.join(missing)} have no label, labels {' '.join(extra)} are no pin")
    lines = [f"MACRO {name}", f"  CLASS {info['class']} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {_fmt(box.width())} BY {_fmt(box.height())} ;", "  SYMMETRY X Y ;", f"  SITE {t.SITE_NAME} ;"]
    for pin, direction in info["pins"].items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {USES.get(pin, 'SIGNAL')} ;"]
        if pin in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, region in pins[pin].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {_fmt(r.left)} {_fmt(r.bottom)} {_fmt(r.right)} {_fmt(r.top)} ;" for r in _rects(region)]
        lines += ["    END", f"  END {pin}"]
    if obstructions:
        lines.append("  OBS")
        for metal, region in obstructions.items():
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {_fmt(r.left)} {_fmt(r.bottom)} {_fmt(r.right)} {_fmt(r.top)} ;" for r in _rects(region)]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def header(command):
    return f"# generated by {command}\nVERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"


def site_text():
    return (header(COMMAND) + f"SITE {t.SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_fmt(t.SITE_WIDTH)} BY {_fmt(t.ROW_HEIGHT)} ;\nEND {t.SITE_NAME}\n\nEND LIBRARY\n")


def cell_text(path, name):
    return header(COMMAND) + "\n" + macro_text(path, name) + "\nEND LIBRARY\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the LEF abstract of each cell from its GDS")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{t.SITE_NAME}.lef").write_text(site_text())
    try:
        for name in args.cells or sorted(CELL_INFO):
            (out / f"{name}.lef").write_text(cell_text(pathlib.Path(args.gds) / f"{name}.gds", name))
    except AbstractError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
