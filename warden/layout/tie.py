from warden import pcells
from warden import template as t

POWER = {"VDD": "INOUT", "VSS": "INOUT"}


def tie(name, high, nmos_width, pmos_width):
    """A diode-connected device holds the gate of the output device on.

    TIEHI: the nmos diode pulls the pmos gate low, and the pmos drives Y high.
    TIELO: the pmos diode pulls the nmos gate high, and the nmos drives Y low.
    """
    builder = pcells.Builder(name, 4)
    pcells.boundary(builder)
    pcells.rails(builder)
    pcells.rings(builder)
    left, right = t.track_x(1), t.track_x(2)
    pad = right if high else left
    pad_low = pcells.pad_metal("nmos")[0]
    pad_high = pcells.pad_metal("pmos")[1]
    clear = pad_high + t.METAL1_SPACE + t.METAL1_ENDCAP
    below_pad = pad_low - t.METAL1_SPACE - t.METAL1_ENDCAP
    strip_x = right - 660
    nmos = pcells.draw_strip(builder, pcells.Strip(
        "nmos", strip_x, nmos_width, [pcells.Gate(pad=pad)], [(0, below_pad), True]))
    pmos_columns = [True, (clear, t.ROW_HEIGHT)] if high else [True, True]
    pmos = pcells.draw_strip(builder, pcells.Strip(
        "pmos", strip_x, pmos_width, [pcells.Gate(pad=pad)], pmos_columns))
    half = t.CONT_SIZE // 2
    wide = t.VIA1_SIZE // 2 + t.VIA1_ENCLOSURE + t.GRID
    left_column = nmos.regions[0][2]
    builder.box("Metal1", left_column - half, 0, left_column + half, nmos.columns[0][1] + t.METAL1_ENDCAP)
    if high:
        builder.box("Metal1", left_column - half, pmos.columns[0][0] - t.METAL1_ENDCAP, left_column + half, t.ROW_HEIGHT)
        # nmos drain, nmos gate and pmos gate on one strip
        builder.box("Metal1", right - wide, nmos.columns[1][0] - t.METAL1_ENDCAP, right + wide, pad_high)
        builder.pin("Y", right - wide, pmos.columns[1][0] - t.METAL1_ENDCAP,
                    right + wide, pmos.columns[1][1] + t.METAL1_ENDCAP)
    else:
        builder.box("Metal1", right - half, pmos.columns[1][0] - t.METAL1_ENDCAP, right + half, t.ROW_HEIGHT)
        # pmos drain, pmos gate and nmos gate on one strip
        builder.box("Metal1", left - wide, pad_low, left + wide, pmos.columns[0][1] + t.METAL1_ENDCAP)
        builder.pin("Y", right - wide, nmos.columns[1][0] - t.METAL1_ENDCAP,
                    right + wide, t.NMOS_PAD_TOP + t.METAL1_SPACE)
    return builder


def tiehi():
    return tie("TIEHI", True, 500, 1120)


def tielo():
    return tie("TIELO", False, 740, 740)


GENERATORS = {
    "TIEHI": (tiehi, {"class": "CORE TIEHIGH", "pins": {"Y": "OUTPUT", **POWER}}),
    "TIELO": (tielo, {"class": "CORE TIELOW", "pins": {"Y": "OUTPUT", **POWER}}),
}
