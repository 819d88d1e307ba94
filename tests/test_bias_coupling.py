"""Each signal net's extracted C to VBN and to VBP against main's before the row redraw (issue 12:
an input edge coupled into a bias node moves every cell on it): every cell with a net above its
baseline (tests/cases/bias_coupling_main.json) is a row of reports/not-yet-met.md, and no other."""
import copy

import pytest

from flow import bias_coupling as bc, not_yet_met
from flow.extraction import BUILD, extracted_netlist
from stscl import cell_registry

NAMES = [c.name for c in cell_registry.cells() if c.lvs]


@pytest.fixture(scope="module")
def after():
    for name in NAMES:
        extracted_netlist(name)          # (re)built when missing or stale
    return bc.table(BUILD, NAMES)


def listed():
    return sorted(r for r in not_yet_met.rows() if r[0].startswith(bc.PREFIX))


def rows(found):
    return sorted(tuple(str(v) for v in r) for r in bc.not_yet_met_rows(found))


def test_every_cell_is_measured_against_a_baseline(after):
    base = bc.load_baseline()
    assert set(after) == set(NAMES) == set(base)
    assert all(set(nets) <= set(base[cell]) for cell, nets in after.items())


def test_cells_above_main_are_the_listed_rows(after):
    assert rows(bc.misses(after, bc.load_baseline())) == listed()


def test_the_check_sees_a_new_miss_and_a_met_row(after):
    """A baseline figure lowered under today's value is a miss the list lacks; a baseline raised
    over every figure leaves listed rows that now pass: either way the comparison fails."""
    base = bc.load_baseline()
    low = copy.deepcopy(base)
    found = bc.misses(after, base)
    cell, net, b = next((c, n, b) for c in NAMES for n in after[c] for b in bc.BIAS
                        if (n, b) not in {(m[0], m[1]) for m in found.get(c, [])})
    low[cell][net][b] = after[cell][net][b] - 1e-16
    assert rows(bc.misses(after, low)) != listed()
    high = {c: {n: {b: 1.0 for b in bc.BIAS} for n in nets} for c, nets in base.items()}
    assert rows(bc.misses(after, high)) == [] != listed()


def test_the_report_is_todays(after):
    """reports/bias-coupling.md is what `make bias-coupling` writes from today's extraction against
    the baseline (issue 29)."""
    with open(bc.REPORT) as f:
        assert f.read() == bc.document(after, bc.load_baseline(), bc.BASELINE_NAME), "run make bias-coupling"


def test_a_stale_report_is_told(after):
    """One figure of today's extraction moved by 1 aF: the committed report no longer equals it."""
    moved = copy.deepcopy(after)
    cell = NAMES[0]
    net = sorted(moved[cell])[0]
    moved[cell][net]["VBN"] += 1e-18
    with open(bc.REPORT) as f:
        assert f.read() != bc.document(moved, bc.load_baseline(), bc.BASELINE_NAME)
