"""Level 3: cells. Each clean alone between tap cells (kit DRC full run, our NW.b1, kit LVS
against its hand-written CDL); the abutment array clean; no cell equal to a kit cell; area
within 15 % of the well floor; and the faults each check must catch."""
import os
import pkgutil

import klayout.db as db
import pytest

from flow import runner, abutment, area_report, cell_signoff, kit_xor
from stscl import cell_registry, cells, gds, row
from stscl.rules import R
from verify.lvs import run_kit_lvs
from verify.nwb1 import run_nwb1

pytestmark = pytest.mark.signoff
CELLS = {c.name: c for c in cell_registry.cells()}
CASES = os.path.join(cell_registry.ROOT, "tests", "cases", "lvs_cells")


@pytest.fixture(scope="session")
def results():
    found = {r.name: r for r in runner.parallel(cell_signoff.signoff, CELLS.values())}
    print()
    for r in found.values():
        print(r.line())
    return found


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_clean_alone(results, name):
    r = results[name]
    assert r.drc.total == 0, f"{name}: kit DRC {r.drc.summary()}"
    assert r.nwb1 == 0, f"{name}: {r.nwb1} gate-aware NW.b1 errors"
    assert r.lvs is None or r.lvs.match, f"{name}: LVS {r.lvs.verdict} (see {r.lvs.log})"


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
def array(tmp_path_factory):
    path, _ = abutment.build(str(tmp_path_factory.mktemp("abut") / "stscl_abutment.gds"))
    return path


def test_abutment_array_clean(array):
    drc, nwb1 = abutment.check(array)
    print(f"abutment array: kit DRC {drc.total} ({drc.summary()}), NW.b1 {nwb1}")
    assert drc.total == 0 and nwb1 == 0


def test_abutment_array_covers_every_pairing():
    groups = abutment.groups()
    logic = [c.name for c in CELLS.values() if c.logic]
    pairs = {tuple(n for n, _ in g) for g in groups}
    for name in logic:
        assert [(name, "R0"), (name, "MY")] in groups
        for kit in abutment.KIT_NEIGHBOURS:
            assert ("kit:" + kit, name) in pairs and (name, "kit:" + kit) in pairs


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
    for cell, w, h, area, floor, _ in area_report.rows():
        if floor:
            assert area <= area_report.LIMIT * floor, f"{cell.name}: {area:.1f} um2 vs floor {floor:.1f}"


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


def test_library_gds_holds_every_cell(tmp_path):
    from flow.build import build_library
    path = build_library(str(tmp_path / "lib.gds"))
    layout = db.Layout()
    layout.read(path)
    assert {c.name for c in layout.top_cells()} == set(CELLS)
    assert not os.path.exists(path + ".part.gds")
