"""The label check (verify/labels.py): every cell of the registry passes it; a label moved off its
shape, off its pin, off its rail or onto another layer fails it, on a damaged copy (the sources
untouched). Fast: no tool runs.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_labels.py -q
"""
import klayout.db as db
import pytest

from stscl import cell_registry
from verify.labels import problems

CELLS = {c.name: c for c in cell_registry.cells()}


@pytest.mark.parametrize("name", list(CELLS))
def test_every_label_is_on_its_shape(name):
    assert problems(CELLS[name].canvas()) == []


def _moved(name, text, dx, dy, which=0):
    c = CELLS[name].canvas()
    i = [k for k, l in enumerate(c.labels) if l[1] == text][which]
    layer, t, x, y = c.labels[i]
    c.labels[i] = (layer, t, x + dx, y + dy)
    return c


def test_a_supply_label_off_its_rail_fails_while_the_net_is_labelled_elsewhere():
    c = _moved("stscl_buf", "VSS", 0, 300)          # the bottom rail is 440 nm wide about y = 0
    assert sum(l[1] == "VSS" for l in c.labels) == 2   # the top rail still names VSS: LVS keeps the net
    got = problems(c)
    assert any("on no Metal1 shape" in m for m in got) and any("not on a VSS rail" in m for m in got), got


def test_a_signal_label_off_its_shape_fails():
    c = _moved("stscl_mux2", "S", 0, 5000)
    assert any("label S" in m and "on no Metal2 shape" in m for m in problems(c))


def test_a_label_on_metal_but_off_its_pin_fails():
    c = CELLS["stscl_buf"].canvas()
    _, _, x, y = next(l for l in c.labels if l[1] == "VDD")
    pin = c.regions["Metal1.pin"].merged()
    c.regions["Metal1.pin"] = pin - pin.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    assert any("label VDD" in m and "on no Metal1.pin shape" in m for m in problems(c))


def test_supply_labels_swapped_in_a_fill_cell_fail():
    """VDD and VSS exchanged in a fill cell: both still on rails, on the wrong ones (the fill has no
    device, so no LVS sees it; its rail DC test neither: the rails stay apart)."""
    c = CELLS["stscl_fill_2"].canvas()
    i = next(k for k, l in enumerate(c.labels) if l[1] == "VDD")
    j = next(k for k, l in enumerate(c.labels) if l[1] == "VSS")
    c.labels[i], c.labels[j] = (c.labels[i][0], "VSS", *c.labels[i][2:]), (c.labels[j][0], "VDD", *c.labels[j][2:])
    got = problems(c)
    assert any("not on a VSS rail" in m for m in got) and any("not on a VDD rail" in m for m in got), got
    from verify.rail_dc import problems as rail_problems
    assert rail_problems(c) == []


def test_a_bias_label_on_the_wrong_layer_fails():
    c = CELLS["stscl_buf"].canvas()
    i = next(k for k, l in enumerate(c.labels) if l[1] == "A")
    j = next(k for k, l in enumerate(c.labels) if l[1] == "VBP")
    c.labels[i], c.labels[j] = (c.labels[i][0], "VBP", *c.labels[i][2:]), (c.labels[j][0], "A", *c.labels[j][2:])
    assert any("VBP is drawn on Metal3" in m for m in problems(c))


def test_a_bias_track_cut_from_its_twin_fails():
    """Every Via2 on the upper VBN track of stscl_buf removed: the track still carries its VBN label
    (and LVS names the net from the lower track), but it no longer reaches the cell's VBN."""
    c = CELLS["stscl_buf"].canvas()
    assert problems(c) == []
    _, _, x, y = max((l for l in c.labels if l[1] == "VBN"), key=lambda l: l[3])
    track = c.regions["Metal3"].merged().interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
    c.regions["Via2"] = c.regions["Via2"].merged() - c.regions["Via2"].merged().interacting(track)
    assert any(m.startswith("labels VBN") and "2 nets" in m for m in problems(c)), problems(c)


def test_the_two_vss_rails_may_stay_apart():
    """VSS's rails are joined by the substrate (the taps' ptaps), not in a logic cell: two nets
    of the cell's own conductors, and no problem."""
    from verify import connectivity
    c = CELLS["stscl_buf"].canvas()
    rails = [p for p in c.regions["Metal1"].merged().each()
             if any(t == "VSS" and p.bbox().contains(db.Point(x, y)) for _, t, x, y in c.labels)]
    nets = connectivity.nets(c)
    on = {i for i, n in enumerate(nets) for p in rails if ("Metal1", str(p)) in n}
    assert len(rails) == 2 and len(on) == 2
    assert problems(c) == []
