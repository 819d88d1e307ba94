"""Extraction: Magic netlists of a few cells match their CDL in netgen; damaged CDL does not;
tool and input errors are clear and leave no netlist; the load wells' junction C equals a hand
computation; the extracted netlist simulates in ngspice; klayout-pex cross-checks Magic."""
import os
import re

import klayout.db as db
import pytest

from flow import extraction
from flow.cell_signoff import between_taps
from stscl import cell_registry, gds
from stscl.layers import LAYERS
from verify import junction_cap, magic_extract, netgen_lvs, pex_crosscheck, subckt
from verify.ngspice_deck import run as ngspice, value
from verify.tools import ToolError

import planted

CELLS = {c.name: c for c in cell_registry.cells()}
CASES = os.path.join(cell_registry.ROOT, "tests", "cases", "lvs_cells")
SOME = ("stscl_buf", "stscl_mux2", "stscl_dlatch", "stscl_dff", "stscl_buf_sfb1")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = str(tmp_path_factory.mktemp("extract"))
    out = {n: extraction.run_cell(CELLS[n], root) for n in SOME}
    print()
    for r in out.values():
        print(r.line())
    return out


# (a) a few cells extract and match their CDL

@pytest.mark.parametrize("name", SOME)
def test_cell_extracts_and_matches(extracted, name):
    r = extracted[name]
    assert r.lvs.match, f"{name}: netgen {r.lvs.verdict} (see {r.lvs.log})"
    text = open(r.extraction.pex).read()
    assert len(re.findall(r"(?m)^X", text)) >= 6 and re.search(r"(?m)^C\d+ ", text)
    assert all(r.wire_fF[n] > 0 for n in r.outputs)
    assert not re.search(r"(?m)^C", open(r.extraction.lvs).read())   # the LVS netlist has no C


def test_sim_netlist_has_the_cdl_port_order(extracted):
    for r in extracted.values():
        sim = open(r.sim).read()
        assert subckt.ports(sim, r.name) == subckt.ports(CELLS[r.name].netlist(), r.name)


# (b) damaged CDL -> netgen mismatch

def _damaged(name, old, new):
    text = CELLS[name].netlist()
    assert re.search(old, text, re.M), f"{old!r} not in {name}'s CDL"
    return re.sub(old, new, text, count=1, flags=re.M)


DAMAGE = {
    "load bulk on VDD": ("stscl_buf", r"^(MP_N Z VBP VDD) Z ", r"\1 VDD "),
    "one gate swapped": ("stscl_buf", r"^(MA Z_N) A ", r"\1 A_N "),
    "wrong load L": ("stscl_buf", r"^(MP_N .* l=)\S+", r"\g<1>0.9u"),
    "latch hold device gate on its own drain": ("stscl_dlatch", r"^(M\S+ Q_N) Q ", r"\1 Q_N "),
}


@pytest.mark.parametrize("fault", list(DAMAGE))
def test_damaged_cdl_is_a_netgen_mismatch(extracted, tmp_path, fault):
    name, old, new = DAMAGE[fault]
    r = extracted[name]
    res = netgen_lvs.run_netgen(r.extraction.lvs, _damaged(name, old, new), name, str(tmp_path / "ng"))
    print(f"expected on a damaged copy ({fault}): {res.verdict}")
    assert not res.match and res.verdict


@pytest.mark.parametrize("name,case", [("stscl_buf", "stscl_buf_crossed.cdl"),
                                       ("stscl_mux2", "stscl_mux2_swapped_inputs.cdl"),
                                       ("stscl_dlatch", "stscl_dlatch_hold_uncrossed.cdl"),
                                       ("stscl_dff", "stscl_dff_same_clock.cdl")])
def test_damaged_cell_cases_fail_netgen_too(extracted, tmp_path, name, case):
    text = open(os.path.join(CASES, case)).read().format(**CELLS[name].values)
    res = netgen_lvs.run_netgen(extracted[name].extraction.lvs, text, name, str(tmp_path / "ng"))
    assert not res.match, f"{case}: netgen says {res.verdict}"


