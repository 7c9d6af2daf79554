import os

import klayout.db as db
import pytest

from rubiq.kit import open_kit


@pytest.fixture(scope="session")
def kit():
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    return open_kit("ihp-sg13g2")


class Gds:
    def __init__(self, path, kit):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()
        self.map = kit.layers()

    def region(self, name):
        if "." not in name:
            name += ".drawing"
        layer = self.layout.find_layer(*self.map[name])
        if layer is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(layer)).merged()

    def labels(self, name):
        layer = self.layout.find_layer(*self.map[name])
        if layer is None:
            return {}
        return {shape.text_string: shape.text_pos for shape in self.cell.shapes(layer).each() if shape.is_text()}


@pytest.fixture
def read_gds(kit):
    return lambda path: Gds(path, kit)
