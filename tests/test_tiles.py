"""The tiler (issue 13, make tiles): its placement is what it means (every ring stage and divider DFF placed
once, FIRM, on an even row pair, where the plan puts it, no two of our cells overlapping), the flow passes
its checks, what it finds not met is exactly the "tiles " rows of the one list, and the committed report is
what it gives. Each check of our own is shown failing on a damaged copy: a macro moved to an odd row, two
ring nets exchanged in the LVS netlist, a cell overlapping its neighbour, an instance the plan leaves out."""
import os
import re
import subprocess

import pytest

from flow import not_yet_met, orfs_run, tiles
from stscl import row

RING = [f"u_ring_{k}" for k in range(1, 9)]
DIVIDER = [f"u_div_{k}" for k in range(1, 5)]


def test_netlist_holds_the_ring_and_the_divider():
    masters = tiles.instances(open(tiles.NETLIST).read())
    assert {i: masters.get(i) for i in RING} == {i: "stscl_mux2" for i in RING}
    assert {i: masters.get(i) for i in DIVIDER} == {i: "stscl_dff" for i in DIVIDER}
    assert masters.get("u_bias") == "stscl_bias"


def test_plan_places_every_instance_once_on_a_row_pair_with_taps():
    t = tiles.plan_tiles()
    by = {x.inst: x for x in t}
    assert set(RING + DIVIDER) <= set(by)
    widths = tiles.widths_sites(open(tiles.LEF).read())
    limit = tiles.run_limit_sites(row.site_w())
    for pair in {x.pair for x in t}:
        line = sorted((x for x in t if x.pair == pair), key=lambda x: x.col)
        assert line[0].master == tiles.TAP and line[-1].master == tiles.TAP
        run = 0
        for a, b in zip(line, line[1:]):
            assert a.col + widths[a.master] == b.col          # abutted
            run = 0 if a.master == tiles.TAP else run + widths[a.master]
            assert run <= limit


def test_bank_check_counts_the_nodes_a_bank_is_on():
    """Today no node of the ring has its bank (a tiles row); a bank cell on n3 takes n3 off the list."""
    text = open(tiles.NETLIST).read()
    assert tiles.unbanked(text) == tiles.RING_NODES
    banked = text.replace("endmodule", f"  {tiles.BANK}_x u_bank_3 (.N(n3), .N_N(n3_n));\nendmodule")
    assert tiles.unbanked(banked) == [n for n in tiles.RING_NODES if n not in ("n3", "n3_n")]


def test_plan_check_sees_an_instance_left_out():
    masters = tiles.instances(open(tiles.NETLIST).read())
    plan = tuple(tuple(i for i in r if i != "u_ring_6") for r in tiles.PLAN)
    with pytest.raises(tiles.TilerError, match="u_ring_6"):
        tiles.tile(plan, masters, tiles.widths_sites(open(tiles.LEF).read()), tiles.run_limit_sites(row.site_w()))


@pytest.fixture(scope="module")
def run():
    """The whole flow once, writing nothing outside build/ (about 3.5 min on 2 cores)."""
    assert tiles.main(["--no-write"]) == 0
    return open(os.path.join(tiles.BUILD, "tiles.md")).read()


def test_placement_is_the_tilers(run):
    f = orfs_run.read_figures(run)
    assert f["our cells off a row pair"] == "0"
    assert f["our cells not FIRM"] == "0"
    assert f["placement differing from the tiler's"] == "0"
    assert f["pairs of our cells overlapping"] == "0"
    placed = tiles.read_placement(tiles.DESIGN.checks_dir)
    assert set(RING + DIVIDER) <= set(placed)


def test_what_is_not_met_is_the_tiles_rows_of_the_one_list(run):
    listed = sorted(r[0][len(tiles.PREFIX):] for r in not_yet_met.rows() if r[0].startswith(tiles.PREFIX))
    assert listed == orfs_run.read_not_met(run)


def test_committed_report_is_what_the_flow_gives(run):
    committed = open(tiles.REPORT).read()
    skip = ("routed wirelength (um)", "pin access (s)")
    now, then = orfs_run.read_figures(run), orfs_run.read_figures(committed)
    assert {k: v for k, v in now.items() if k not in skip} == {k: v for k, v in then.items() if k not in skip}
    assert orfs_run.read_not_met(committed) == orfs_run.read_not_met(run)


def frame(checks):
    x0, y0, dbu = (int(v) for v in checks.get("rows_origin_dbu"))
    return (x0, y0), row.site_w() * dbu // 1000, row.row_h() * dbu // 1000


