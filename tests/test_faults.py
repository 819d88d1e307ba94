"""The four named layout faults (flow/faults.py): each damages a copy of a cell's layout and must
fail the named checks with their reason; the undamaged cell, run through the same steps, must
pass every one of them (so a check that "catches" a fault would not fail without it).
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_faults.py -q
"""
import pytest

from flow import faults

pytestmark = pytest.mark.signoff
FAULT = {f.key: f for f in faults.FAULTS}


@pytest.fixture(scope="module")
def results():
    return faults.run(jobs=2)


@pytest.mark.parametrize("cell", faults.GOOD)
def test_undamaged_cell_passes_every_check(results, cell):
    r = results[f"good_{cell}"]
    assert r.caught() == {}, r.caught()
    assert len(r.points) == 4 and all(p.ok for p in r.points)


@pytest.mark.parametrize("key", list(FAULT))
def test_fault_is_drc_clean(results, key):
    """The damage itself breaks no layout rule: what catches it is connectivity or behaviour."""
    r = results[key]
    assert r.drc.total == 0 and r.nwb1 == 0, f"{key}: {r.drc.summary()}, NW.b1 {r.nwb1}"


def _caught(results, key):
    c = results[key].caught()
    missing = [k for k in FAULT[key].expect if k not in c]
    assert not missing, f"{key} not caught by {missing}: {c}"
    return c


def _sim_fails_everywhere(results, key, word):
    points = results[key].points
    assert len(points) == 4
    for p in points:
        assert any(word in f for f in p.failures), f"{p.tag()}: {p.failures}"


def test_load_bulk_drain_short_removed(results):
    c = _caught(results, "load_tie")
    assert "sg13_lv_pmos" in c["kit LVS"] and "bulk alone" in c["kit LVS"]        # the load's bulk net dangles
    assert "Netlists do not match" in c["Magic + netgen"]
    assert "drain is not its bulk" in c["Magic + netgen"]                # the junction-C step's own check
    _sim_fails_everywhere(results, "load_tie", "outside V_SW")            # the stated swing is broken


def test_mux2_data_and_select_exchanged(results):
    c = _caught(results, "mux2_swap")
    assert "FAIL" in c["kit LVS"]
    assert "pin matching" in c["Magic + netgen"]
    _sim_fails_everywhere(results, "mux2_swap", "function")
    for p in results["mux2_swap"].points:       # it stays a clean STSCL gate: no swing failure
        assert not any("swing" in f for f in p.failures), p.failures


def test_xor2_one_branch_crossed(results):
    c = _caught(results, "xor2_cross")
    assert "FAIL" in c["kit LVS"]
    assert "do not match" in c["Magic + netgen"]
    _sim_fails_everywhere(results, "xor2_cross", "function")


def test_tail_source_contact_removed(results):
    c = _caught(results, "tail_cont")
    assert "sg13_lv_nmos" in c["kit LVS"] and "alone" in c["kit LVS"]  # the tail's source strip floats
    assert "Number of devices" in c["Magic + netgen"] or "Number of nets" in c["Magic + netgen"]
    _sim_fails_everywhere(results, "tail_cont", "outside V_SW")           # half the tail current


def test_damage_is_on_a_copy():
    """Damaging leaves the registry's drawing as it was (a fresh canvas per call)."""
    for f in faults.FAULTS:
        before = faults.CELLS[f.cell].canvas()
        damaged, _ = faults.damaged(f)
        assert not faults.same_canvas(before, damaged), f.key
        assert faults.same_canvas(before, faults.CELLS[f.cell].canvas()), f.key


def test_xor2_redraw_is_the_source_drawing():
    """The crossed XOR2 differs from the source's drawing only by the crossing."""
    assert faults.same_canvas(faults.xor2_drawn(False), faults.CELLS["stscl_xor2"].canvas())


def test_report_is_current(results):
    rows = lambda text: [l for l in text.splitlines() if l.startswith("| ")]
    with open(faults.REPORT) as f:
        assert rows(f.read()) == rows(faults.report(results, 0))
