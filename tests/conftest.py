import pathlib
import sys

import klayout.db as db
import pytest

# plain `pytest` from another directory still finds the warden package
ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from warden import template as t  # noqa: E402
from warden.layout import build  # noqa: E402


class CellLayout:
    """One generated cell read back from its GDS."""

    def __init__(self, path, name):
        self.path = pathlib.Path(path)
        self.name = name
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(name)

    def index(self, key):
        return self.layout.layer(*t.LAYERS[key])

    def region(self, key):
        return db.Region(self.cell.begin_shapes_rec(self.index(key))).merged()

    def replace(self, key, region):
        shapes = self.cell.shapes(self.index(key))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)

    def texts(self, key):
        found = []
        for shape in self.cell.begin_shapes_rec(self.index(key)):
            if shape.shape().is_text():
                found.append(shape.shape().text.transformed(shape.trans()))
        return found

    @property
    def width(self):
        return self.region("prBoundary").bbox().width()

    def write(self, path):
        self.layout.write(str(path))
        return pathlib.Path(path)


@pytest.fixture(scope="session")
def gds_dir(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert build.main(["--out", str(out)]) == 0
    return out


@pytest.fixture
def load(gds_dir):
    """A fresh copy of a generated cell, free to edit."""
    return lambda name, path=None: CellLayout(path or gds_dir / f"{name}.gds", name)
