"""The cell LEF (issue 12): views/lef/nimble_tail.lef and nimble_tail_block.lef are what `make lef` makes
from today's layout, agree with the GDS (verify/lef_vs_gds.py, KLayout's LEF reader), read into
OpenROAD, and the pin-access rows of reports/not-yet-met.md follow the committed benchmark report.
Each check is also run on a damaged copy made here and must fail there.

  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_lef.py -q
"""
import os
import re
import subprocess

import pytest

from flow import lef, lef_bench, not_yet_met
from stscl import cell_registry, row
from verify import lef_vs_gds

LEFS = {form: os.path.join(lef.OUT, name) for form, name in lef.FILES.items()}


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """The library drawn now from today's sources (1 s), never a build/ left from older ones."""
    from flow.build import build_library
    return build_library(str(tmp_path_factory.mktemp("lef") / "nimble_tail.gds"))


@pytest.fixture(scope="module")
def generated(gds):
    return lef.texts(gds)


def committed(form):
    with open(LEFS[form]) as f:
        return f.read()


def macro_block(text, name):
    """(start, end) of MACRO name .. END name in a LEF text."""
    m = re.search(rf"^MACRO {re.escape(name)}\n.*?^END {re.escape(name)}\n", text, re.S | re.M)
    return m.start(), m.end()


def edit_macro(text, name, fn):
    a, b = macro_block(text, name)
    new = fn(text[a:b])
    assert new != text[a:b], "the damage changed nothing"
    return text[:a] + new + text[b:]


def pin_rect(block, pin, layer):
    """The first RECT of a pin on a layer: (match span, [x1, y1, x2, y2] in um)."""
    p = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", block, re.S)
    sub = block[p.start():p.end()]
    lay = sub.index(f"LAYER {layer} ;")
    r = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(sub, lay)
    return (p.start() + r.start(), p.start() + r.end()), [float(v) for v in r.groups()]


def rect(vals):
    return "RECT " + " ".join(f"{v:.3f}".rstrip("0").rstrip(".") for v in vals) + " ;"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# --- committed = regenerated -------------------------------------------------------------------------

def test_committed_files_are_the_generated_ones(generated):
    for form, path in LEFS.items():
        assert committed(form) == generated[form], f"{path} is stale: run make lef"


def test_a_stale_committed_file_is_caught(generated, tmp_path):
    """Damage: the committed file one pin rectangle behind the layout."""
    def older(block):
        (a, b), v = pin_rect(block, "A", "Metal2")
        return block[:a] + rect([v[0], v[1] + 0.1, v[2], v[3]]) + block[b:]
    stale = edit_macro(committed("core"), "stscl_buf", older)
    assert stale != generated["core"]


# --- the two forms -------------------------------------------------------------------------------------

def macros_of(text):
    return {m.group(1): m.group(0) for m in re.finditer(r"^MACRO (\S+)\n.*?^END \1\n", text, re.S | re.M)}