def test_netgen_verdict_reader():
    assert netgen_lvs.verdict("Final result: Circuits match uniquely.\n") == (True, "Circuits match uniquely.")
    assert not netgen_lvs.verdict("Netlists match uniquely with property errors.\n"
                                  "Final result: Circuits match uniquely.\n")[0]
    assert not netgen_lvs.verdict("Final result: Netlists do not match.\n")[0]
    with pytest.raises(ToolError):
        netgen_lvs.verdict("netgen crashed\n")


# (c) clear errors, no netlist left behind

def _no_netlist(out_dir, top):
    return not any(os.path.exists(p) or os.path.exists(p + ".part") for p in magic_extract.outputs(str(out_dir), top))


def _stale(out_dir, top):
    os.makedirs(out_dir, exist_ok=True)
    for p in magic_extract.outputs(str(out_dir), top):
        open(p, "w").write(f".subckt {top} A\nX0 a b c d sg13_lv_nmos\n.ends\n")


@pytest.fixture(scope="module")
def buf_gds(tmp_path_factory):
    return gds.write(between_taps(CELLS["stscl_buf"].canvas()), "stscl_buf",
                     str(tmp_path_factory.mktemp("gds") / "stscl_buf.gds"))


@pytest.mark.parametrize("tool", ["magic", "netgen"])
def test_missing_tool_is_a_clear_error(buf_gds, tmp_path, monkeypatch, tool):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    out = tmp_path / "out"
    _stale(out, "stscl_buf")
    with pytest.raises(ToolError, match=f"{tool} not found on PATH"):
        if tool == "magic":
            magic_extract.extract(buf_gds, "stscl_buf", str(out))
        else:
            netgen_lvs.run_netgen(buf_gds, "", "stscl_buf", str(tmp_path / "ng"))
    if tool == "magic":
        assert _no_netlist(out, "stscl_buf")


def test_missing_gds(tmp_path):
    _stale(tmp_path, "stscl_buf")
    with pytest.raises(magic_extract.ExtractionError, match="nothere.gds does not exist"):
        magic_extract.extract(str(tmp_path / "nothere.gds"), "stscl_buf", str(tmp_path))
    assert _no_netlist(tmp_path, "stscl_buf")


def test_unreadable_gds(tmp_path):
    bad = tmp_path / "junk.gds"
    bad.write_bytes(b"this is not a GDS stream\n" * 20)
    _stale(tmp_path, "stscl_buf")
    with pytest.raises(magic_extract.ExtractionError, match="junk.gds is unreadable"):
        magic_extract.extract(str(bad), "stscl_buf", str(tmp_path))
    assert _no_netlist(tmp_path, "stscl_buf")


def test_missing_top_cell(buf_gds, tmp_path):
    _stale(tmp_path, "stscl_nope")
    with pytest.raises(magic_extract.ExtractionError, match="has no cell 'stscl_nope'"):
        magic_extract.extract(buf_gds, "stscl_nope", str(tmp_path))
    assert _no_netlist(tmp_path, "stscl_nope")


def test_no_device_is_a_failed_extraction(tmp_path):
    path = gds.write(CELLS["stscl_tap"].canvas(), "stscl_tap", str(tmp_path / "stscl_tap.gds"))
    _stale(tmp_path, "stscl_tap")
    with pytest.raises(magic_extract.ExtractionError, match="no device"):
        magic_extract.extract(path, "stscl_tap", str(tmp_path))
    assert _no_netlist(tmp_path, "stscl_tap")


def test_magic_error_in_its_log_fails_the_run(buf_gds, tmp_path):
    """Magic exits 0 whatever happens: an error line in its log must fail the run. A copy of the
    repository whose Magic script prints one before it extracts (tests/planted/magic_script_error.patch,
    applied by tests/planted.py): extract() there raises ExtractionError naming the line, and leaves
    no netlist (stale ones put there first are gone too)."""
    out = tmp_path / "out"
    _stale(out, "stscl_buf")
    r = planted.call("magic_script_error.patch", "verify.magic_extract:extract", str(tmp_path / "repo"),
                     buf_gds, "stscl_buf", str(out))
    assert r.raised == "ExtractionError" and "Error: injected" in r.message, (r.raised, r.message, r.output[-3000:])
    assert _no_netlist(out, "stscl_buf")


