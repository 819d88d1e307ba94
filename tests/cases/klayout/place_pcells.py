# Run as: klayout -zz -rd out=X.gds [-rd bad=1] -r place_pcells.py, with KLAYOUT_PATH holding the
# kit's klayout folder and this repository (README): the library comes from the start-up macro
# pymacros/nimble_tail.lym, not from an import here.
# Places every PCell of nimble_tail at its defaults, once per combination of its drop-down
# choices, each instance alone in a top cell I<k>; writes X.gds and X.gds.json: {"library": [PCell
# names], "technology": the library's, "placed": {"I<k>": {"pcell", "params", "area" (of the bbox)}}}.
# With bad=1 it places the BAD sets instead; each refused PCell keeps its name and holds only its
# error messages as texts, and KLayout's log (stderr) gets each PCell's error.
import itertools
import json

import klayout.db as db

LIBRARY, TECHNOLOGY = "nimble_tail", "sg13g2"
lib = db.Library.library_by_name(LIBRARY, TECHNOLOGY)
if lib is None:
    raise SystemExit(f"library {LIBRARY} is not registered: is the repository on KLAYOUT_PATH?")
layout = db.Layout()
layout.technology_name = TECHNOLOGY


def choice_sets(name):
    """Every combination of the PCell's drop-down values: [{param: value}, ...]."""
    decls = [p for p in lib.layout().pcell_declaration(name).get_parameters() if p.choice_values()]
    combos = itertools.product(*[p.choice_values() for p in decls])
    return [dict(zip([p.name for p in decls], combo)) for combo in combos]


def place(name, params, top_name):
    """Place the PCell alone in a new top cell; its entry in the JSON."""
    cell = layout.create_cell(name, LIBRARY, params)
    top = layout.create_cell(top_name)
    if cell is not None:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    # a refused PCell holds only its error texts, at x = 0: area 0
    return {"pcell": name, "params": params, "area": top.bbox().area()}


BAD = {"BAD_diffpair": ("diffpair", {"w": "0.05u", "l": "0.1u", "nf": 3}),
       "BAD_tap": ("tap", {"kind": "xtap", "length": "0.1u"}),
       "BAD_stscl_buf": ("stscl_buf", {"drive": 3}),
       "BAD_stscl_mux2": ("stscl_mux2", {"drive": 0, "units": 3})}
# placed beside the drop-down choices: an SFB cell at another count of follower tail units
EXTRA = [("stscl_buf", {"drive": 1, "units": 10})]
names = sorted(lib.layout().pcell_names())
placed = {}
if globals().get("bad"):
    for key, (name, params) in BAD.items():
        placed[key] = place(name, params, key)
    layout.write(out)  # noqa: F821  (out is given with -rd)
else:
    for name in names:
        for params in choice_sets(name):
            key = f"I{len(placed)}"
            placed[key] = place(name, params, key)
    for name, params in EXTRA:
        key = f"I{len(placed)}"
        placed[key] = place(name, params, key)
    layout.write(out)  # noqa: F821  (out is given with -rd)
with open(out + ".json", "w") as f:  # noqa: F821
    json.dump({"library": names, "technology": lib.technology, "placed": placed}, f, indent=1)
