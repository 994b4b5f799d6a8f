from warden import pcells
from warden import template as t

POWER = {"VDD": "INOUT", "VSS": "INOUT"}


def filler(name, sites):
    builder = pcells.Builder(name, sites)
    pcells.boundary(builder)
    pcells.rails(builder)
    pcells.rings(builder)
    return builder


def tap():
    """Solid tap diffusion of one site, contacted over its height as well as under the rails."""
    builder = filler("TAP", 1)
    x = t.track_x(0)
    half = t.CONT_SIZE // 2
    low, high = pcells.contact_column(builder, x, t.RAIL_WIDTH // 2 + t.METAL1_SPACE,
                                      t.PTAP_OUTER_TOP - t.CONT_ACTIV_ENCLOSURE)
    builder.box("Metal1", x - half, 0, x + half, high + t.METAL1_ENDCAP)
    low, high = pcells.contact_column(builder, x, t.NTAP_OUTER_BOTTOM + t.CONT_ACTIV_ENCLOSURE,
                                      t.ROW_HEIGHT - t.RAIL_WIDTH // 2 - t.METAL1_SPACE)
    builder.box("Metal1", x - half, low - t.METAL1_ENDCAP, x + half, t.ROW_HEIGHT)
    return builder


GENERATORS = {
    "TAP": (tap, {"class": "CORE WELLTAP", "pins": POWER}),
    **{f"FILL_X{sites}": ((lambda sites=sites: filler(f"FILL_X{sites}", sites)), {"class": "CORE SPACER", "pins": POWER})
       for sites in (1, 2, 4)},
}
