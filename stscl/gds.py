"""Write a canvas as a one-cell GDS, atomically (no half-written file is ever left)."""
import os

import klayout.db as db


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(canvas, name, path):
    layout = new_layout()
    cell = layout.create_cell(name)
    canvas.write(cell)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".part.gds"
    layout.write(tmp)
    os.replace(tmp, path)
    return path
