"""Level 3: cells. Each clean alone between tap cells (kit DRC full run, our NW.b1, kit LVS
against its hand-written CDL), all signed off in one batch (flow/batch_signoff.py) with damaged
copies beside them whose findings land on them alone and equal each copy's verdict alone; the
abutment arrays clean (checked in parts); no cell equal to a kit cell; area within 15 % of the
well floor; and the faults each check must catch."""
import os
import pkgutil

import klayout.db as db
import pytest

from flow import runner, abutment, area_report, cell_signoff, faults, kit_xor
from stscl import cell_registry, cells, gds, row
from stscl.rules import R
from verify.lvs import run_kit_lvs
from verify.nwb1 import run_nwb1

import planted

pytestmark = pytest.mark.signoff
CELLS = {c.name: c for c in cell_registry.cells()}
CASES = os.path.join(cell_registry.ROOT, "tests", "cases", "lvs_cells")


def _wells_closer(canvas):
    """The closest two NWells (the loads' wells, nets Z and Z_N) one grid step under NW.b1, which the
    kit deck does not see on a bulk-drain load and our check does."""
    from flow.damage_draw import nearest, sorted_polys
    wells = canvas.regions["NWell"].merged()
    gap, dx, dy, p = min((n[0], n[1], n[2], p) for p in sorted_polys(wells)
                         if (n := nearest(p, wells - db.Region(p), row.cell_h())))
    step = gap - (R.NW_b1 - R.grid)
    canvas.regions["NWell"] = wells - db.Region(p) + db.Region(p.moved(dx * step, dy * step))
    return f"an NWell moved {step} nm toward its neighbour: {R.NW_b1 - R.grid} nm apart"


def _damaged():
    """Damaged copies signed off in the cells' own batch (flow/batch_signoff.py), each breaking one
    check: what the batch finds on each must be what that copy alone gives, and nothing of it may
    land on another copy (every cell of the batch stays clean: test_cell_clean_alone)."""
    from flow import damage_batch, damage_draw
    out = {}
    for key, cell, damage, fails in (
            ("XDRC", "stscl_buf", damage_draw.spacing_one_below, "drc"),                       # M1.b
            ("XNWB", "stscl_mux2", _wells_closer, "nwb1"),                                      # NW.b1
            ("XLVS", "stscl_mux2", faults.swap_mux2_pairs, "lvs"),                              # labels
            ("XCUT", "stscl_buf", faults.remove_tail_contact, "lvs")):                          # a node's contact
        canvas = CELLS[cell].canvas()
        what = damage(canvas)
        out[key] = (damage_batch.Copy(key, cell, "damaged", what, canvas), fails)
    return out


DAMAGED = {}


def _variants():
    """The SFB cells at the other gamma_I the ring proof draws (stscl_mux2_sfb1_u10 and _u3: the PCell's
    units value), not registry cells: signed off in the cells' batch too."""
    from flow import extraction, proof_ring
    names = [proof_ring.cell_name(u) for u in proof_ring.UNITS]
    return {n: extraction.cell_by_name(n) for n in names if n not in CELLS}


VARIANTS = _variants()


@pytest.fixture(scope="session")
def results():
    """Every cell signed off in one batch (flow/batch_signoff.py), with the damaged copies of
    _damaged() placed in the same batch."""
    DAMAGED.update(_damaged())
    from flow import damage_batch
    variants = [damage_batch.Copy(f"V{k:02d}", n, "good", "", c.canvas(), cdl=c.netlist())
                for k, (n, c) in enumerate(VARIANTS.items())]
    found = cell_signoff.batched(CELLS.values(), os.path.join(cell_signoff.BUILD, "test_batch"),
                                 extra=[c for c, _ in DAMAGED.values()] + variants)
    found.update({v.cell: found.pop(v.key) for v in variants})
    print()
    for key, r in found.items():
        print(r.line() if key in CELLS or key in VARIANTS else f"damaged copy {key} ({DAMAGED[key][0].what}): {r.line()}")
    return found


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_clean_alone(results, name):
    r = results[name]
    assert r.drc.total == 0, f"{name}: kit DRC {r.drc.summary()}"
    assert r.nwb1 == 0, f"{name}: {r.nwb1} gate-aware NW.b1 errors"
    assert r.lvs is None or r.lvs.match, f"{name}: LVS {r.lvs.verdict} (see {r.lvs.log})"


