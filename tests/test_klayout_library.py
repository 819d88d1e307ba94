"""The KLayout library nimble_tail as a designer gets it: KLayout started with this repository on
KLAYOUT_PATH (README), its start-up macro pymacros/nimble_tail.lym registering the library. Every
PCell is placed at its defaults and at each drop-down choice, and compared, layer by layer, with
the cell stscl.cell_registry (or, for a primitive, stscl.registry) draws."""
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest

from stscl import cell_registry, gds, registry
from stscl.rules import kit_root
from stscl.sizing_data import follower_units

import planted

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(REPO, "tests", "cases", "klayout", "place_pcells.py")
KLAYOUT_TIMEOUT_S = 300

CELLS = [c.name for c in cell_registry.cells()]
# placed beside the drop-down choices (tests/cases/klayout/place_pcells.py, EXTRA): an SFB cell at
# another count of follower tail units than its drive's sized one (gamma_I = 1 / units)
UNIT_VARIANTS = [("stscl_buf", 1, 10)]
# a primitive PCell at its defaults and each drop-down choice is a primitive `make signoff` signs off
PRIMITIVE_REFERENCES = {"diffpair": lambda p: "stscl_diffpair_nf2", "load_pair": lambda p: "stscl_load_pair",
                        "tail": lambda p: "stscl_tail_m1", "sfb_pair": lambda p: f"stscl_sfb_pair_u{p.get('n', follower_units(1))}",
                        "tap": lambda p: f"stscl_{p['kind']}"}
PLACEMENTS = CELLS + [f"{f}_sfb{n}_u{u}" for f, n, u in UNIT_VARIANTS] + \
    ["stscl_diffpair_nf2", "stscl_load_pair", "stscl_tail_m1", f"stscl_sfb_pair_u{follower_units(1)}",
     "stscl_ntap", "stscl_ptap"]


def reference_name(pcell, params):
    """The registry cell a placement must equal, by the library's naming: drive 0 is the plain
    cell, drive n its _sfb<n> variant; fill of n sites is stscl_fill_<n>."""
    if pcell in PRIMITIVE_REFERENCES:
        return PRIMITIVE_REFERENCES[pcell](params)
    if pcell == "stscl_fill":
        return f"stscl_fill_{params['sites']}"
    if params.get("drive"):
        units = params.get("units") or follower_units(params["drive"])
        return f"{pcell}_sfb{params['drive']}" + ("" if units == follower_units(params["drive"]) else f"_u{units}")
    return pcell


def run_klayout(out, bad=False):
    """KLayout as the README starts it; PYTHONPATH dropped so that only the macro finds the repo."""
    path = os.pathsep.join([os.path.join(kit_root(), "libs.tech", "klayout"), REPO])
    env = {k: v for k, v in os.environ.items() if k != "PYTHONPATH"}
    env["KLAYOUT_PATH"] = path
    args = ["klayout", "-zz", "-rd", f"out={out}"] + (["-rd", "bad=1"] if bad else []) + ["-r", SCRIPT]
    return subprocess.run(args, capture_output=True, text=True, env=env, timeout=KLAYOUT_TIMEOUT_S,
                          cwd=os.path.dirname(out))


def summary(cell):
    """{'layer/datatype': [shape count, bounding box]} of a cell, flattened."""
    layout, out = cell.layout(), {}
    for li in layout.layer_indexes():
        boxes = [it.shape().bbox().transformed(it.trans()) for it in cell.begin_shapes_rec(li)]
        if boxes:
            info = layout.get_info(li)
            out[f"{info.layer}/{info.datatype}"] = [len(boxes), str(sum(boxes, db.Box()))]
    return out


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    """The library's PCell names, {reference name: [summary, ...]} of the placements, its technology."""
    out = str(tmp_path_factory.mktemp("klayout_library") / "placed.gds")
    proc = run_klayout(out)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    with open(out + ".json") as f:
        listing = json.load(f)
    layout = db.Layout()
    layout.read(out)
    drawn = {}
    for top, what in listing["placed"].items():
        drawn.setdefault(reference_name(what["pcell"], what["params"]), []).append(summary(layout.cell(top)))
    return listing["library"], drawn, listing["technology"]


@pytest.fixture(scope="module")
def references():
    """{name: summary} of every registry cell and primitive, drawn here in Python."""
    layout = gds.new_layout()
    drawings = [(c.name, c.canvas()) for c in cell_registry.cells()]
    drawings += [(p.name, p.draw()) for p in registry.primitives()]
    drawings += [(c.name, c.canvas()) for c in (cell_registry.sfb_cell(f, n, u) for f, n, u in UNIT_VARIANTS)]
    out = {}
    for name, canvas in drawings:
        cell = layout.create_cell(name)
        canvas.write(cell)
        out[name] = summary(cell)
    return out


