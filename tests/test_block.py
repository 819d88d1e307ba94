"""The routed block (issue 13): block/nimble_block.v uses every cell of ours beside kit cells; `make
block`'s flow runs (OpenROAD-flow-scripts, the kit's PDN recipe, then every check); what it finds
not met is exactly the "block " rows of the one list, and the committed report is what it gives.
Each check of our own (row pairs, PDN over our metal) is shown failing on a damaged copy. The block
is timed at every corner of the specification that has a kit Liberty (flow/block_timing.py): no
slack is negative there, and the routed block under a copy of its SDC with a 1 ns clock fails setup
at each such corner; a negative setup or hold slack at one corner alone is a problem of that corner."""
import os
import re
import shutil
import subprocess

import pytest

from flow import block, block_timing, not_yet_met, orfs_run
from stscl import cell_registry

NETLIST = os.path.join(cell_registry.ROOT, "block", "nimble_block.v")


def masters(text):
    return set(re.findall(r"^\s*(stscl_\w+|sg13g2_\w+)\s+\w+\s*\(", text, re.M))


def missing_cells(text):
    """Cells of ours the netlist does not use (stscl_tap: placed by block/taps.tcl)."""
    return {c.name for c in cell_registry.cells()} - masters(text) - {"stscl_tap"}


def test_netlist_uses_every_cell_of_ours_and_kit_cells():
    text = open(NETLIST).read()
    assert not missing_cells(text)
    assert {"sg13g2_buf_1", "sg13g2_dfrbp_1"} <= masters(text)


def test_netlist_check_sees_a_cell_dropped():
    text = open(NETLIST).read()
    assert missing_cells(re.sub(r"^\s*stscl_xor2_sfb2 .*$", "", text, flags=re.M)) == {"stscl_xor2_sfb2"}


@pytest.fixture(scope="module")
def run(routed_block):
    """The whole flow once a session, writing nothing outside build/ (about 4 min on 2 cores; conftest.py)."""
    return routed_block


def test_every_tap_and_our_cell_is_placed(run):
    logic, tap_fill = orfs_run.read_figures(run)["our cells (logic; taps and fill)"].split("; ")
    assert int(logic) == len(masters_of_ours(open(NETLIST).read()))
    assert int(tap_fill) > 3                       # the three fill cells and the taps


def masters_of_ours(text):
    return [m for m in re.findall(r"^\s*(stscl_\w+)\s+\w+\s*\(", text, re.M) if "fill" not in m]


def test_checks_that_must_hold_today(run):
    f = orfs_run.read_figures(run)
    assert f["check_placement"] == "OK"
    assert f["our cells off a row pair"] == "0"
    assert f["antenna violations"] == "0"
    assert f["power grid VDD / VSS"] == "OK / OK"


def test_what_is_not_met_is_the_block_rows_of_the_one_list(run):
    listed = sorted(r[0][len(block.PREFIX):] for r in not_yet_met.rows() if r[0].startswith(block.PREFIX))
    assert listed == orfs_run.read_not_met(run)


def test_committed_report_is_what_the_flow_gives(run):
    committed = open(block.REPORT).read()
    skip = lambda k: k in ("routed wirelength (um)", "pin access (s)") or k.startswith("worst slack setup / hold")
    now, then = orfs_run.read_figures(run), orfs_run.read_figures(committed)
    assert {k: v for k, v in now.items() if not skip(k)} == {k: v for k, v in then.items() if not skip(k)}
    assert sorted(now) == sorted(then)
    assert orfs_run.read_not_met(committed) == orfs_run.read_not_met(run)


def run_checks_tcl(tmp_path, odb):
    return orfs_run.run_checks_tcl(str(odb), str(tmp_path / "checks")).values


def test_row_pair_check_sees_a_cell_on_an_odd_row(run, tmp_path):
    """One of our cells moved up one kit row (VDD where its VSS rail should be)."""
    damaged = tmp_path / "odd_row.odb"
    script = tmp_path / "move.tcl"
    script.write_text(f"""read_db {os.path.join(block.RESULTS, '6_final.odb')}
set inst [[ord::get_db_block] findInst u_c0_buf]
set loc [$inst getLocation]
$inst setLocation [lindex $loc 0] [expr {{[lindex $loc 1] + 3780}}]
write_db {damaged}
""")
    subprocess.run(["openroad", "-no_init", "-exit", str(script)], check=True, capture_output=True, timeout=300)
    got = run_checks_tcl(tmp_path, damaged)
    assert got["rows_off_pair"][0] == "1" and "u_c0_buf(stscl_buf)" in got["rows_off_pair"][1]