def test_the_ring_proofs_variants_are_signed_off():
    assert sorted(VARIANTS) == ["stscl_mux2_sfb1_u10", "stscl_mux2_sfb1_u3"]


@pytest.mark.parametrize("name", list(VARIANTS))
def test_sfb_variant_clean(results, name):
    """The gamma_I variants of the ring proof: kit DRC (full), NW.b1 and kit LVS against the CDL their
    PCell values give, in the cells' batch."""
    r = results[name]
    assert r.drc.total == 0, f"{name}: kit DRC {r.drc.summary()}"
    assert r.nwb1 == 0, f"{name}: {r.nwb1} gate-aware NW.b1 errors"
    assert r.lvs is not None and r.lvs.match, f"{name}: LVS {r.lvs.verdict if r.lvs else 'not run'}"


@pytest.fixture(scope="session")
def damaged_alone(results, tmp_path_factory):
    """{key: Signoff} of each damaged copy alone between taps, the per-cell path, in parallel."""
    from flow import batch_signoff
    out = str(tmp_path_factory.mktemp("alone"))
    return dict(zip(DAMAGED, runner.parallel(lambda c: batch_signoff.check_alone(c, out),
                                             [c for c, _ in DAMAGED.values()])))


@pytest.mark.parametrize("key", ["XDRC", "XNWB", "XLVS", "XCUT"])
def test_batched_verdict_is_the_verdict_alone(results, damaged_alone, key):
    """A damaged copy in the cells' batch: the batch finds what it breaks (a Metal1 gap under M1.b,
    two load wells under NW.b1, MUX2's select and data labels swapped, the tail's only contact removed),
    on that copy only (every cell in the batch stays clean, the good stscl_buf and stscl_mux2 among
    them; the batch's LVS findings lie on the two LVS damages alone), and the same as the three
    checks on the copy alone (cell_signoff.signoff's path)."""
    copy, fails = DAMAGED[key]
    got, alone = results[key], damaged_alone[key]
    assert {"drc": got.drc.total > 0, "nwb1": got.nwb1 > 0, "lvs": not got.lvs.match}[fails], got.line()
    assert ("in the batch" in got.lvs.verdict) == (fails == "lvs"), got.lvs.verdict   # LVS findings on it alone
    assert all(results[n].clean for n in CELLS), [results[n].line() for n in CELLS if not results[n].clean]
    assert (got.drc.counts, got.nwb1, got.lvs.match) == (alone.drc.counts, alone.nwb1, alone.lvs.match), \
        (got.line(), alone.line())


def test_signoff_report_is_current(results):
    """reports/cell-signoff.md states what this run measured, cell for cell."""
    with open(cell_signoff.REPORT) as f:
        assert f.read() == cell_signoff.report([results[n] for n in CELLS])


def test_logic_cells_have_a_netlist():
    assert all(c.lvs for c in CELLS.values() if c.logic)


def test_every_cell_module_is_registered():
    shared = {"frame", "core", "sfb", "twolevel"}  # parts, not cells
    modules = {m.name for m in pkgutil.iter_modules(cells.__path__)} - shared
    assert modules == set(cell_registry.MODULES)


@pytest.fixture(scope="session")
def arrays(tmp_path_factory):
    return abutment.build(str(tmp_path_factory.mktemp("abut")))