def check_lists_every_cell(library, drawn):
    """The library holds the primitive PCells, and its placements are exactly the registry's
    cells and the primitives at their defaults and choices, each reached once."""
    assert set(PRIMITIVE_REFERENCES) <= set(library), f"primitives missing: {set(PRIMITIVE_REFERENCES) - set(library)}"
    missing = sorted(set(PLACEMENTS) - set(drawn))
    assert not missing, f"cells missing from the library: {missing}"
    unknown = sorted(set(drawn) - set(PLACEMENTS))
    assert not unknown, f"library cells the registries do not draw: {unknown}"
    twice = [n for n, s in drawn.items() if len(s) > 1]
    assert not twice, f"cells reached by more than one parameter set: {twice}"


def check_same_drawing(name, got, want):
    assert got, f"{name}: the library's instance is empty"
    assert got == want, f"{name}: library instance (count, bbox per layer) {got} != registry's {want}"


def test_library_lists_every_cell_and_primitive(placed):
    check_lists_every_cell(*placed[:2])


def test_library_carries_the_kit_technology(placed):
    """The technology named in the kit's tech/sg13g2.lyt, so KLayout offers the library with it."""
    lyt = os.path.join(kit_root(), "libs.tech", "klayout", "tech", "sg13g2.lyt")
    name = ET.parse(lyt).getroot().findtext("name")
    assert name and placed[2] == name


@pytest.mark.parametrize("name", PLACEMENTS)
def test_each_placement_is_the_registry_drawing(placed, references, name):
    """Each cell (every drive, every fill width) and each primitive at its defaults and choices:
    non-empty, and per layer the same shape count and bounding box as the registry's drawing."""
    drawn = placed[1]
    assert name in drawn, f"{name} is not placed from the library"
    check_same_drawing(name, drawn[name][0], references[name])


# each bad set of tests/cases/klayout/place_pcells.py: what its one error must name, all at once
BAD_SETS = {"BAD_diffpair": ("3 bad parameter(s)", "w='0.05u': Act.a", "l='0.1u': Gat.a", "nf=3"),
            "BAD_tap": ("2 bad parameter(s)", "kind='xtap' is not one of ptap, ntap", "length='0.1u': Act.d"),
            "BAD_stscl_buf": ("1 bad parameter(s)", "drive=3 is not one of plain, 1, 2, 4"),
            "BAD_stscl_mux2": ("1 bad parameter(s)", "units=3: tail units per follower apply to SFB drives")}


def errors_told(stderr):
    """KLayout's PCell errors: one text per 'ERROR: ParameterErrors' block."""
    return ["ParameterErrors" + b for b in stderr.split("ParameterErrors")[1:]]