def test_pdn_overlap_check_sees_a_stack_on_a_signal(run, tmp_path):
    """A PDN VDD box dropped on the Metal2 of one of our cells' signal nets."""
    from verify import pdn_overlap
    src = os.path.join(block.BUILD, "checks")
    dst = tmp_path / "checks"
    shutil.copytree(src, dst)
    inst, master, trans = next(p for p in pdn_overlap.read_placement(src) if p[1] == "stscl_buf")
    metal = pdn_overlap.metal_by_net(block.library_gds(), master)
    box = metal[("Metal2", "A")].transformed(trans).bbox()
    with open(dst / "pdn_shapes.txt", "a") as f:
        f.write(f"VDD Metal2 {box.left} {box.bottom} {box.right} {box.top}\n")
    before = set(pdn_overlap.check(block.library_gds(), src))
    after = set(pdn_overlap.check(block.library_gds(), str(dst)))
    new = after - before
    assert len(new) == 1 and f"{inst} (stscl_buf) Metal2 A" in new.pop()


def test_block_lvs_sees_two_pins_swapped(run, tmp_path):
    """The block's LVS input (its own pin labels only) with clk and din exchanged: a mismatch."""
    import klayout.db as db
    from verify.lvs import run_kit_lvs
    gds = block.lvs_layout(os.path.join(block.RESULTS, "6_final.gds"), str(tmp_path / "nimble_block.gds"))
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(block.TOP)
    assert all(not s.is_text() for c in layout.each_cell() if c.cell_index() != top.cell_index()
               for li in layout.layer_indexes() for s in c.shapes(li).each())
    swapped = 0
    for li in layout.layer_indexes():
        for shape in top.shapes(li).each():
            if shape.is_text() and shape.text.string in ("clk", "din"):
                t = shape.text
                t.string = {"clk": "din", "din": "clk"}[t.string]
                shape.text = t
                swapped += 1
    assert swapped == 2
    layout.write(gds)
    lvs = run_kit_lvs(gds, block.lvs_netlist(os.path.join(block.BUILD, "checks")), block.TOP,
                      str(tmp_path / "lvs"), mode="flat")
    assert not lvs.match


def _slack_figures(text):
    return {k[len("worst slack setup / hold (ns) at "):]: tuple(float(x) for x in v.split(" / "))
            for k, v in orfs_run.read_figures(text).items() if k.startswith("worst slack setup / hold (ns) at ")}


def test_no_slack_is_negative_at_any_timed_corner(run):
    """The block is timed at each corner of the specification with a kit Liberty at its supply and
    temperature (typical 1.20 V 25 C, fast 1.32 V -40 C today), and neither slack is negative there."""
    got = _slack_figures(run)
    assert set(got) == {c["name"] for c, kit in block_timing.pairs() if kit}
    assert all(s >= 0 and h >= 0 for s, h in got.values()), got
    untimed = orfs_run.read_figures(run)["corners not timed"]
    assert all(name in untimed for name, _ in block_timing.untimed())


def test_a_1ns_clock_fails_setup_at_every_timed_corner(run, tmp_path):
    """The routed block's results under a copy of its SDC with the clock at 1 ns (its cells take hundreds
    of ns): a negative setup slack, a problem of each timed corner."""
    d = orfs_run.Design(block.TOP, block.CONFIG, str(tmp_path / "b"))
    os.makedirs(d.results)
    for f in ("6_final.v", "6_final.spef"):
        shutil.copy(os.path.join(block.RESULTS, f), d.results)
    sdc = open(os.path.join(block.RESULTS, "6_final.sdc")).read()
    fast, n = re.subn(r"(?m)^create_clock (.*)-period [0-9.]+", r"create_clock \g<1>-period 1.0", sdc)
    assert n == 1
    open(os.path.join(d.results, "6_final.sdc"), "w").write(fast)
    sl = block_timing.slacks(d, run_dir=str(tmp_path / "timing"))
    assert sl and all(s < 0 for s, _ in sl.values()), sl
    assert [f for f, _ in block_timing.problems(sl)] == [f"timing {n}" for n in sl]


def test_one_corners_negative_slack_alone_is_its_problem():
    ok = (0.0, 319.0)
    for bad in ((-0.01, 319.0), (0.0, -0.01)):
        for order in ((("a", bad), ("b", ok)), (("b", ok), ("a", bad))):
            got = block_timing.problems(dict(order))
            assert [f for f, _ in got] == ["timing a"], (bad, order)
    assert block_timing.problems({"a": (0.0, 0.0)}) == []


def test_timing_without_a_result_or_a_slack_fails(tmp_path):
    d = orfs_run.Design(block.TOP, block.CONFIG, str(tmp_path / "none"))
    with pytest.raises(orfs_run.FlowError, match="did not finish"):
        block_timing.slacks(d)
    with pytest.raises(orfs_run.FlowError, match="0 setup slacks"):
        block_timing.read_slacks("slack_hold 3.0\n")
    lib = tmp_path / "x.lib"
    lib.write_text("library (x) {\n  nom_process : 1;\n}\n")
    with pytest.raises(orfs_run.FlowError, match="nom_voltage"):
        block_timing.nominal(str(lib))
