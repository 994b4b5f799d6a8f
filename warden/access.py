import klayout.db as db

from warden import template as t

MIN_POINTS = 2


def points(metal, width, blockage=None):
    """(x, y) of each Via1 on a Metal2 track at a horizontal track that the pin's Metal1 encloses,
    where the via's Metal2 pad keeps its spacing from the cell's own Metal2 in blockage."""
    half = t.VIA1_SIZE // 2
    blockage = db.Region() if blockage is None else blockage
    found = []
    for column in range(width // t.TRACK_X):
        x = t.track_x(column)
        for row in range(t.ROW_TRACKS + 1):
            y = t.track_y(row)
            pads = [db.Region(db.Box(x - half - side, y - half - cap, x + half + side, y + half + cap))
                    for side, cap in ((t.VIA1_ENCLOSURE, t.VIA1_ENDCAP), (t.VIA1_ENDCAP, t.VIA1_ENCLOSURE))]
            enclosed = any((pad - metal).is_empty() for pad in pads)
            clear = any(pad.sized(t.METAL2_SPACE).overlapping(blockage).is_empty() for pad in pads)
            if enclosed and clear:
                found.append((x, y))
    return found


def short_pins(pins, width, blockage=None, exempt=("VDD", "VSS")):
    """{pin: its points} for each signal pin with fewer than MIN_POINTS."""
    if not pins:
        raise ValueError("no pins to judge")
    counted = {name: points(metal, width, blockage) for name, metal in pins.items() if name not in exempt}
    return {name: found for name, found in counted.items() if len(found) < MIN_POINTS}
