"""Magic's DRC with the kit's rule set reports zero on every cell (issue 15) and on the ring proof's
gamma_I variants, as it does for the kit's own cell libraries, so users of the Magic-based flows can
take ours; and the check sees a
spacing cut below its rule on a damaged copy, that rule alone, and a second rule (a Metal2 bar under
its width) beside it, each named.

  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_magic_drc.py -q
"""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from flow import cell_signoff, extraction, proof_ring
from stscl import cell_registry, gds
from stscl.rules import R, grid
from verify import magic_drc

WORK = os.path.join(cell_registry.ROOT, "build", "magic_drc")
CELLS = cell_registry.cells()
CELLS += [extraction.cell_by_name(proof_ring.cell_name(u)) for u in proof_ring.UNITS
          if proof_ring.cell_name(u) not in {c.name for c in CELLS}]     # the ring proof's gamma_I variants


def check(cell, canvas=None, tag=""):
    """Magic DRC of a cell between two tap cells (as `make cells` signs it off)."""
    run_dir = os.path.join(WORK, cell.name + tag)
    path = gds.write(cell_signoff.between_taps(canvas or cell.canvas()), cell.name, os.path.join(run_dir, "cell.gds"))
    return magic_drc.run(path, cell.name, run_dir)


@pytest.fixture(scope="module")
def results():
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as ex:
        return dict(zip([c.name for c in CELLS], ex.map(check, CELLS)))


@pytest.mark.parametrize("name", [c.name for c in CELLS])
def test_magic_drc_is_clean(results, name):
    r = results[name]
    assert r.count == 0, f"{name}: Magic DRC {r.count}: {r.summary()}"


def metal1_gap(canvas):
    """A Metal1 bar M1.b / 2 left of stscl_buf's lower source riser (the half tail's drain up to the
    switch's source)."""
    from stscl.cells import core
    s_x, s_y = core.lower_half("A", canvas.regions["prBoundary"].bbox().width())[1]["s"]
    x = s_x - R.M1_a // 2 - R.M1_b // 2
    canvas.box("Metal1", x - 2 * R.M1_a, s_y - 6 * R.M1_a, x, s_y - 3 * R.M1_a)


def narrow_metal2(canvas, width=None):
    """A lone Metal2 bar `width` wide (default one grid step narrower than M2.a, the kit's Mn.a), 1 um
    long, 2 um above the cell."""
    b = canvas.regions["prBoundary"].bbox()
    width = R.Mn_a - grid() if width is None else width
    canvas.box("Metal2", b.left + 1000, b.top + 2000, b.left + 1000 + width, b.top + 3000)


def rules_of(r):
    """The kit rule names in Magic's rule texts ('Metal1 spacing < 0.18 (M1.b)' -> 'M1.b')."""
    return {w.rsplit("(", 1)[-1].rstrip(")") for w in r.why}


def test_magic_drc_sees_a_spacing_cut_below_its_rule():
    """Damage: metal1_gap on stscl_buf: Magic reports M1.b, and no other rule."""
    cell = next(c for c in CELLS if c.name == "stscl_buf")
    canvas = cell.canvas()
    metal1_gap(canvas)
    r = check(cell, canvas, "_damaged")
    assert r.count > 0 and any("M1.b" in w for w in r.why), r
    assert rules_of(r) == {"M1.b"}, r.summary()


def test_magic_drc_names_a_second_rule_beside_the_first():
    """narrow_metal2 alone: M2.a alone (the same bar at M2.a: clean); with metal1_gap: both rules,
    each with its own boxes."""
    cell = next(c for c in CELLS if c.name == "stscl_buf")
    at_rule = cell.canvas()
    narrow_metal2(at_rule, R.Mn_a)
    r = check(cell, at_rule, "_metal2_at_rule")
    assert r.count == 0, r.summary()
    alone = cell.canvas()
    narrow_metal2(alone)
    r = check(cell, alone, "_metal2")
    assert r.count > 0 and rules_of(r) == {"M2.a"}, r.summary()
    both = cell.canvas()
    metal1_gap(both)
    narrow_metal2(both)
    r = check(cell, both, "_two_rules")
    assert rules_of(r) == {"M1.b", "M2.a"} and all(r.why.values()), r.summary()