# (d) junction C of the stscl_buf load wells, by hand

def test_buf_load_well_junction_cap_by_hand(extracted):
    r = extracted["stscl_buf"]
    layout = db.Layout()
    layout.read(os.path.join(os.path.dirname(r.extraction.pex), "stscl_buf.gds"))
    wells = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
    boxes = sorted((p.bbox().width() / 1e3, p.bbox().height() / 1e3) for p in wells.each() if p.is_box())
    # two load wells as drawn (reports/load-pair-wells.md) and the two tap cells' VDD wells,
    # which reach past the tap's side edges as the kit filler's (row.fill_well_reach())
    from stscl import row
    from stscl.cells import tap
    tap_well = (tap.width() + 2 * row.fill_well_reach()) / 1e3
    assert boxes == sorted([(tap_well, 4.06)] * 2 + [(2.34, 1.48)] * 2), boxes
    w, h = 2.34, 1.48
    # diodes.lib, subckt ddnwpsub at xd=0: doutcaparea_mod cj 70.13e-18 F/um2, cjsw 471.3008e-18 F/um;
    # doutcapcorner_mod cjsw 389.8354e-18 F/um x pj 14.4
    hand = 70.13e-18 * w * h + 471.3008e-18 * 2 * (w + h) + 389.8354e-18 * 14.4
    loads = [x for x in r.wells if x.kind == "load"]
    assert sorted(x.net for x in loads) == ["Z", "Z_N"]     # the tap wells hold no device: no C
    assert all(x.area_um2 == pytest.approx(w * h) and x.perim_um == pytest.approx(2 * (w + h)) for x in loads)
    for x in loads:
        assert x.c_f == pytest.approx(hand, rel=1e-9)
    sim = open(r.sim).read()
    for net in ("Z", "Z_N"):
        c = re.search(rf"(?m)^CJW\d+ {net} VSS (\S+)f$", sim)
        assert c and float(c.group(1)) * 1e-15 == pytest.approx(hand, rel=1e-5)


def test_junction_formula_equals_the_kit_diode_at_zero_bias(tmp_path):
    c = junction_cap.kit_model_c(2.34 * 1.48, 7.64, (0.0, 1.0), str(tmp_path))
    c0 = junction_cap.kit_params().c0(2.34 * 1.48, 7.64)
    print(f"ddnwpsub: {c[0.0] * 1e15:.3f} fF at 0 V, {c[1.0] * 1e15:.3f} fF at 1 V; formula {c0 * 1e15:.3f} fF")
    assert c[0.0] == pytest.approx(c0, rel=1e-4)
    assert c[1.0] < c0      # reverse bias lowers it: the 0 V value is the upper bound


def test_sfb_junction_caps_sit_on_the_internal_core_nodes(extracted):
    r = extracted["stscl_buf_sfb1"]
    loads = [w for w in r.wells if w.kind == "load"]
    assert len(loads) == 2 and not set(w.net for w in loads) & set(r.ports)


def _fake_ext(tmp_path, bulk, drain):
    ext = tmp_path / "x.ext"
    ext.write_text("scale 1000 1 0.5\n"
                   f'device msubckt sg13_lv_pmos 768 454 769 455 l=200 w=60 "{bulk}" "VBP" 400 0 '
                   f'"{drain}" 60 4080,256 "VDD" 60 4080,256\n'
                   'device msubckt sg13_lv_nmos 0 0 1 1 l=30 w=30 "VSS" "VBN" 60 0 "VSS" 30 0 "n" 30 0\n')
    layout = gds.new_layout()
    top = layout.create_cell("t")
    top.shapes(layout.layer(*LAYERS["NWell"])).insert(db.Box(2500, 1500, 5000, 3000))
    layout.write(str(tmp_path / "x.gds"))
    return str(tmp_path / "x.gds"), str(ext)


