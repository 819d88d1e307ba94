# Run as: klayout -zz -rd out=X.gds [-rd bad=1] -r place_pcells.py
# Places every nimble_tail PCell through KLayout's library, parameters as strings.
import os
import sys

sys.path.insert(0, os.environ["REPO"])
import klayout.db as db  # noqa: E402

import stscl.library as lib  # noqa: E402

lib.register()
layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("TOP")
cells = {
    "diffpair": {"nf": "4"},
    "load_pair": {"l": "0.1u"} if globals().get("bad") else {},
    "tail": {"m": "2"},
    "sfb_pair": {"n": "4"},
    "tap": {"kind": "ntap", "length": "1.5u"},
}
x = 0
for name, params in cells.items():
    cell = layout.create_cell(name, lib.LIBRARY, params)
    empty = cell is None or cell.bbox().area() == 0  # a failed PCell keeps only its error text
    print(f"placed {name} {'empty' if empty else cell.bbox()}")
    if not empty:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - cell.bbox().left, 0)))
        x += cell.bbox().width() + 2000
layout.write(out)  # noqa: F821  (out is given with -rd)
