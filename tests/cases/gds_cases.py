"""Drawing helpers shared by the test-case GDS generators under tests/cases/.

Each generator puts this folder on sys.path and imports these. Layer numbers
stay in each generator, written out from the kit, so that a case never takes
them from the checks it tests.
"""
import os

import klayout.db as db


def draw(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def write(layout, directory, name):
    layout.write(os.path.join(directory, name + ".gds"))