def test_well_classes(tmp_path):
    path, ext = _fake_ext(tmp_path, "OUT", "OUT")
    (w,) = junction_cap.wells(path, "t", ext)
    assert (w.kind, w.net) == ("load", "OUT") and w.c_f > 0
    path, ext = _fake_ext(tmp_path, "VDD", "OUT")
    (w,) = junction_cap.wells(path, "t", ext)
    assert w.kind == "vdd" and w.c_f == 0
    path, ext = _fake_ext(tmp_path, "OTHER", "OUT")
    with pytest.raises(ToolError, match="drain is not its bulk"):
        junction_cap.wells(path, "t", ext)


# (e) the extracted netlist simulates

def _op(sim, name, ports, a_high, run_dir):
    from stscl.sizing_data import data
    s, k = data(), "tt_27_vdd1.2"                  # the bias sizing found in-cell at tt, 27 C, VDD 1.2 V
    lo = f"{1.2 - s['V_SW']:.4f}"
    nodes = {"A": "1.2" if a_high else lo, "A_N": lo if a_high else "1.2", "VDD": "1.2",
             "VBP": f"{s['bias']['VBP'][k]:.4f}", "VBN": f"{s['bias']['VBN_vdd'][k]:.4f}", "VSS": "0"}
    deck = ["* extracted netlist .op", ".lib cornerMOSlv.lib mos_tt", f".include {sim}"]
    deck += [f"V{p} n_{p} 0 {nodes[p]}" for p in ports if p in nodes]
    deck += [f"X1 {' '.join('n_' + p for p in ports)} {name}", ".control", "op",
             "print v(n_Z) v(n_Z_N) i(VVDD)", ".endc", ".end", ""]
    out = ngspice("\n".join(deck), run_dir, "op")
    return value(out, "v(n_z)"), value(out, "v(n_z_n)"), -value(out, "i(vvdd)")


@pytest.mark.parametrize("name", ["stscl_buf", "stscl_buf_sfb1"])
def test_extracted_netlist_simulates(extracted, tmp_path, name):
    r = extracted[name]
    hi = _op(r.sim, name, r.ports, True, str(tmp_path / "hi"))
    lo = _op(r.sim, name, r.ports, False, str(tmp_path / "lo"))
    print(f"{name}: A high: Z {hi[0]:.3f} Z_N {hi[1]:.3f} V, I(VDD) {hi[2] * 1e9:.1f} nA; "
          f"A low: Z {lo[0]:.3f} Z_N {lo[1]:.3f} V")
    assert hi[0] - hi[1] > 0.15 and lo[1] - lo[0] > 0.15      # Z follows A by more than 4nU_T
    assert 5e-9 < hi[2] < 100e-9                               # tens of nA, not a short or an open


def test_a_broken_extracted_netlist_fails_in_ngspice(extracted, tmp_path):
    r = extracted["stscl_buf"]
    bad = tmp_path / "bad.spice"
    bad.write_text(open(r.sim).read().replace("sg13_lv_pmos", "sg13_lv_pmos_nope"))
    with pytest.raises(ToolError):
        _op(str(bad), "stscl_buf", r.ports, True, str(tmp_path / "run"))


def test_extracted_netlist_interface():
    path = extraction.extracted_netlist("stscl_buf")
    assert os.path.isabs(path) and path.endswith("build/extract/stscl_buf/stscl_buf_sim.spice")
    text = open(path).read()
    assert subckt.ports(text, "stscl_buf") == ["A", "A_N", "Z", "Z_N", "VBN", "VBP", "VDD", "VSS"]
    assert re.search(r"(?m)^CJW\d+ Z VSS ", text)
    with pytest.raises(ToolError, match="no cell"):
        extraction.extracted_netlist("stscl_nope")


