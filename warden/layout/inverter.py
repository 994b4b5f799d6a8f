from warden import pcells
from warden import template as t

NMOS_WIDTH = 740
PMOS_WIDTH = 1120


def inverter(name="INV_X1", nmos_width=NMOS_WIDTH, pmos_width=PMOS_WIDTH):
    builder = pcells.Builder(name, 4)
    pcells.boundary(builder)
    pcells.rails(builder)
    pcells.rings(builder)
    input_x, output_x = t.track_x(1), t.track_x(2)
    pad_low = pcells.pad_metal("nmos")[0]
    pad_high = pcells.pad_metal("pmos")[1]
    # the pmos source column stays clear of the input pad above it
    clear = pad_high + t.METAL1_SPACE + t.METAL1_ENDCAP
    # drain columns on the output track
    strip_x = output_x - 660
    nmos = pcells.draw_strip(builder, pcells.Strip(
        "nmos", strip_x, nmos_width, [pcells.Gate(pad=input_x)], [True, True]))
    pmos = pcells.draw_strip(builder, pcells.Strip(
        "pmos", strip_x, pmos_width, [pcells.Gate(pad=input_x)], [(clear, t.ROW_HEIGHT), True]))
    source = nmos.regions[0][2]
    half = t.CONT_SIZE // 2
    builder.box("Metal1", source - half, 0, source + half, nmos.columns[0][1] + t.METAL1_ENDCAP)
    builder.box("Metal1", source - half, pmos.columns[0][0] - t.METAL1_ENDCAP, source + half, t.ROW_HEIGHT)
    wide = t.VIA1_SIZE // 2 + t.VIA1_ENCLOSURE + t.GRID
    builder.pin("A", input_x - wide, pad_low, input_x + wide, pad_high)
    builder.pin("Y", output_x - wide, nmos.columns[1][0] - t.METAL1_ENDCAP,
                output_x + wide, pmos.columns[1][1] + t.METAL1_ENDCAP)
    return builder


GENERATORS = {"INV_X1": (inverter, {"class": "CORE", "pins": {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}})}