def test_a_macro_moved_to_an_odd_row_is_caught(run, tmp_path):
    """u_ring_3 moved up one kit row: the row-pair check (block/checks.tcl) and the tiler's placement
    check both see it; u_ring_5 left PLACED, not FIRM: the FIRM check sees it."""
    damaged = tmp_path / "odd_row.odb"
    script = tmp_path / "move.tcl"
    script.write_text(f"""read_db {tiles.DESIGN.final_odb}
set inst [[ord::get_db_block] findInst u_ring_3]
set loc [$inst getLocation]
$inst setPlacementStatus PLACED
$inst setLocation [lindex $loc 0] [expr {{[lindex $loc 1] + {row.row_h()}}}]
$inst setPlacementStatus FIRM
[[ord::get_db_block] findInst u_ring_5] setPlacementStatus PLACED
write_db {damaged}
""")
    subprocess.run(["openroad", "-no_init", "-exit", str(script)], check=True, capture_output=True, timeout=300)
    out = str(tmp_path / "checks")
    checks = orfs_run.run_checks_tcl(str(damaged), out)
    assert checks.get("rows_off_pair")[0] == "1" and "u_ring_3(stscl_mux2)" in checks.get("rows_off_pair")[1]
    assert checks.get("ours_not_firm") == ["1", "u_ring_5(PLACED)"]
    origin, site, rh = frame(checks)
    moved = tiles.placement_problems(tiles.plan_tiles(), tiles.read_placement(out), origin, site, rh)
    assert len(moved) == 1 and moved[0].startswith("u_ring_3 at")
    good = orfs_run.read_checks(tiles.DESIGN.checks_dir)
    assert tiles.placement_problems(tiles.plan_tiles(), tiles.read_placement(tiles.DESIGN.checks_dir),
                                    *frame(good)) == []


def test_a_cell_overlapping_its_neighbour_is_caught(run):
    """u_ring_2 moved one site left, into u_ring_1."""
    placed = tiles.read_placement(tiles.DESIGN.checks_dir)
    widths = tiles.widths_sites(open(tiles.LEF).read())
    _, site, rh = frame(orfs_run.read_checks(tiles.DESIGN.checks_dir))
    height = 2 * rh
    assert tiles.overlaps(placed, widths, site, height) == []
    master, x, y, orient = placed["u_ring_2"]
    placed["u_ring_2"] = (master, x - site, y, orient)
    assert tiles.overlaps(placed, widths, site, height) == [("u_ring_1", "u_ring_2")]


def test_lvs_sees_two_ring_nets_exchanged(run, tmp_path):
    """The routed netlist with n3 and n6 exchanged on one stage (u_ring_4 reads stage 6's output): the
    kit LVS of the merged GDS against it is a mismatch."""
    from verify.lvs import run_kit_lvs
    text = orfs_run.lvs_netlist(tiles.DESIGN.checks_dir, tiles.TOP)
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if re.match(r"^Xu_ring_4\b", l))
    swapped = " ".join({"n3": "n6", "n6": "n3", "n3_n": "n6_n", "n6_n": "n3_n"}.get(w, w) for w in lines[k].split())
    assert swapped != lines[k]
    lines[k] = swapped
    gds = os.path.join(tiles.BUILD, "lvs_input", f"{tiles.TOP}.gds")
    lvs = run_kit_lvs(gds, "\n".join(lines) + "\n", tiles.TOP, str(tmp_path / "lvs"), mode="flat")
    assert not lvs.match


def test_tiled_extraction_matches_and_feeds_only_the_ring_from_vring(run, tmp_path):
    """flow/tiles_extraction.py on the flow's merged GDS: netgen matches it to the routed netlist, its ports are
    the block's and the ring's nodes, VRING feeds each ring node's load and nothing else; the flow's label check
    (flow/tiles_labels.py) matched. Damaged: the labels n3 and n6 exchanged in the extraction GDS (the label
    check, the ring's nodes as pins: a mismatch); the ring's boxes one row pair up when the supply is split (the
    divider's loads on VRING: the supply check fails)."""
    import klayout.db as db
    from flow import tiles_extraction as te, tiles_labels
    from verify import subckt
    sim = te.build()
    text = open(sim).read()
    assert subckt.ports(text, te.TOP) == te.PORTS
    assert te.ring_supply_problems(text) == []
    # damage: two ring labels exchanged
    layout = db.Layout()
    layout.read(os.path.join(te.OUT, f"{te.TOP}.gds"))
    top = layout.cell(te.TOP)
    swapped = 0
    for li in layout.layer_indexes():
        for shape in top.shapes(li).each():
            if shape.is_text() and shape.text.string in ("n3", "n6"):
                t = shape.text
                t.string = {"n3": "n6", "n6": "n3"}[t.string]
                shape.text = t
                swapped += 1
    assert swapped >= 2
    damaged = str(tmp_path / f"{te.TOP}.gds")
    layout.write(damaged)
    assert orfs_run.read_figures(run)["extraction labels (netgen, ring nodes as pins)"] == "match"
    assert not tiles_labels.ring_pin_lvs(damaged, str(tmp_path / "lvs")).match
    # damage: the ring's boxes moved one row pair up
    pex, ext = os.path.join(te.OUT, f"{te.TOP}.spice"), os.path.join(te.OUT, "magic", f"{te.TOP}.ext")
    boxes = [b.moved(0, 2 * row.row_h()) for b in te.ring_boxes()]
    split, _ = te.split_ring_supply(open(pex).read(), ext, boxes)
    assert te.ring_supply_problems(split)
