import pytest
import klayout.db as db

from rangetrim.draw import layer, new_layout


@pytest.fixture
def layout():
    return new_layout()


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()
