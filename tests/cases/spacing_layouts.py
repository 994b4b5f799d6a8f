import klayout.db as db

from warden import template as t

# one diffusion of a dynamic net between two tap strips, in nm
DIFFUSION = (1000, 1000, 1400, 2000)
TAP_HEIGHT = 300
SPAN = (0, 2400)


def write(path, name="CASE", above=440, below=330, kind="nmos", net="N_DYN", label=True, skip=(),
          above_span=SPAN, connected=True):
    """A cell with a contacted diffusion of net, labelled on Metal1, and a tap strip of the
    opposite type above and below it at the given distances."""
    layout = db.Layout()
    layout.dbu = t.DBU_UM
    cell = layout.create_cell(name)

    def box(key, x1, y1, x2, y2):
        if key not in skip:
            cell.shapes(layout.layer(*t.LAYERS[key])).insert(db.Box(x1, y1, x2, y2))

    left, bottom, right, top = DIFFUSION
    box("Activ", left, bottom, right, top)
    if kind == "pmos":
        box("pSD", left - 300, bottom - 300, right + 300, top + 300)
        box("NWell", -1000, bottom - below - TAP_HEIGHT - 500, 3400, top + above + TAP_HEIGHT + 500)
    else:
        box("NWell", 5000, 0, 6000, 1000)
    box("GatPoly", 5000, 2000, 5130, 3000)
    centre = ((left + right) // 2, (bottom + top) // 2)
    half = t.CONT_SIZE // 2
    # an unconnected case keeps its contact, on the tap below
    cut = centre if connected else (SPAN[0] + 200, bottom - below - TAP_HEIGHT // 2)
    box("Cont", cut[0] - half, cut[1] - half, cut[0] + half, cut[1] + half)
    box("Metal1", centre[0] - half, centre[1] - half - 50, centre[0] + half, centre[1] + half + 50)
    if "Metal1.text" not in skip:
        text = net if label else "UNNAMED"
        cell.shapes(layout.layer(*t.LAYERS["Metal1.text"])).insert(db.Text(text, db.Trans(*centre)))
    for low, high, span in ((bottom - below - TAP_HEIGHT, bottom - below, SPAN), (top + above, top + above + TAP_HEIGHT, above_span)):
        box("Activ", span[0], low, span[1], high)
        if kind == "nmos":
            box("pSD", span[0] - 30, low - 30, span[1] + 30, high + 30)
    layout.write(str(path))
    return path
