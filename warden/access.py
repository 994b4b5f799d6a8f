import klayout.db as db

from warden import template as t

MIN_POINTS = 2


def points(metal, width):
    """(x, y) of each Via1 on a Metal2 track at a horizontal track that the pin's Metal1 encloses."""
    half = t.VIA1_SIZE // 2
    found = []
    for column in range(width // t.TRACK_X):
        x = t.track_x(column)
        for row in range(t.ROW_TRACKS + 1):
            y = t.track_y(row)
            for side, cap in ((t.VIA1_ENCLOSURE, t.VIA1_ENDCAP), (t.VIA1_ENDCAP, t.VIA1_ENCLOSURE)):
                pad = db.Region(db.Box(x - half - side, y - half - cap, x + half + side, y + half + cap))
                if (pad - metal).is_empty():
                    found.append((x, y))
                    break
    return found


def short_pins(pins, width, exempt=("VDD", "VSS")):
    """{pin: its points} for each signal pin with fewer than MIN_POINTS."""
    if not pins:
        raise ValueError("no pins to judge")
    counted = {name: points(metal, width) for name, metal in pins.items() if name not in exempt}
    return {name: found for name, found in counted.items() if len(found) < MIN_POINTS}
