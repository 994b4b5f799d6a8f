"""Row template of warden_sg13g2, in database units of 1 nm.

doc/template.rst gives the reason for every number. The generators, the LEF writer
and the spacing rule read them from here only.
"""

LIBRARY = "warden_sg13g2"
DBU_UM = 0.001

# site and row
SITE_NAME = "WardenSite"
SITE_WIDTH = 480
TRACK_Y = 420
ROW_TRACKS = 12
ROW_HEIGHT = TRACK_Y * ROW_TRACKS
TRACK_X = 480
TRACK_X_OFFSET = 240

# rails, centred on the row edges
RAIL_WIDTH = 440

# kit layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# kit rules used by the generators (SG13G2 layout rules, sections 5 and 6)
ACTIV_SPACE = 210          # Act.b
SD_EXTENSION = 230         # Act.c
POLY_WIDTH = 130           # Gat.a
POLY_SPACE = 180           # Gat.b
POLY_ENDCAP = 180          # Gat.c
POLY_ACTIV_SPACE = 70      # Gat.d
CONT_SIZE = 160            # Cnt.a
CONT_SPACE = 180           # Cnt.b
CONT_ACTIV_ENCLOSURE = 70  # Cnt.c
CONT_POLY_ENCLOSURE = 70   # Cnt.d
CONT_POLY_ACTIV_SPACE = 140  # Cnt.e
CONT_GATE_SPACE = 110      # Cnt.f
METAL1_WIDTH = 160         # M1.a
METAL1_SPACE = 180         # M1.b
METAL1_ENDCAP = 50         # M1.c1
METAL1_AREA = 90000        # M1.d, in nm²
VIA1_SIZE = 190            # V1.a
VIA1_ENCLOSURE = 10        # V1.c
VIA1_ENDCAP = 50           # V1.c1
METAL2_WIDTH = 200         # M2.a
METAL2_SPACE = 210         # M2.b
NWELL_TIE_ENCLOSURE = 240  # NW.e
NWELL_SUBSTRATE_TIE_SPACE = 240  # NW.f
PSD_TIE_ENCLOSURE = 30     # pSD.c1
PSD_GATE_SPACE = 300       # pSD.i and pSD.j
PSD_SPACE = 310            # pSD.b
# pSD beyond a PMOS strip along the row
PSD_STRIP_OVERHANG = 180

# guard rings: p+ ptap1 around the NMOS row, n+ ntap1 around the PMOS row
RING_WIDTH = 300
RING_CONT_PITCH = SITE_WIDTH
RING_CONT_OFFSET = SITE_WIDTH // 2

# vertical budget, bottom to top
VSS_RING_TOP = RING_WIDTH // 2
NMOS_BOTTOM = VSS_RING_TOP + PSD_TIE_ENCLOSURE + PSD_GATE_SPACE
NMOS_ROW = 1000
NMOS_TOP = NMOS_BOTTOM + NMOS_ROW
NMOS_PAD_CONT = NMOS_TOP + CONT_POLY_ACTIV_SPACE
NMOS_PAD_TOP = NMOS_PAD_CONT + CONT_SIZE + CONT_POLY_ENCLOSURE
PTAP_INNER_TOP = NMOS_PAD_TOP + POLY_ACTIV_SPACE
PTAP_OUTER_TOP = PTAP_INNER_TOP + RING_WIDTH
NWELL_BOTTOM = PTAP_OUTER_TOP + NWELL_SUBSTRATE_TIE_SPACE
NTAP_OUTER_BOTTOM = NWELL_BOTTOM + NWELL_TIE_ENCLOSURE
NTAP_INNER_BOTTOM = NTAP_OUTER_BOTTOM + RING_WIDTH
PMOS_PAD_BOTTOM = NTAP_INNER_BOTTOM + POLY_ACTIV_SPACE
PMOS_PAD_CONT = PMOS_PAD_BOTTOM + CONT_POLY_ENCLOSURE
PMOS_BOTTOM = PMOS_PAD_CONT + CONT_SIZE + CONT_POLY_ACTIV_SPACE
VDD_RING_BOTTOM = ROW_HEIGHT - RING_WIDTH // 2
PMOS_TOP = VDD_RING_BOTTOM - PSD_TIE_ENCLOSURE - PSD_GATE_SPACE
PMOS_ROW = PMOS_TOP - PMOS_BOTTOM

# horizontal budget from a ring side on the cell edge
DEVICE_EDGE_SPACE = RING_WIDTH // 2 + ACTIV_SPACE

# wells and implants beyond the cell
NWELL_OVERHANG = RING_WIDTH // 2 + NWELL_TIE_ENCLOSURE
PSD_OVERHANG = RING_WIDTH // 2 + PSD_TIE_ENCLOSURE

# dynamic-node spacing rule: the largest designed ring distance plus a margin
RING_DISTANCE_BELOW = NMOS_BOTTOM - VSS_RING_TOP
RING_DISTANCE_ABOVE = PTAP_INNER_TOP - NMOS_TOP
SPACING_MARGIN = 100
D_MAX = max(RING_DISTANCE_BELOW, RING_DISTANCE_ABOVE) + SPACING_MARGIN

# supported device widths, by the row they sit in
MIN_DEVICE_WIDTH = 150     # Act.a
MIN_CONTACTED_WIDTH = CONT_SIZE + 2 * CONT_ACTIV_ENCLOSURE
GRID = 5


def um(value):
    """Database units to micrometres."""
    return round(value * DBU_UM, 6)


def track_x(index):
    return TRACK_X_OFFSET + TRACK_X * index


def track_y(index):
    return TRACK_Y * index
