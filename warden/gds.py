import pathlib

import klayout.db as db


def read_cell(path, name, error):
    """The layout of a GDS file and its cell name, or error with the reason."""
    if not pathlib.Path(path).is_file():
        raise error(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path}: not a readable layout ({reason})") from None
    if not layout.has_cell(name):
        raise error(f"{path}: no cell {name}")
    return layout, layout.cell(name)
