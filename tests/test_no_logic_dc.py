"""Stated DC tests of the cells with no logic (issue 5): the extracted replica bias holds the
swing at tt 27 C and ss 125 C, 0.7 and 1.2 V; tap and fill keep VDD and VSS apart with each
rail across the cell. Each test is shown to catch a fault."""
import re

import klayout.db as db
import pytest

from flow.extraction import extracted_netlist
from sizing import replica_bias as rb
from stscl import cell_registry
from verify.rail_dc import problems

CELLS = {c.name: c for c in cell_registry.cells()}
POINTS = (("tt", 27), ("ss", 125))


def _bias_text():
    return open(extracted_netlist("stscl_bias")).read()


def test_extracted_bias_holds_the_swing():
    points = rb.dc(_bias_text(), tag="rbias_extracted", probe_r=False)
    picked = {k: v for k, v in points.items() if (k[0], k[1]) in POINTS}
    assert len(picked) == len(POINTS) * len(rb.VDDS)
    for (c, t, v), p in sorted(picked.items()):
        print(f"extracted stscl_bias {c} {t} C {v} V: VBN {p['VBN']*1e3:.1f} mV VBP {p['VBP']*1e3:.1f} mV "
              f"swing {p['swing']*1e3:.1f} mV")
    assert rb.failures(picked) == []


def test_extracted_bias_dc_test_catches_an_open_feedback():
    """The amplifier's output no longer reaches the replica loads: VBP floats, the swing goes."""
    text = _bias_text()
    pins = re.search(r"(?im)^\.subckt stscl_bias (.*)$", text).group(1).split()
    assert pins[:2] == ["VBN", "VBP"]
    # cut VBP inside the cell: the replica loads' gates on a new net held at VDD
    damaged = re.sub(r"(?m)^(X\S+ VDD )VBP( \S+ \S+ sg13_lv_pmos)", r"\1VDD\2", text)
    assert damaged != text
    assert rb.failures(rb.dc(damaged, tag="rbias_extracted_bad", probe_r=False))


@pytest.mark.parametrize("name", [n for n, c in CELLS.items() if not c.lvs])
def test_supply_rails_apart_and_across(name):
    assert list(problems(CELLS[name].canvas())) == []


def test_rail_dc_catches_a_bridge_and_a_cut_rail():
    c = CELLS["stscl_fill_2"].canvas()
    bridged = c.transformed(db.Trans())
    box = bridged.regions["prBoundary"].bbox()
    bridged.box("Metal1", box.center().x - 100, 0, box.center().x + 100, box.top)
    assert any("joined" in m for m in problems(bridged))
    cut = c.transformed(db.Trans())
    cut.regions["Metal1"] -= db.Region(db.Box(box.left + 150, -1000, box.left + 250, 1000))   # off the label
    assert any("does not cross" in m for m in problems(cut))


def test_rail_dc_catches_an_untied_tap():
    """The tap's ntap has one contact: removed, the ntap and the VDD well float (no device, so no
    LVS sees it); one of a ptap row's contacts removed, the row is still tied."""
    c = CELLS["stscl_tap"].canvas()
    conts = c.regions["Cont"].merged()
    vdd_y = next(y for _, t, _, y in c.labels if t == "VDD")
    ntap = conts.interacting(db.Region(db.Box(0, vdd_y - 1, c.regions["prBoundary"].bbox().right, vdd_y + 1)))
    assert ntap.count() == 1
    untied = c.transformed(db.Trans())
    untied.regions["Cont"] = conts - ntap
    got = problems(untied)
    assert any("ntap strip" in m and "tied to no VDD" in m for m in got), got
    assert any("holds no ntap tied to VDD" in m for m in got), got
    one_less = c.transformed(db.Trans())
    ptap_row = conts.interacting(db.Region(db.Box(0, -1, c.regions["prBoundary"].bbox().right, 1)))
    assert ptap_row.count() >= 2
    one_less.regions["Cont"] = conts - db.Region(next(ptap_row.each()))
    assert problems(one_less) == []
    bare = c.transformed(db.Trans())
    bare.regions["Cont"] = conts - ptap_row
    assert any("ptap strip" in m and "tied to no VSS" in m for m in problems(bare))