def test_every_registry_cell_is_a_macro_of_both_files_with_its_class_size_and_site():
    site = f"SITE {lef.lef_write.SITE}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n  SIZE {row.site_w() / 1000:g} BY {row.cell_h() / 1000:g} ;"
    names = [c.name for c in cell_registry.cells()]
    for form in LEFS:
        text = committed(form)
        assert site in text, f"{form}: the SITE it needs"
        ms = macros_of(text)
        assert list(ms) == names
        for name, block in ms.items():
            cls = re.search(r"CLASS ([^;]+) ;", block).group(1).strip()
            want = "BLOCK" if form == "block" else \
                "CORE SPACER" if name.startswith("stscl_fill_") else "CORE WELLTAP" if name == "stscl_tap" else "CORE"
            assert cls == want, (form, name, cls)
            w, h = (float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", block).groups())
            assert round(w * 1000) % row.site_w() == 0 and round(h * 1000) == row.cell_h(), (name, w, h)
            for line in ("ORIGIN 0 0 ;", f"FOREIGN {name} 0 0 ;", "SYMMETRY X Y ;", f"SITE {lef.lef_write.SITE} ;"):
                assert line in block, (form, name, line)


def test_pins_take_direction_and_use_from_the_verilog_model():
    ms = macros_of(committed("core"))
    for cell in cell_registry.cells():
        order, dirs = lef.verilog_ports(cell.name)
        pins = re.findall(r"  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;\n(    SHAPE ABUTMENT ;\n)?", ms[cell.name])
        assert sorted(p for p, *_ in pins) == sorted(order)
        for pin, direction, use, shape in pins:
            assert direction == dirs[pin], (cell.name, pin)
            assert use == {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL"), (cell.name, pin)
            assert bool(shape) == (pin in ("VDD", "VSS")), (cell.name, pin)


def test_bias_ports_are_short_windows():
    """Every VBN / VBP port rectangle is a window of lef_abstract.bias_window_w() on its Metal3 strip."""
    ms = macros_of(committed("core"))
    w = lef.lef_abstract.bias_window_w() / 1000
    for name, block in ms.items():
        for pin in ("VBN", "VBP"):
            p = re.search(rf"  PIN {pin}\n.*?  END {pin}\n", block, re.S)
            for x1, y1, x2, y2 in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", p.group(0) if p else ""):
                assert float(x2) - float(x1) == pytest.approx(w), (name, pin)


# --- LEF vs GDS ----------------------------------------------------------------------------------------

def test_both_files_agree_with_the_gds(gds):
    """Each LEF holds a macro of every registry cell the views name (flow/lef.py), each agrees with
    the GDS."""
    names = [cell.name for cell in cell_registry.cells()]
    for form, path in LEFS.items():
        assert lef_vs_gds.check(path, gds, names) == [], form


@pytest.mark.parametrize("garble", ["empty", "cut", "no macro"])
def test_a_lef_with_nothing_to_compare_fails(tmp_path, gds, garble):
    """An empty LEF, one cut off before its first MACRO, one whose macros are gone: a problem, never
    agreement (issue 29)."""
    text = committed("core")
    body = {"empty": "", "cut": text[:text.index("MACRO ")],
            "no macro": re.sub(r"MACRO (\S+)\n.*?END \1\n", "", text, flags=re.S)}[garble]
    path = write(tmp_path, "garbled.lef", body)
    assert lef_vs_gds.check(path, gds) != []
    assert any("no macro" in p for p in lef_vs_gds.check(path, gds, ["stscl_buf"])), garble


def damaged(tmp_path, gds, fn, name="stscl_buf"):
    path = write(tmp_path, "damaged.lef", edit_macro(committed("core"), name, fn))
    return lef_vs_gds.check(path, gds, [name])


def test_a_pin_moved_off_its_shape_by_one_track_is_caught(tmp_path, gds):
    def moved(block):
        (a, b), v = pin_rect(block, "A", "Metal2")
        t = row.site_w() / 1000                      # the tech LEF's Metal2 pitch
        return block[:a] + rect([v[0] - t, v[1], v[2] - t, v[3]]) + block[b:]
    found = damaged(tmp_path, gds, moved)
    assert any("pin A Metal2" in p for p in found), found


def test_a_pin_shrunk_into_empty_space_is_caught(tmp_path, gds):
    """The pin's rectangle shrunk to a wire-wide square at the cell's lower-left corner, inside the VSS
    rail band, where no Metal2 is drawn."""
    from klayout import db
    layout = db.Layout()
    layout.read(gds)
    square = [0, 0, 0.2, 0.2]
    assert (lef_vs_gds.Drawn(layout.cell("stscl_buf")).metal["Metal2"]
            & db.Region(db.Box(0, 0, 200, 200))).is_empty()

    def shrunk(block):
        (a, b), _ = pin_rect(block, "A", "Metal2")
        return block[:a] + rect(square) + block[b:]
    found = damaged(tmp_path, gds, shrunk)
    assert any("pin A Metal2" in p and "not on drawn" in p for p in found), found
    assert any("drawn Metal2 under no pin or OBS" in p for p in found), found


def test_a_deleted_obs_is_caught(tmp_path, gds):
    def deleted(block):
        obs = block.index("  OBS\n")
        lay = block.index("LAYER Metal2 ;", obs)
        line = re.compile(r"\n\s*RECT [^;]+;").search(block, lay)
        return block[:line.start()] + block[line.end():]
    found = damaged(tmp_path, gds, deleted)
    assert any("drawn Metal2 under no pin or OBS" in p for p in found), found


def test_an_obs_over_nothing_and_a_wrong_size_are_caught(tmp_path, gds):
    def moved(block):
        block = re.sub(r"SIZE (\S+) BY", lambda m: f"SIZE {float(m.group(1)) + row.site_w() / 1000:g} BY", block)
        return block.replace("  OBS\n", "  OBS\n    LAYER Metal4 ;\n      RECT 0 0 0.2 0.2 ;\n", 1)
    found = damaged(tmp_path, gds, moved)
    assert any("SIZE" in p for p in found), found
    assert any("OBS Metal4" in p and "covers no drawn" in p for p in found), found


# --- OpenROAD reads them ----------------------------------------------------------------------------------

def openroad_reads(path, tmp_path):
    tech, cells = lef_bench.kit_lefs()
    script = tmp_path / "read.tcl"
    script.write_text(f"read_lef {tech}\nread_lef {cells}\nread_lef {path}\n"
                      f"puts \"masters [llength [[[ord::get_db] findLib {os.path.splitext(os.path.basename(path))[0]}] getMasters]]\"\n")
    p = subprocess.run(["openroad", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    return p.stdout + p.stderr


def test_openroad_reads_both_files_cleanly(tmp_path):
    for form, path in LEFS.items():
        log = openroad_reads(path, tmp_path)
        assert f"masters {len(cell_registry.cells())}" in log, log
        assert not re.search(r"WARNING|ERROR", log.replace("LEF58_ENCLOSURE", "")), log


def test_openroad_rejects_use_bias(tmp_path):
    """Why the bias pins are USE SIGNAL: LEF has no USE BIAS; OpenROAD's reader discards such a file."""
    text = committed("core").replace("  PIN VBN\n    DIRECTION INOUT ;\n    USE SIGNAL ;",
                                     "  PIN VBN\n    DIRECTION INOUT ;\n    USE BIAS ;", 1)
    assert "USE BIAS" in text
    log = openroad_reads(write(tmp_path, "nimble_tail.lef", text), tmp_path)
    assert "ERROR" in log and f"masters {len(cell_registry.cells())}" not in log


# --- the pin-access benchmark's report and rows ---------------------------------------------------------

def bench_report():
    with open(lef_bench.REPORT) as f:
        return f.read()


def test_pin_access_report_is_of_the_committed_lef_and_every_master_and_pin():
    text = bench_report()
    assert lef_bench.recorded_sha(text) == lef_bench.lef_sha(), "reports/lef-pin-access.md is of another LEF: make lef-bench"
    results = lef_bench.parse(text)
    assert [r["master"] for r in results] == list(lef_bench.masters())
    for r in results:
        assert sorted(r["aps"]) == sorted(lef_bench.masters()[r["master"]])
    assert lef_bench.failures(results) == [], "a pin with no access point"


def test_pin_access_rows_are_the_masters_over_the_aim(tmp_path):
    results = lef_bench.parse(bench_report())
    assert {r[0] for r in lef_bench.misses(results)} == set(not_yet_met.figures(lef_bench.PREFIX))
    # damage: one master slower than the aim in the report -> its row is missing from the list
    slow = [dict(r, seconds=lef_bench.AIM_S + 0.5) if i == 0 else r for i, r in enumerate(results)]
    assert {r[0] for r in lef_bench.misses(slow)} != set(not_yet_met.figures(lef_bench.PREFIX))
    # damage: the list with a row of a master that is under the aim
    listed = tmp_path / "not-yet-met.md"
    listed.write_text(not_yet_met.render(not_yet_met.rows() + [(f"{lef_bench.PREFIX}stscl_buf", "-", "-", "12")]))
    assert {r[0] for r in lef_bench.misses(results)} != set(not_yet_met.figures(lef_bench.PREFIX, str(listed)))


def test_pin_access_checks_see_a_pin_with_none_and_a_stale_report(tmp_path):
    text = bench_report()
    first = next(l for l in text.splitlines() if l.startswith("| stscl_buf |"))
    none = text.replace(first, first.replace(" A:1 ", " A:0 "))
    assert none != text and lef_bench.failures(lef_bench.parse(none)) == [("stscl_buf", "A")]
    other = write(tmp_path, "other.lef", committed("core") + "\n")
    assert lef_bench.recorded_sha(text) != lef_bench.lef_sha(other)


# --- the generator takes positions from the drawing ------------------------------------------------------

def test_the_bias_windows_follow_a_moved_track(monkeypatch):
    """Draw stscl_buf with its VBP strips two Metal3 tracks further from the VDD rail: the abstract's
    VBP windows sit on the moved strips (nothing in the generator holds a y)."""
    from stscl import gds
    from stscl.cells import buf, frame
    step = 2 * row.metal3_pitch()
    original = row.bias_tracks()
    moved = [(net, y - step if y < row.row_h() else y + step) if net == "VBP" else (net, y) for net, y in original]
    monkeypatch.setattr(row, "bias_tracks", lambda: moved)
    monkeypatch.setattr(frame, "bias_tracks", lambda: moved)
    layout = gds.new_layout()
    cell = layout.create_cell(buf.NAME)
    buf.draw()[0].write(cell)
    ab = lef.lef_abstract.read(cell)
    assert sorted(b.center().y for _, b in ab.pins["VBP"]) == sorted(y for n, y in moved if n == "VBP")
    assert sorted(b.center().y for _, b in ab.pins["VBN"]) == sorted(y for n, y in original if n == "VBN")
    assert all(b.width() == lef.lef_abstract.bias_window_w() for _, b in ab.pins["VBP"])