def test_abutment_arrays_clean(arrays):
    bad = {}
    for name, (drc, nwb1) in abutment.check(arrays).items():
        print(f"abutment array {name}: kit DRC {drc.total} ({drc.summary()}), NW.b1 {nwb1}")
        if drc.total or nwb1:
            bad[name] = (drc.summary(), nwb1)
    assert not bad


def test_abutment_enumerates_the_whole_kit():
    """Every macro of the kit's LEF is a cell of its GDS and is in the enumeration; every
    filler-like cell (LEF CLASS CORE SPACER / ANTENNACELL, the tie cells) is a gap type."""
    lef = abutment.kit_lef_cells()
    assert set(abutment.kit_cells()) == set(lef) and len(lef) >= 80
    fillers = {n for n, cls in lef.items() if "SPACER" in cls or "ANTENNA" in cls} | \
        {n for n in lef if n.startswith("sg13g2_tie")}
    assert fillers == set(abutment.kit_fillers())
    in_gaps = {n for g in abutment.gap_types() for kind, n, _ in g if kind == "kit"}
    assert in_gaps == fillers
    kit_edges_needed = {e for (_, e, _) in abutment.kit_needs()}
    assert kit_edges_needed == {abutment.kit_key(n, s) for n in lef for s in "LR"}


def test_abutment_enumerates_every_cell_of_ours():
    """Every cell of ours, in all four orientations, has its edge profiles among the needs;
    every fill and tap cell is a gap type."""
    assert set(abutment.ours()) == set(CELLS)
    four = {"R0", "MY", "MX", "R180"}      # the legal placements on an even row pair
    placed = {(n, o) for v in abutment.profiles().values() for n, o in v}
    assert placed == {(n, o) for n in CELLS for o in four}
    fillers = {n for n, c in CELLS.items() if n.startswith("stscl_fill") or n == abutment.TAP}
    assert {n for g in abutment.gap_types() for kind, n, _ in g if kind == "ours"} == fillers
    keys = set(abutment.profiles())
    assert {p for pq in abutment.ours_needs() for p in pq} == keys
    assert {p for p, _, _ in abutment.gaps_needs()} == keys
    assert {p for p, _, _ in abutment.kit_needs()} == set(abutment.profiles(abutment.kit_profile_layers()))


def test_abutment_arrays_cover_every_need(arrays):
    for name, (path, bands) in arrays.items():
        _, needs, covered = abutment.BUILDERS[name]
        assert needs() <= covered(bands), name


def _lost_in_parts(bands, parts):
    """What the parts of an array (abutment.parts) lose of it: rows, and pairs of stacked rows
    that no part holds together."""
    rows = lambda b: {id(r) for r in b.rows}
    stacked = lambda b: {(id(r), id(q)) for r, q in zip(b.rows, b.rows[1:])}
    held_rows = set().union(*map(rows, parts))
    held_pairs = set().union(*map(stacked, parts))
    return (rows(bands) - held_rows) | (stacked(bands) - held_pairs)


def test_abutment_parts_keep_every_need_and_every_stacked_pair(arrays):
    """The arrays are checked in parts (abutment.parts, each a run of the kit DRC and NW.b1):
    every need is covered within one part, every two stacked double rows lie in one part; a cut
    with no shared row loses stacked pairs (what this test would see)."""
    for name, (path, bands) in arrays.items():
        _, needs, covered = abutment.BUILDERS[name]
        parts = abutment.parts(bands)
        assert needs() <= set().union(*map(covered, parts)), name
        assert not _lost_in_parts(bands, parts), name
        assert len(parts) > 1 or len(bands.rows) <= abutment.PART_ROWS + 1, name
    bands = arrays["kit"][1]
    cut = []
    for start in range(0, len(bands.rows), abutment.PART_ROWS):
        part = abutment.Bands()
        part.rows = bands.rows[start:start + abutment.PART_ROWS]
        cut.append(part)
    assert len(cut) > 1 and _lost_in_parts(bands, cut)