def test_sfb_variants_by_name():
    """<cell>_sfb<drive>_u<units> names an SFB cell drawn with that many follower tail units (the ring
    proof's gamma_I variants); the sized count has no such name, nor has a family without SFB cells."""
    cell = extraction.cell_by_name("stscl_mux2_sfb1_u10")
    assert cell.name == "stscl_mux2_sfb1_u10" and cell.values["units"] == 10
    assert "{tail:MFT Z_N {units}}" in open(os.path.join(cell_registry.ROOT, "cdl", "cells", cell.cdl)).read()
    assert len(re.findall(r"(?m)^MFT\d+_\d+ ", cell.netlist())) == 10 * cell.values["tail"].series
    for bad in ("stscl_mux2_sfb1_u2", "stscl_bias_sfb1_u3", "stscl_mux2_sfb1_u"):
        with pytest.raises(ToolError, match="no cell"):
            extraction.cell_by_name(bad)


# klayout-pex cross-check

def test_kpex_crosscheck_on_buf(extracted):
    r = extracted["stscl_buf"]
    rows = extraction.crosscheck(r)
    for x in rows:
        assert x.magic_fF > 0 and x.kpex_fF > 0


def test_kpex_missing_is_a_clear_error(monkeypatch, tmp_path):
    monkeypatch.setattr(pex_crosscheck, "VENV", str(tmp_path / "none"))
    monkeypatch.setattr(pex_crosscheck, "PY312", str(tmp_path / "python3.12"))
    with pytest.raises(ToolError, match="klayout-pex needs Python 3.12"):
        pex_crosscheck.ensure_kpex()


# reports/extraction.md kept current (issue 29): its table read back from today's extraction under
# build/extract/ (flow.extraction.read_back: no Magic or netgen run again); the times and the
# klayout-pex section are not compared (kpex runs in test_kpex_crosscheck_on_buf on stscl_buf only).

def report_rows(text):
    """{cell: row without its time column} of the report's first table, and its 'N of M match' line."""
    table = text.split("| cell | C per output", 1)[1].split("\n\n", 1)[0]
    rows = {l.split(" | ")[0][2:]: l.rsplit(" | ", 1)[0] + " |" for l in table.splitlines() if l.startswith("| stscl")}
    m = re.search(r"(?m)^(\d+) of (\d+) match;", text)
    return rows, (m and (int(m[1]), int(m[2])))


def stale_rows(text, results):
    """The cells whose committed row differs from today's read-back, or that only one side has."""
    rows, counts = report_rows(text)
    now = {r.name: r.figures() for r in results}
    bad = sorted(n for n in set(rows) | set(now) if rows.get(n) != now.get(n))
    if counts != (sum(r.lvs.match for r in results), len(results)):
        bad.append(f"match count {counts}")
    return bad


@pytest.fixture(scope="module")
def read_back():
    out = []
    for c in cell_registry.cells():
        if c.lvs:
            extraction.extracted_netlist(c.name)      # (re)built when missing or stale
            out.append(extraction.read_back(c))
    return out


def test_the_report_holds_todays_extraction(read_back):
    with open(extraction.REPORT) as f:
        assert stale_rows(f.read(), read_back) == [], "run make extract"


def test_a_stale_report_is_told(read_back):
    """One figure of one row changed, a row dropped, the match count changed: each is told."""
    with open(extraction.REPORT) as f:
        text = f.read()
    row = next(l for l in text.splitlines() if l.startswith("| stscl_mux2 |"))
    assert stale_rows(text.replace(row, row.replace("+9.46=", "+9.47=", 1), 1), read_back) == ["stscl_mux2"]
    assert stale_rows(text.replace(row + "\n", "", 1), read_back) == ["stscl_mux2"]
    n = len(read_back)
    assert stale_rows(text.replace(f"{n} of {n} match;", f"{n - 1} of {n} match;"), read_back) == [
        f"match count ({n - 1}, {n})"]


def test_a_missing_extraction_file_is_an_error(tmp_path):
    with pytest.raises(ToolError, match="is missing"):
        extraction.read_back(CELLS["stscl_buf"], str(tmp_path))
