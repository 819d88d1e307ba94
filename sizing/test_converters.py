"""The level converters work beside a kit cell at every corner (ngspice on their
hand-written CDL and the kit's sg13g2_inv_1 netlist), and the test catches a crossed input."""
import os

import pytest

from sizing import converters as cv
from sizing.netlist import cells
from verify.subckt import cdl_to_spice
from stscl.cell_registry import ROOT

CASE = os.path.join(ROOT, "tests", "cases", "lvs_cells", "stscl_to_cmos_inputs_crossed.cdl")


def test_converters_full_swing_and_stscl_levels_everywhere(converter_points):
    """cv.failures on cv.checked at every point (conftest.py's converter_points): the levels of every
    point, Y's edge resolved where the kit's limit applies (1.2 V)."""
    assert len(converter_points) == 3 * 3 * len(cv.VDDS)
    assert cv.failures(converter_points) == []


def test_report_is_current():
    """The committed report's verdict line is what a rerun gives (numbers: see the report)."""
    with open(cv.REPORT) as f:
        assert "Failures: none" in f.read()


def test_report_records_todays_inputs():
    """The inputs hash reports/converters.md records is inputs_hash() of today's inputs (the netlists
    simulated, the kit files read, sizing.json, the limits and grid, sizing/converters.py)."""
    assert cv.stale(cv.REPORT.read_text()) is None


def test_a_changed_input_or_no_hash_line_is_stale():
    """A hash line of today's inputs is current; those inputs with one byte added to one of them, each in
    turn: stale, the message naming that input among those hashed; the committed report without its hash
    line: stale, the message naming the line. (One hash over every input: the message names them all, not
    which one changed.)"""
    items = cv.inputs()
    text = f"{cv.HASH_LINE}`{cv.inputs_hash(items)}`\n"
    assert cv.stale(text, items) is None
    for k, (name, data) in enumerate(items):
        changed = items[:k] + [(name, data + b" ")] + items[k + 1:]
        why = cv.stale(text, changed)
        assert why and name in why and "run make converters" in why, (name, why)
    without = "\n".join(line for line in cv.REPORT.read_text().splitlines() if not line.startswith(cv.HASH_LINE))
    why = cv.stale(without)
    assert why and cv.HASH_LINE.strip() in why and "run make converters" in why, why


def test_crossed_converter_input_is_caught():
    """stscl_to_cmos with its inputs crossed (tests/cases/lvs_cells): Y does not follow A at any point.
    The level check reads Y at the end of each phase, which the first run already gives (the refine
    passes of run() only resolve Y's edge, the edge check's input: tests/test_converters.py damages
    that one), so the damaged copy runs that first run at every point."""
    from stscl.cell_registry import cells as all_cells
    conv = next(c for c in all_cells() if c.name == "stscl_to_cmos")
    with open(CASE) as f:
        damaged = cdl_to_spice(f.read().format(**conv.values))
    text = cells("stscl_bias", "stscl_buf", "stscl_from_cmos") + damaged
    points = cv.coarse(text=text, tag="conv_damaged")
    assert len(points) == 3 * 3 * len(cv.VDDS)
    bad = cv.failures(points)
    for c, t, v in points:
        assert any(b.startswith(f"{c} {t} C {v} V: stscl_to_cmos Y ") and "is not full swing following A" in b
                   for b in bad), (c, t, v, bad)