def test_bad_parameters_are_reported_all_at_once_with_the_kit_rule(tmp_path):
    out = tmp_path / "bad.gds"
    proc = run_klayout(str(out), bad=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    told = errors_told(proc.stderr)
    assert len(told) == len(BAD_SETS), proc.stderr
    for key, needed in BAD_SETS.items():
        assert any(all(n in t for n in needed) for t in told), f"{key}: no one error names {needed}:\n{proc.stderr}"
    with open(f"{out}.json") as f:
        placed = json.load(f)["placed"]
    for key in BAD_SETS:
        assert placed[key]["area"] == 0, f"{key} drew something despite its errors"
    check_refused_placements(str(out), BAD_SETS)


def place_refused_and_read_back(out):
    """(run in a copy too) The library registered in this process, diffpair placed with three bad
    parameters, the GDS written and checked as the KLayout run's (check_refused_placements)."""
    import stscl.library
    stscl.library.register()
    layout = db.Layout()
    layout.technology_name = stscl.library.TECHNOLOGY
    cell = layout.create_cell("diffpair", stscl.library.LIBRARY, {"w": "0.05u", "l": "0.1u", "nf": 3})
    layout.create_cell("BAD_diffpair").insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(out)
    check_refused_placements(out, {"BAD_diffpair": BAD_SETS["BAD_diffpair"]})
    return True


def test_a_refusal_that_raises_leaves_a_placement_no_gds_holds(tmp_path):
    """The check of the refused placements holds in this process, and fails on a copy whose PCells
    raise their ParameterErrors out of produce (tests/planted/pcell_refusal_raises.patch): KLayout
    names that placement '', which the GDS reader refuses."""
    assert place_refused_and_read_back(str(tmp_path / "here.gds"))
    r = planted.call("pcell_refusal_raises.patch", "test_klayout_library:place_refused_and_read_back",
                     str(tmp_path / "copy"), str(tmp_path / "copy.gds"))
    assert r.raised and "Empty cell name" in r.message, r


def check_refused_placements(path, bad_sets):
    """The GDS of the refused placements reads back; each BAD top cell holds one cell named after
    its PCell that draws nothing but texts on the kit's TEXT layer: the error's summary line and
    its messages, no file path."""
    from stscl.layers import KIT_TEXT
    layout = db.Layout()
    layout.read(path)
    text_layer = layout.find_layer(*KIT_TEXT)
    for key, needed in bad_sets.items():
        top = layout.cell(key)
        assert top is not None, f"{key}: not in the GDS read back"
        children = [layout.cell(i) for i in top.each_child_cell()]
        assert len(children) == 1 and children[0].name.split("$")[0] == key.split("_", 1)[1], (key, children)
        cell = children[0]
        drawn = {layout.get_info(li).to_s() for li in layout.layer_indexes() if not cell.shapes(li).is_empty()}
        assert drawn == {f"{KIT_TEXT[0]}/{KIT_TEXT[1]}"}, (key, drawn)
        texts = [sh.text_string for sh in cell.shapes(text_layer).each() if sh.is_text()]
        assert all(any(n in t for t in texts) for n in needed), (key, texts)
        assert not any(".py" in t for t in texts), (key, texts)


def test_checks_fail_on_a_damaged_library(placed, references):
    """Each check sees damage: a cell dropped from the library, a cell reached twice, a layer's
    shape missing, a drive drawn as another."""
    library, drawn = placed[:2]
    dropped = {n: s for n, s in drawn.items() if n != "stscl_xor2_sfb2"}
    twice = dict(drawn, stscl_buf=drawn["stscl_buf"] * 2)
    for damaged in (dropped, twice):
        with pytest.raises(AssertionError):
            check_lists_every_cell(library, damaged)
    with pytest.raises(AssertionError):
        check_lists_every_cell([n for n in library if n != "tap"], drawn)
    one_less = {k: [v[0] - 1, v[1]] for k, v in drawn["stscl_buf"][0].items()}
    for got, ref in ((one_less, "stscl_buf"), (drawn["stscl_buf_sfb1"][0], "stscl_buf_sfb2"), ({}, "stscl_tap")):
        with pytest.raises(AssertionError):
            check_same_drawing(ref, got, references[ref])


# --- the kit's PCell library, loaded by several processes at once

def pre_files():
    """(run in a fresh process) The kit's library loaded as stscl/kitdev.py loads it: [the process's
    temporary folder, [each <module>_pre.py the kit's loader wrote there and removed]]."""
    import tempfile
    from stscl import kitdev
    removed, real = [], os.remove

    def remove(path, *a, **kw):
        if str(path).endswith("_pre.py"):
            removed.append(str(path))
        return real(path, *a, **kw)
    os.remove = remove
    try:
        kitdev._load_kit_library()
    finally:
        os.remove = real
    return [tempfile.gettempdir(), removed]


def test_each_process_loads_the_kit_library_through_a_folder_of_its_own(tmp_path):
    """The kit's loader writes each preprocessed module to <temp>/<module>_pre.py, imports and removes it:
    processes loading it at once (make test's workers) took each other's files. Loaded as kitdev loads
    it, every such file lies in a folder of the process's own; in a copy that loads it plainly
    (tests/planted/kit_library_shared_tempdir.patch) they lie in the shared temporary folder."""
    env = dict(os.environ, TMPDIR=str(tmp_path), PYTHONPATH=os.pathsep.join([REPO, os.path.join(REPO, "tests")]))
    p = subprocess.run([sys.executable, "-c", "import json, test_klayout_library as t; print(json.dumps(t.pre_files()))"],
                       capture_output=True, text=True, env=env, cwd=REPO, timeout=KLAYOUT_TIMEOUT_S)
    assert p.returncode == 0, p.stderr[-2000:]
    temp, removed = json.loads(p.stdout.splitlines()[-1])
    assert temp == str(tmp_path) and removed
    assert all(os.path.dirname(f) != temp and os.path.dirname(os.path.dirname(f)) == temp for f in removed), removed
    r = planted.call("kit_library_shared_tempdir.patch", "test_klayout_library:pre_files", str(tmp_path / "copy"))
    assert r.raised == "", r.output[-2000:]
    temp, removed = r.value
    assert removed and all(os.path.dirname(f) == temp for f in removed), removed
