"""The two LVS setups the project uses, at their edges, each on one cell alone (the per-cell paths:
the kit LVS as flow.cell_signoff.signoff runs it, Magic + netgen as flow.extraction runs it; the
damage suite makes the same damages on every cell in its batches, tests/test_damage.py):

- each setup's W / L tolerance is read from the setup (verify/lvs_tolerance.py); a CDL whose device
  is moved 1.2 x that tolerance (either way, W and L) fails the setup, 0.8 x passes it;
- a CDL with two ports exchanged in its .SUBCKT line fails both setups once it is bound by position
  to the specification's port order (verify/lvs_reference.py), and matches in both when compared as
  it is (the setups bind pins by name: why the binding is needed);
- the readers fail on a garbled or changed setup, and the specification's pin list on a garbled file.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_lvs_setups.py -q
"""
import os
import re
import shutil

import pytest

from flow import damage_netlist, runner
from flow.cell_signoff import between_taps
from stscl import cell_registry, gds, spec
from verify import lvs_reference, lvs_tolerance, magic_extract, netgen_lvs, subckt
from verify.lvs import run_kit_lvs
from verify.tools import ToolError

pytestmark = pytest.mark.signoff
CELLS = {c.name: c for c in cell_registry.cells()}


@pytest.fixture(scope="module")
def laid(tmp_path_factory):
    """{cell: (its GDS between taps, Magic's extraction)} of the cells these tests damage."""
    out = tmp_path_factory.mktemp("laid")

    def one(name):
        path = gds.write(between_taps(CELLS[name].canvas()), name, str(out / name / f"{name}.gds"))
        return name, (path, magic_extract.extract(path, name, str(out / name / "extract")))

    return dict(runner.parallel(one, ["stscl_buf", "stscl_mux2", "stscl_and2"], jobs=2))


def _both(laid, name, cdl, where):
    """(kit LVS match, netgen match) of cell `name`'s layout against `cdl` taken as the LVS reference."""
    path, ex = laid[name]
    kit = run_kit_lvs(path, cdl, name, os.path.join(where, "lvs"))
    ng = netgen_lvs.run_netgen(ex.lvs, cdl, name, os.path.join(where, "netgen"))
    return kit.match, ng.match


def test_each_setup_fails_just_past_its_tolerance_and_passes_just_inside(laid, tmp_path):
    """stscl_buf's first device that stands alone, W and L each moved by 1.2 x and 0.8 x each setup's own
    tolerance (read from it), W up and L down for the kit deck, W down and L up for netgen (both ways of
    each on every cell: the damage suite): past fails that setup, inside passes it; the kit's tolerance
    lies inside netgen's, so netgen passes what is past the kit's, the kit fails what is inside netgen's."""
    name = "stscl_buf"
    text = CELLS[name].netlist()
    tol = damage_netlist.tolerances()
    dev = damage_netlist.device(text, name)
    model = next(d[5] for d in damage_netlist.devices(text) if d[0] == dev)
    cases = []
    for setup, sides in (("kit", damage_netlist.SIDES[0]), ("netgen", damage_netlist.SIDES[1])):
        for param, sign in sides:
            t = tol[setup][model].of(param)
            for k in (damage_netlist.PAST, damage_netlist.INSIDE):
                cases.append((setup, param, sign, k, damage_netlist.scaled(text, dev, param, 1 + sign * k * t)))
    got = runner.parallel(lambda c: _both(laid, name, lvs_reference.reference(name, c[4]),
                                          str(tmp_path / f"{c[0]}_{c[1]}_{c[2]}_{c[3]}")), cases, jobs=2)
    for (setup, param, sign, k, _), (kit, ng) in zip(cases, got):
        past = k == damage_netlist.PAST
        if setup == "kit":
            assert kit == (not past), (setup, param, sign, k, kit)
            assert ng, ("netgen fails a change inside its tolerance", setup, param, sign, k)
        else:
            assert not kit, ("the kit LVS passes a change past its tolerance", setup, param, sign, k)
            assert ng == (not past), (setup, param, sign, k, ng)


@pytest.mark.parametrize("name, a, b", [("stscl_mux2", "A", "S"), ("stscl_and2", "A", "B"), ("stscl_and2", "A", "A_N")])
def test_a_swapped_subckt_line_fails_both_setups_once_bound(laid, tmp_path, name, a, b):
    text = CELLS[name].netlist()
    order = subckt.ports(text, name)
    i, j = order.index(a), order.index(b)
    swapped, what = damage_netlist.swapped(text, name, i, j)
    assert what == f"{a}<->{b}"
    assert _both(laid, name, lvs_reference.reference(name, text), str(tmp_path / "good")) == (True, True)
    assert _both(laid, name, lvs_reference.reference(name, swapped), str(tmp_path / "bound")) == (False, False)
    # compared as it is (pins bound by name), the swapped line matches in both setups
    assert _both(laid, name, swapped, str(tmp_path / "as_is")) == (True, True)


def test_every_cdl_and_verilog_model_lists_the_specifications_port_order():
    from flow import verilog_models
    for name, cell in CELLS.items():
        if not cell.cdl:
            continue
        assert subckt.ports(cell.netlist(), name) == spec.pins(name), name
        v = open(os.path.join(verilog_models.OUT, f"{name}.v")).read()
        m = re.search(rf"(?m)^module {name}\s*\(([^)]*)\)", v)
        assert m, name
        assert [p.strip() for p in m.group(1).split(",")] == spec.pins(name), name