def test_abutment_coverage_check_sees_a_dropped_cell(arrays):
    """Take one kit cell, or one cell of ours, out of an array: the coverage check says so."""
    _, bands = arrays["kit"]
    gone = abutment.Bands()
    gone.rows = [[i for i in r if "sg13g2_nand2_1" not in i.names] for r in bands.rows]
    assert abutment.kit_needs() - abutment.kit_covered(gone)
    _, bands = arrays["ours"]
    gone.rows = [[i for i in r if i.names[0] != "stscl_to_cmos"] for r in bands.rows]
    assert abutment.ours_needs() - abutment.ours_covered(gone)


FINDINGS = {
    # rule: (the patch under tests/planted/ that reverts the fix, the cell it redraws, the row)
    # a filler's untied well (our fill cells have no ntap) beside stscl_to_cmos's VDD well,
    # which stopped 1.42 um short of its left edge
    "NW.b1": ("to_cmos_without_edge_bridge.patch", "stscl_to_cmos",
              ("stscl_buf", "stscl_fill_1", "stscl_to_cmos")),
    # stscl_fill_1 alone between two logic cells, its well no wider than the cell
    "NW.a": ("frame_fill_well_without_reach.patch", "stscl_fill_1",
             ("stscl_buf", "stscl_fill_1", "stscl_buf")),
    # a lone sg13g2_fill_1 between two logic cells that draw no pSD at their VSS edges
    "pSD.k": ("frame_without_vss_psd.patch", "stscl_buf",
              ("stscl_buf", "kit:sg13g2_fill_1", "stscl_buf")),
    # found by the new arrays: a one-site fill of ours with no pSD band over its well between
    # two kit cells whose pSD reaches past their edges
    "pSD.b": ("frame_fill_well_without_psd_band.patch", "stscl_fill_1",
              ("kit:sg13g2_a21o_2", "stscl_fill_1", "kit:sg13g2_a21oi_1")),
}


@pytest.fixture(scope="session")
def reverted(tmp_path_factory):
    """{rule: (cell, canvas)}: each finding's cell as a copy of the repository with its fix reverted
    (FINDINGS' patch, applied by tests/planted.py) draws it; the copies two at a time."""
    out = tmp_path_factory.mktemp("reverted")

    def one(rule):
        patch, cell, _ = FINDINGS[rule]
        return cell, planted.canvas(patch, cell, str(out / rule.replace(".", "_")))
    return dict(zip(FINDINGS, runner.parallel(one, list(FINDINGS), 2)))


def _row(names):
    return abutment.bands_of(*[abutment.kit_item(n[4:], n[4:], False) if n.startswith("kit:")
                               else abutment.our_item(n, "R0") for n in names])


@pytest.fixture(scope="session")
def findings_checked(reverted, tmp_path_factory):
    """{(rule, "damaged" / "drawn"): (kit DRC findings by rule, NW.b1 findings)} of each finding's
    row, with its fix reverted and as drawn: all rows in one GDS (flat: every marker where it lies),
    2 x LU.b apart (flow/batch_signoff.py's APART), one kit DRC and one NW.b1 run, each finding
    mapped to its row."""
    from collections import Counter
    from flow.batch_signoff import APART
    from flow.damage_batch import on_copies
    from verify.drc import items_lyrdb
    rows = {}
    for rule, (_, cell, names) in FINDINGS.items():
        rows[(rule, "damaged")] = (_row(names), {cell: reverted[rule][1]})
        rows[(rule, "drawn")] = (_row(names), None)
    keys = {k: f"R{i}" for i, k in enumerate(rows)}
    out = tmp_path_factory.mktemp("findings")
    path, boxes = abutment.write_apart({keys[k]: v for k, v in rows.items()}, str(out / "t.gds"), "t", APART,
                                       flat=True)
    drc, nwb1 = abutment.check_one(path, "t")
    got, lost = on_copies(items_lyrdb(drc.reports[0]), boxes, lambda cat: cat)
    nw, nw_lost = on_copies(items_lyrdb(str(out / "nwb1" / "t_nwb1.lyrdb")), boxes, lambda cat: cat)
    assert not lost and not nw_lost and sum(map(len, nw.values())) == nwb1
    return {k: (Counter(got.get(keys[k], [])), len(nw.get(keys[k], []))) for k in rows}


