"""The replica bias holds the swing at every corner (ngspice on its hand-written CDL), the
committed report and sizing/replica_bias.json are what a rerun writes, and the test catches a broken loop."""
import json
import os

import pytest

from sizing import replica_bias as rb
from verify.subckt import cdl_to_spice
from stscl.cell_registry import ROOT, cells

CASE = os.path.join(ROOT, "tests", "cases", "lvs_cells", "stscl_bias_inputs_swapped.cdl")


@pytest.fixture(scope="module")
def points():
    return rb.dc(tag="rbias_test")


@pytest.fixture(scope="module")
def fan():
    """{VDD: fanout(VDD)}, as main() has it."""
    return {v: rb.fanout(v) for v in rb.VDDS}


def test_swing_held_everywhere(points):
    assert len(points) == 3 * 3 * len(rb.VDDS)
    assert rb.failures(points) == []


def test_committed_numbers_are_what_a_rerun_measures(points):
    saved = json.loads(rb.JSON.read_text())["points"]
    for (c, t, v), p in points.items():
        s = saved[f"{c}_{t}_vdd{v}"]
        for k in ("VBN", "VBP", "swing"):
            assert p[k] == pytest.approx(s[k], abs=1e-4), (c, t, v, k)


def test_stated_fanout_holds(fan):
    stated = json.loads(rb.JSON.read_text())["fanout"]
    for v in rb.VDDS:
        n, dev = fan[v]
        assert n >= stated[str(v)] > 0, (v, dev)


def test_report_and_json_are_what_a_rerun_writes(points, fan, tmp_path):
    """write() of this run's points and fan-out into tmp_path: reports/replica-bias.md and
    sizing/replica_bias.json are the committed files, character for character."""
    rb.write(points, fan, tmp_path)
    for committed in (rb.REPORT, rb.JSON):
        rerun = (tmp_path / committed.relative_to(rb.ROOT)).read_text()
        assert rerun == committed.read_text(), f"{committed.relative_to(rb.ROOT)} is not what a rerun writes: run make replica-bias"


def test_amplifier_inputs_swapped_break_the_swing():
    """Positive feedback: VBP runs to a rail and the swing leaves its spec."""
    bias = next(c for c in cells() if c.name == "stscl_bias")
    with open(CASE) as f:
        text = f.read().format(**bias.values)
    bad = rb.failures(rb.dc(cdl_to_spice(text), tag="rbias_damaged"))
    assert bad, "a bias with its amplifier inputs exchanged passed the swing spec"
    print("\n".join(bad[:3]))