def test_a_cdl_with_another_port_count_cannot_be_bound():
    text = CELLS["stscl_buf"].netlist()
    with pytest.raises(ToolError, match="has 8 ports"):
        lvs_reference.bound(text, "stscl_buf", spec.pins("stscl_buf")[:-1])


# --- the readers on changed and garbled inputs ------------------------------------------------------

def _kit_deck_copy(tmp_path):
    d = tmp_path / "lvs"
    shutil.copytree(lvs_tolerance.klayout_deck_dir(), d)
    return d


def test_the_kit_deck_reader_fails_on_a_tolerance_it_cannot_place(tmp_path):
    d = _kit_deck_copy(tmp_path)
    assert lvs_tolerance.klayout_deck("sg13_lv_nmos", str(d)).w > 0
    with open(d / "rule_decks" / "mos_extraction.lvs", "a") as f:
        f.write('\ntolerance("sg13_lv_nmos", "W", :relative => 0.05)\n')
    with pytest.raises(ToolError, match="cannot place"):
        lvs_tolerance.klayout_deck("sg13_lv_nmos", str(d))


def test_the_kit_deck_reader_fails_on_a_mos_class_of_the_decks_own(tmp_path):
    d = _kit_deck_copy(tmp_path)
    p = d / "rule_decks" / "mos_extraction.lvs"
    text = p.read_text()
    assert "mos4('sg13_lv_pmos')" in text
    p.write_text(text.replace("mos4('sg13_lv_pmos')", "mos4('sg13_lv_pmos', :device_class_factory => MosFactory)"))
    with pytest.raises(ToolError, match="arguments to mos4"):
        lvs_tolerance.klayout_deck("sg13_lv_pmos", str(d))
    p.write_text(text.replace("mos4('sg13_lv_pmos')", "mos4('other')"))
    with pytest.raises(ToolError, match="extracts no mos4"):
        lvs_tolerance.klayout_deck("sg13_lv_pmos", str(d))


def test_the_builtin_probe_fails_without_the_kits_python(monkeypatch, tmp_path):
    """The kit deck's tolerance is measured in $PYTHON_EXE; with no such Python it is an error, never
    a default (the probe uncached: lru_cache's __wrapped__)."""
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "nokit-python"))
    with pytest.raises(ToolError, match="PYTHON_EXE"):
        lvs_tolerance.builtin_relative.__wrapped__()
    fake = tmp_path / "python"
    fake.write_text("#!/bin/sh\necho '{\"w\": 1e-6}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(fake))
    with pytest.raises(ToolError, match="printed"):
        lvs_tolerance.builtin_relative.__wrapped__()


def _setup_copy(tmp_path, edit):
    p = tmp_path / "setup.tcl"
    p.write_text(edit(open(lvs_tolerance.netgen_setup_path()).read()))
    return str(p)


def test_the_netgen_reader_reads_a_changed_value_and_fails_on_a_garbled_setup(tmp_path):
    t = lvs_tolerance.netgen_setup("sg13_lv_nmos")
    assert (t.w, t.l) == (0.01, 0.01)         # the kit's setup today: the value each case below changes
    mos = lambda s: s.replace('tolerance {w 0.01} {l 0.01}', 'tolerance {w 0.02} {l 0.03}')
    t2 = lvs_tolerance.netgen_setup("sg13_lv_nmos", _setup_copy(tmp_path, mos))
    assert (t2.w, t2.l) == (0.02, 0.03)
    one = lambda s: s.replace('property "-circuit2 $dev" tolerance {w 0.01} {l 0.01}',
                              'property "-circuit2 $dev" tolerance {w 0.02} {l 0.01}')
    with pytest.raises(ToolError, match="differ"):
        lvs_tolerance.netgen_setup("sg13_lv_nmos", _setup_copy(tmp_path, one))
    gone = lambda s: re.sub(r'(?m)^\s*property "-circuit[12] \$dev" tolerance \{w 0.01\} \{l 0.01\}\n', "", s)
    with pytest.raises(ToolError, match="not for both circuits"):
        lvs_tolerance.netgen_setup("sg13_lv_nmos", _setup_copy(tmp_path, gone))
    garbled = lambda s: s.replace('tolerance {w 0.01} {l 0.01}', 'tolerance {w one} {l 0.01}')
    with pytest.raises(ToolError, match="cannot read"):
        lvs_tolerance.netgen_setup("sg13_lv_nmos", _setup_copy(tmp_path, garbled))
    with pytest.raises(ToolError, match="device lists hold"):
        lvs_tolerance.netgen_setup("nokit_nmos", lvs_tolerance.netgen_setup_path())


def test_the_specifications_pin_list_fails_on_a_garbled_file(tmp_path):
    assert spec.pins("stscl_mux2_sfb4") == spec.pins("stscl_mux2")
    assert spec.pins("stscl_mux2_sfb1_u10") == spec.pins("stscl_mux2")
    with pytest.raises(spec.SpecError, match="no port order for nokit_cell"):
        spec.pins("nokit_cell")
    cases = [('[pins]\nstscl_buf = ["A", "A"]\n', "twice"), ('[pins]\nstscl_buf = "A A_N"\n', "not a list"),
             ('[pins\nstscl_buf = ["A"]\n', "does not parse"), ('[limits]\n', "no \\[pins\\] table")]
    for k, (text, words) in enumerate(cases):       # a file each: spec.load caches by path
        bad = tmp_path / f"spec{k}.toml"
        bad.write_text(text)
        with pytest.raises(spec.SpecError, match=words):
            spec.pins("stscl_buf", str(bad))
    with pytest.raises(spec.SpecError, match="missing"):
        spec.pins("stscl_buf", str(tmp_path / "none.toml"))
