"""docs/datasheets (make datasheets, issue 12): the committed pages equal the pages regenerated from the
committed sources (flow/datasheet.py: the typ Liberty files, reports/toggle-rate.md, reports/pvt.md,
reports/tail-current.md, reports/replica-bias.md, reports/cell-area.md, sizing/sizing.json, views/verilog);
the pages follow their sources (a damaged source regenerates other pages); reports/toggle-rate.md
records the sha256 of today's inputs (flow.toggle_rate: the extracted netlists, sizing.json, the
Liberty file naming the toggled inputs, the bench), so that the toggle rates need not be re-simulated
here; and one toggle rate (stscl_buf at 0.7 V), re-simulated on the same bench at the reported rate,
has its swing at SHARE of its DC swing within the specification's toggle_resim_tol. Each check also
runs on a damaged copy and must fail there.
"""
import os
import re
import shutil

import pytest

from flow import datasheet as ds, toggle_bench as tb, toggle_rate as tr

CELL, VDD = "stscl_buf", 0.7
# the swing ratio at the reported rate: SHARE +- the specification's toggle_resim_tol (tr.RESIM_TOL, 0.02).
# Near its 90 % point stscl_buf's swing ratio at 0.7 V falls by about 0.36 per e-fold of f (the search's
# runs: 0.929 at 538 kHz, 0.867 at 640 kHz), so 0.02 is about 5.5 % of the rate; the report rounds the
# rate to 3 figures (0.1 %) and its bisection brackets it to 2 %.


@pytest.fixture(scope="module")
def data():
    return ds.load()


@pytest.fixture(scope="module")
def regenerated(data):
    return ds.pages(data)


# ---------------------------------------------------------------- committed = regenerated
def test_committed_pages_equal_the_regenerated_ones(regenerated):
    assert ds.stale(regenerated) == [], "run make datasheets"


def test_a_damaged_page_is_told(tmp_path, regenerated):
    copy = tmp_path / "datasheets"
    shutil.copytree(ds.DOCS, copy)
    page = copy / f"{CELL}.md"
    text = page.read_text()
    rate = tr.fmt_f(tr.entries(tr.read())[(CELL, VDD)]["f_toggle"])
    damaged = text.replace(f"| {rate} kHz (", f"| {float(rate) * 2:g} kHz (", 1)
    assert damaged != text
    page.write_text(damaged)
    (copy / "stscl_xor2.md").unlink()
    (copy / "stscl_extra.md").write_text("# stscl_extra\n")
    bad = ds.stale(regenerated, str(copy))
    assert any(m.startswith(f"{CELL}.md: line") for m in bad)
    assert any(m.startswith("stscl_xor2.md: missing") for m in bad)
    assert any(m.startswith("stscl_extra.md: not generated") for m in bad)


def test_the_pages_follow_their_sources(tmp_path, regenerated):
    """A damaged copy of a source (a toggle rate, a Liberty area, a swing of the PVT grid, a range of the
    specification) regenerates pages that differ from the committed ones where that figure is printed."""
    report = tr.read()
    row = next(l for l in report.splitlines() if l.startswith(f"| {CELL} |"))
    cells = row.split("|")
    cells[5] = f" {float(cells[5]) * 2:g} "                   # the 0.7 V toggle rate
    (tmp_path / "toggle.md").write_text(report.replace(row, "|".join(cells), 1))
    lib = open(ds.src(ds.SOURCES, "lib_1p2")).read()
    i = lib.index("cell (stscl_mux2)")
    m = re.compile(r"capacitance : ([0-9.]+);").search(lib, i)       # its first pin's C at 1.2 V
    (tmp_path / "typ12.lib").write_text(lib[:m.start(1)] + f"{float(m.group(1)) * 3:.5g}" + lib[m.end(1):])
    pvt = open(ds.src(ds.SOURCES, "pvt")).read()
    m = re.search(r"^\| stscl_and2 \| \+(\d+) \|", pvt, re.M)
    (tmp_path / "pvt.md").write_text(pvt[:m.start(1)] + str(int(m.group(1)) - 20) + pvt[m.end(1):])
    sp = open(ds.src(ds.SOURCES, "spec")).read()
    claim = 'cells = ["stscl_dff"]\nvdd = [1.2]'
    assert claim in sp
    (tmp_path / "spec.toml").write_text(sp.replace(claim, 'cells = ["stscl_dff"]\nvdd = [0.7, 1.2]'))   # a range widened
    for key, name, cell in (("toggle", "toggle.md", CELL), ("lib_1p2", "typ12.lib", "stscl_mux2"),
                            ("pvt", "pvt.md", "stscl_and2"), ("spec", "spec.toml", "stscl_dff")):
        page = ds.cell_page(ds.load({key: str(tmp_path / name)}), cell)
        assert page != regenerated[f"{cell}.md"], key
        assert page.splitlines()[:3] == regenerated[f"{cell}.md"].splitlines()[:3]   # the same header: a figure moved


# ---------------------------------------------------------------- the toggle rates' inputs
@pytest.fixture(scope="module")
def today():
    return tr.inputs_hash()


def test_the_toggle_rate_report_records_todays_inputs(today):
    assert tr.digest(tr.read()) == today, (
        "reports/toggle-rate.md was measured on other inputs (extracted netlists, sizing.json, the typ 0.70 V "
        "Liberty file, flow/toggle_bench.py): run make toggle-rate")


def test_a_stale_toggle_rate_report_is_told(tmp_path, today):
    files = tr.input_files()
    net = next(f for f in files if f.endswith(f"{CELL}_sim.spice"))
    damaged = tmp_path / os.path.basename(net)
    text = open(net).read()
    c = re.search(r"^(C\S+ \S+ \S+ )([0-9.]+)f$", text, re.M)
    damaged.write_text(text.replace(c.group(0), f"{c.group(1)}{float(c.group(2)) * 1.5:g}f", 1))
    assert tr.inputs_hash([str(damaged) if f == net else f for f in files]) != today   # a changed netlist
    other = tr.read().replace(today, "0" * 64)
    assert tr.digest(other) != today                                                  # a report of other inputs


# ---------------------------------------------------------------- one toggle rate, re-simulated
def ratio_at(bench, f, dc):
    return bench.run(f)["swing"] / dc


def rate_misses(bench, dc, f):
    """The swing ratio at the reported rate f against SHARE +- RESIM_TOL (flow.toggle_rate.resim_misses):
    [message] (empty: within)."""
    return tr.resim_misses(bench.cell, bench.vdd, f, ratio_at(bench, f, dc))


@pytest.fixture(scope="module")
def bench():
    stim = tb.stimulus(CELL)
    with tb.Bench(CELL, VDD, stim, run_dir=os.path.join(tb.RUNS, "test")) as b:
        b.dc = b.run(tb.F_DC)["swing"]
        yield b


def test_one_toggle_rate_resimulated_lands_on_its_share(bench):
    e = tr.entries(tr.read())[(CELL, VDD)]
    assert e["limit"] == "swing"        # a rate set by the swing (interpolated to its 90 % point)
    assert rate_misses(bench, bench.dc, e["f_toggle"]) == []


def test_the_resimulation_check_fails_on_a_wrong_rate(bench):
    e = tr.entries(tr.read())[(CELL, VDD)]
    assert rate_misses(bench, bench.dc, e["f_toggle"] * 1.25)         # a rate 25 % too high