@pytest.mark.parametrize("rule", list(FINDINGS))
def test_abutment_check_catches_each_finding(findings_checked, rule):
    """Each of the hidden-placement findings, rebuilt with its fix reverted in a copy of the cell,
    fails the array's checks by that rule; the same row with the cells as drawn is clean."""
    drc, nwb1 = findings_checked[(rule, "damaged")]
    found = drc.get(rule, 0) + (nwb1 if rule == "NW.b1" else 0)
    assert found, f"{rule} not caught: {dict(drc)}, NW.b1 {nwb1}"
    drc, nwb1 = findings_checked[(rule, "drawn")]
    assert not drc and nwb1 == 0, dict(drc)


def test_nwb1_in_the_array_catches_a_well_too_close_to_the_edge(tmp_path):
    """A buffer whose load wells sit 0.12 um off centre puts one 2.07 um from its edge:
    beside sg13g2_dlhq_1 (NWell reach 0.30) our check must flag it."""
    c = CELLS["stscl_buf"].canvas()
    w = c.regions["prBoundary"].bbox().width()
    layout = gds.new_layout()
    top = layout.create_cell("t")
    ours = layout.create_cell("buf")
    c.regions["NWell"] = c.regions["NWell"].moved(-120, 0)
    c.write(ours)
    kit = db.Layout()
    kit.read(abutment.kit_edges.kit_gds())
    dl = layout.create_cell("sg13g2_dlhq_1")
    dl.copy_tree(kit.cell("sg13g2_dlhq_1"))
    dw = db.Region(dl.begin_shapes_rec(layout.layer(189, 4))).bbox().width()
    top.insert(db.CellInstArray(dl.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(ours.cell_index(), db.Trans(dw, 0)))
    path = str(tmp_path / "t.gds")
    layout.write(path)
    assert w and run_nwb1(path, "t", str(tmp_path / "nwb1")) >= 1


@pytest.mark.parametrize("name,case", [("stscl_buf", "stscl_buf_crossed.cdl"),
                                       ("stscl_mux2", "stscl_mux2_swapped_inputs.cdl"),
                                       ("stscl_dlatch", "stscl_dlatch_hold_uncrossed.cdl"),
                                       ("stscl_dff", "stscl_dff_same_clock.cdl"),
                                       ("stscl_bias", "stscl_bias_inputs_swapped.cdl"),
                                       ("stscl_to_cmos", "stscl_to_cmos_inputs_crossed.cdl"),
                                       ("stscl_and2", "stscl_and2_off_gate_on_source.cdl")])
def test_damaged_cell_schematic_fails_lvs(tmp_path, name, case):
    """A true/complement pair crossed, two inputs of an asymmetric cell swapped, a gate on
    the wrong net (AND2's off device on its source, not VSS): LVS fails."""
    cell = CELLS[name]
    path = str(tmp_path / f"{name}.gds")
    gds.write(cell_signoff.between_taps(cell.canvas()), cell.name, path)
    with open(os.path.join(CASES, case)) as f:
        text = f.read().format(**cell.values)
    assert not run_kit_lvs(path, text, cell.name, str(tmp_path / "lvs")).match


def test_no_cell_equals_a_kit_cell():
    assert kit_xor.equal_pairs(kit_xor.ours(), kit_xor.kit_cells()) == []


def test_kit_xor_finds_an_equal_cell():
    kit = kit_xor.kit_cells()
    assert ("copy", "sg13g2_inv_1") in kit_xor.equal_pairs({"copy": kit["sg13g2_inv_1"]}, kit)


def test_area_within_15_percent_of_the_well_floor():
    assert area_report.over_floor(area_report.rows()) == []


def test_area_report_is_current():
    with open(os.path.join(cell_registry.ROOT, "reports", "cell-area.md")) as f:
        assert f.read() == area_report.report()


def vss_reach(layer):
    """How far a layer may reach past a VSS edge: the rails, and the tap's ptap rows no
    further than the kit's own (row.tap_reach())."""
    activ, psd = row.tap_reach()
    return {"Metal1": row.rail_w() // 2, "Activ": activ, "pSD": psd, "Cont": activ - R.Cnt_c}.get(layer, 0)


FILL_WELLS = [n for n, c in CELLS.items() if not c.logic and n != "stscl_bias"]


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_stays_inside_its_boundary(name):
    """Only the rails (and the tap's ptap rows, as the kit's) reach past the top and bottom
    edges; past the side edges only the pSD strips along the VSS edges and the tap and fill
    cells' VDD well, each as far as the kit filler's (the keep-outs of docs/row-architecture.md
    assume no more): what a neighbour relies on."""
    canvas = CELLS[name].canvas()
    bnd = canvas.regions["prBoundary"].bbox()
    for layer, region in canvas.regions.items():
        if layer == "prBoundary" or region.is_empty() or layer.endswith((".pin", ".text")):
            continue
        b = region.bbox()
        side = {"pSD": row.vss_psd_strip()[0], "NWell": row.fill_well_reach() if name in FILL_WELLS else 0}.get(layer, 0)
        assert b.left >= bnd.left - side and b.right <= bnd.right + side, f"{name}: {layer} past a side edge"
        v = vss_reach(layer)
        assert b.bottom >= bnd.bottom - v and b.top <= bnd.top + v, f"{name}: {layer} too far past a VSS edge"


def edge_rule_errors(name, canvas):
    """docs/row-architecture.md, 'Edges beside fillers' (row.edge_rules()): the kit filler's pSD
    strip along both VSS edges across the whole cell; the tap and fill cells' VDD well past both
    side edges as the kit filler's; any other VDD well (one that crosses the VDD rail line:
    load wells keep NW.b1 / 2 from it) either keeps row.vdd_well_margin() from a side edge
    or reaches it across the VDD rail line, NW.a high."""
    errors = []
    w, h, mid = canvas.regions["prBoundary"].bbox().width(), row.cell_h(), row.row_h()
    side, below, above = row.vss_psd_strip()
    psd = canvas.regions["pSD"].merged()
    for y1, y2 in ((-below, above), (h - above, h + below)):
        if not (db.Region(db.Box(-side, y1, w + side, y2)) - psd).is_empty():
            errors.append(f"pSD strip at y {y1}..{y2}")
    vdd = canvas.regions["NWell"].merged().interacting(db.Region(db.Box(0, mid - 1, w, mid + 1)))
    if name in FILL_WELLS:
        lo, reach = row.vdd_well_edge_band()[0], row.fill_well_reach()
        if not (db.Region(db.Box(-reach, lo, w + reach, h - lo)) - vdd).is_empty():
            errors.append("fill / tap VDD well short of the kit filler's")
    lo, hi, reach = row.well_psd()
    well_lo = row.vdd_well_edge_band()[0]
    for edge, out in ((0, -1), (w, 1)):
        inner = db.Box(min(edge, edge - out), well_lo, max(edge, edge - out), h - well_lo)
        if (db.Region(inner) - vdd).is_empty():        # a VDD well at the edge with the filler's profile
            for y1, y2 in ((lo, hi), (h - hi, h - lo)):
                strip = db.Region(db.Box(min(edge - out, edge + out * reach), y1, max(edge - out, edge + out * reach), y2))
                if not (strip - psd).is_empty():
                    errors.append(f"no pSD band over the VDD well at x = {edge}, y {y1}..{y2}")
    band = db.Region(db.Box(0, mid - R.NW_a // 2, 1, mid + R.NW_a - R.NW_a // 2))
    for edge in (0, w):
        near = vdd.interacting(db.Region(db.Box(edge - row.vdd_well_margin() + 1, 0,
                                                edge + row.vdd_well_margin() - 1, h)))
        if not near.is_empty() and not (band.moved(edge - (1 if edge else 0), 0) - vdd).is_empty():
            errors.append(f"VDD well near x = {edge} does not reach it")
    return errors


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_keeps_the_edge_rules(name):
    assert edge_rule_errors(name, CELLS[name].canvas()) == []


@pytest.mark.parametrize("rule", list(FINDINGS))
def test_edge_rules_see_each_fix_reverted(reverted, rule):
    """The cell of each finding, drawn with its fix reverted, breaks an edge rule."""
    name, canvas = reverted[rule]
    assert edge_rule_errors(name, canvas)


def test_library_gds_holds_every_cell(tmp_path):
    from flow.build import build_library
    path = build_library(str(tmp_path / "lib.gds"))
    layout = db.Layout()
    layout.read(path)
    assert {c.name for c in layout.top_cells()} == set(CELLS)
    assert not os.path.exists(path + ".part.gds")


@pytest.mark.parametrize("patch,test", [
    ("abutment_drops_a_kit_cell.patch", "test_abutment_enumerates_the_whole_kit"),
    ("abutment_drops_a_cell_of_ours.patch", "test_abutment_enumerates_every_cell_of_ours"),
    ("abutment_drops_an_orientation.patch", "test_abutment_enumerates_every_cell_of_ours")])
def test_enumeration_tests_see_what_is_dropped(tmp_path, patch, test):
    """The enumeration tests fail (an AssertionError) on a copy of the repository whose arrays'
    enumeration leaves out a kit cell, one of our cells or an orientation (the patch under
    tests/planted/, applied by tests/planted.py)."""
    r = planted.call(patch, f"tests.test_cells:{test}", str(tmp_path / "repo"))
    assert r.raised == "AssertionError", (r.raised, r.message, r.output[-3000:])


@pytest.mark.parametrize("size", [(0.5e-6, 0.5e-6), (2e-6, 1e-6), (4e-6, 1e-6)], ids=["as-sized", "2x1um", "4x1um"])
@pytest.mark.parametrize("n", [1, 2, 4])
def test_the_buffer_widens_for_its_follower_column(monkeypatch, size, n):
    """stscl_buf_sfbN with a follower as sized and with the wider ones docs/level-plan.md studies: the
    cell is wide enough that the follower column's Activ, GatPoly and gates keep the side keep-outs
    of its right edge (row.side_keepouts(), the distances a neighbour relies on)."""
    import copy
    from stscl import sizing_data
    from stscl.cells import buf
    d = copy.deepcopy(sizing_data.data())
    d["devices"]["sfb_follower"] = {"w": size[0], "l": size[1]}
    monkeypatch.setattr(sizing_data, "data", lambda: d)
    c, _ = buf.draw(n)
    w = c.regions["prBoundary"].bbox().width()
    assert w == buf.width(n)
    keep = row.side_keepouts()
    nact = c.regions["Activ"] - c.regions["pSD"]
    gates = c.regions["Activ"] & c.regions["GatPoly"]
    for what, region, k in (("N+ Activ", nact, keep["N+ Activ"][0]), ("GatPoly", c.regions["GatPoly"], keep["GatPoly"][0]),
                            ("NMOS gate", gates - c.regions["pSD"], keep["NMOS gate"][0])):
        assert region.bbox().right <= w - k, f"{what} at x {region.bbox().right} nm, {k} nm keep-out from {w} nm"
