"""Level 2: every primitive is clean in the kit's DRC (full run) and our NW.b1 check, and
matches its hand-written CDL in the kit's LVS; damaged copies and schematics fail."""
import os

import klayout.db as db
import pytest

from flow import signoff as so
from stscl import gds, registry
from stscl.sizing_data import follower_units
from verify.drc import run_kit_drc
from verify.frame import framed
from verify.lvs import run_kit_lvs

pytestmark = pytest.mark.signoff
PRIMS = {p.name: p for p in registry.primitives()}
CASES = os.path.join(registry.ROOT, "tests", "cases", "lvs")


@pytest.fixture(scope="session")
def results():
    """Every primitive in its frame, signed off in one batch (flow/batch_signoff.py, whose findings
    land on the copy they lie on and give each copy's verdict alone: tests/test_cells.py)."""
    found = so.batched(PRIMS.values(), os.path.join(so.BUILD, "test_batch"))
    print()
    for r in found.values():
        print(r.line())
    return found


@pytest.mark.parametrize("name", list(PRIMS))
def test_primitive_clean(results, name):
    r = results[name]
    assert r.drc.total == 0, f"{name}: kit DRC {r.drc.summary()}"
    assert r.nwb1 == 0, f"{name}: {r.nwb1} gate-aware NW.b1 errors"
    assert r.lvs.match, f"{name}: LVS {r.lvs.verdict} (see {r.lvs.log})"


def _damaged_lvs(tmp_path, name, case):
    prim = PRIMS[name]
    path, _ = so.build(prim, str(tmp_path))
    with open(os.path.join(CASES, case)) as f:
        text = f.read().replace("stscl_" + prim.cdl[:-4], prim.name).format(**prim.values)
    return run_kit_lvs(path, text, prim.name, str(tmp_path / "lvs"))


@pytest.mark.parametrize("name,case", [
    ("stscl_load_pair", "load_pair_bulk_on_vdd.cdl"),
    ("stscl_diffpair_nf2", "diffpair_wrong_l.cdl"),
    ("stscl_diffpair_nf2", "diffpair_swapped_gates.cdl"),
    (f"stscl_sfb_pair_u{follower_units(1)}", "sfb_pair_swapped_pins.cdl"),
])
def test_damaged_schematic_fails_lvs(tmp_path, name, case):
    result = _damaged_lvs(tmp_path, name, case)
    assert not result.match, f"{case} should not match {name}"


def test_kit_drc_catches_a_seeded_fault(tmp_path):
    """A Metal1 sliver narrower than M1.a dropped into a clean primitive is reported."""
    prim = PRIMS["stscl_tail_m1"]
    canvas = framed(prim.draw())
    canvas.box("Metal1", 0, -3000, 100, -2000)  # 0.10 um wide, far from anything
    path = gds.write(canvas, prim.name, str(tmp_path / "bad.gds"))
    result = run_kit_drc(path, prim.name, str(tmp_path / "drc"))
    assert result.counts.get("M1.a", 0) >= 1, result.summary()


def test_nwb1_catches_load_wells_pushed_together(tmp_path):
    """The load pair with its wells 1.79 um apart: the kit passes NW.b, ours flags NW.b1."""
    from verify.nwb1 import run_nwb1
    canvas = registry.primitives()[2].draw()
    assert registry.primitives()[2].name == "stscl_load_pair"
    upper = canvas.regions["NWell"].merged()
    top = db.Region([p for p in upper.each() if p.bbox().bottom > 0])
    canvas.regions["NWell"] = upper - top + top.moved(0, -10)
    path = gds.write(canvas, "lp", str(tmp_path / "lp.gds"))
    assert run_nwb1(path, "lp", str(tmp_path / "nwb1")) >= 1
