"""Every parameter of every nimble_tail PCell walked over its whole stated range (a fixed list, the
others at their defaults; the SFB tail units at drive 1, where they apply): each value draws or is
refused with a ParameterErrors naming the kit rule (Act.a, Gat.a, Act.d, grid) or the bound; nothing
raises anything else. A value of a stated range that a drawing refuses must be refused in words and
be a row of the one list (REFUSED: none today; stscl_and2 at one tail unit per follower, once such
a value, draws and is signed off here). A value just past each bound is refused, as are off-grid
lengths and lengths with no unit. The descriptions state each range and an example equal to the
default; `units` shows in the Instance Properties dialog for the SFB drives only, and the dialog marks
each bad value with the error icon and its message.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_pcell_ranges.py -q
"""
import os
import re
import subprocess
import sys

import pytest

from stscl import library, library_cells
from stscl.pcell import INT, STRING, ParameterErrors, draw_checked
from stscl.rules import grid, um

RULE = re.compile(r"\b(Act\.a|Gat\.a|Act\.d|grid): ")
LENGTHS = {"w": (um("Act_a"), library.W_MAX * 1e6), "l": (um("Gat_a"), library.L_MAX * 1e6)}


def length_range(cls, p):
    if cls is library.Tap:
        from stscl.primitives import taps
        return taps.min_length() / 1000, library.TAP_MAX * 1e6
    return LENGTHS[p.name[0]]


COUNTS = {("diffpair", "nf"): (2, library.NF_MAX), ("tail", "m"): (1, library.M_MAX),
          ("tail", "series"): (1, library.SERIES_MAX), ("sfb_pair", "n"): (1, library.N_MAX),
          ("sfb_pair", "series"): (1, library.SERIES_MAX)}


def outcome(cls, raw):
    """'drawn', or the text of the ParameterErrors; anything else raised fails the test."""
    inst = cls()
    try:
        c = draw_checked(cls.PARAMS, raw, inst.drawing)
    except ParameterErrors as e:
        return str(e)
    assert c.bbox().width() > 0, raw
    return "drawn"


def defaults(cls):
    return {p.name: p.default for p in cls.PARAMS}


def steps(lo_um, hi_um):
    g = grid()
    return range(round(lo_um * 1000), round(hi_um * 1000) + 1, g)


@pytest.mark.parametrize("name", list(library.PRIMITIVE_PCELLS))
def test_every_length_of_a_primitive_draws_or_names_its_rule(name):
    cls = library.PCELLS[name]
    walked = 0
    for p in cls.PARAMS:
        if p.kind != STRING or not p.convert.__name__ == "convert":
            continue
        lo, hi = length_range(cls, p)
        for nm in steps(lo, hi):
            got = outcome(cls, dict(defaults(cls), **{p.name: f"{nm}n"}))
            assert got == "drawn" or RULE.search(got), (name, p.name, nm, got)
            walked += 1
        # just past each bound
        below = outcome(cls, dict(defaults(cls), **{p.name: f"{round(lo * 1000) - grid()}n"}))
        assert RULE.search(below), (name, p.name, below)
        above = outcome(cls, dict(defaults(cls), **{p.name: f"{round(hi * 1000) + grid()}n"}))
        assert "above this parameter's upper bound" in above, (name, p.name, above)
        assert outcome(cls, dict(defaults(cls), **{p.name: f"{round(hi * 1000)}n"})) == "drawn", (name, p.name)
        assert outcome(cls, dict(defaults(cls), **{p.name: f"{round(lo * 1000)}n"})) == "drawn", (name, p.name)
        # off the grid, and with no unit
        assert "off the kit's 5 nm grid" in outcome(cls, dict(defaults(cls), **{p.name: f"{round(lo * 1000) + 1}n"}))
        assert "with its unit" in outcome(cls, dict(defaults(cls), **{p.name: f"{lo:g}"}))
    assert walked > 100, name


@pytest.mark.parametrize("name, param", list(COUNTS))
def test_every_count_of_a_primitive_draws_or_is_refused_in_words(name, param):
    cls = library.PCELLS[name]
    lo, hi = COUNTS[(name, param)]
    for n in range(lo, hi + 1):
        got = outcome(cls, dict(defaults(cls), **{param: n}))
        assert got == "drawn" or (param == "nf" and n % 2 and "even" in got), (name, param, n, got)
    assert "outside" in outcome(cls, dict(defaults(cls), **{param: hi + 1}))
    assert outcome(cls, dict(defaults(cls), **{param: lo - 1})) != "drawn"


# values of the stated range a drawing refuses in words: each a row of reports/not-yet-met.md ("pcell ...")
REFUSED = {}


def test_each_refused_value_of_a_range_is_listed():
    from flow import not_yet_met
    assert {f"pcell {f} units {u}" for f, u in REFUSED} == set(not_yet_met.figures("pcell "))


@pytest.mark.parametrize("family", list(library_cells.CELL_PCELLS))
def test_every_choice_and_unit_count_of_a_cell_draws(family):
    cls = library.PCELLS[family]
    for p in cls.PARAMS:
        for _, value in p.choices:
            assert outcome(cls, dict(defaults(cls), **{p.name: value})) == "drawn", (family, p.name, value)
    if any(p.name == "units" for p in cls.PARAMS):
        for u in range(0, library_cells.UNITS_MAX + 1):
            got = outcome(cls, dict(defaults(cls), drive=1, units=u))
            if (family, u) in REFUSED:
                assert REFUSED[(family, u)] in got, (family, u, got)
            else:
                assert got == "drawn", (family, u, got)
        assert "outside" in outcome(cls, dict(defaults(cls), drive=1, units=library_cells.UNITS_MAX + 1))
        assert "SFB drives" in outcome(cls, dict(defaults(cls), drive=library_cells.PLAIN, units=3))


def test_descriptions_state_the_range_and_an_example_equal_to_the_default():
    for name, cls in library.PCELLS.items():
        for p in cls.PARAMS:
            assert len(p.description) <= 60, (name, p.name, p.description)
            if p.kind == STRING and not p.choices:
                assert f"('{p.default}')" in p.description, (name, p.name, p.description)
                lo, hi = length_range(cls, p)
                assert f"{lo:g}-{hi:g} um" in p.description, (name, p.name, p.description)
            if p.kind == INT and not p.choices:
                assert re.search(r"\d+-\d+", p.description), (name, p.name, p.description)


class _State:
    def __init__(self, value):
        self.value, self.visible, self.icon, self.tooltip = value, True, None, None


class _States:
    def __init__(self, **values):
        self.states = {k: _State(v) for k, v in values.items()}

    def parameter(self, name):
        return self.states[name]


@pytest.mark.parametrize("drive, shown", [(library_cells.PLAIN, False), (1, True), (4, True)])
def test_units_show_for_the_sfb_drives_only(drive, shown):
    pcell = library.PCELLS["stscl_buf"]()
    states = _States(drive=drive, units=0)
    pcell.callback(None, "drive", states)
    assert states.parameter("units").visible is shown


def test_the_dialog_marks_each_bad_value_with_its_message():
    """callback: the bad parameters get the error icon and their message (the rule) as the tool tip,
    the good ones no icon; once corrected, none has one."""
    import klayout.db as db
    pcell = library.PCELLS["diffpair"]()
    states = _States(**dict(defaults(library.PCELLS["diffpair"]), w="0.1u", nf=3))
    pcell.callback(None, "w", states)
    icons = {n: st.icon for n, st in states.states.items()}
    assert icons["w"] == icons["nf"] == db.PCellParameterState.ErrorIcon, icons
    assert icons["l"] == icons["dummies"] == db.PCellParameterState.NoIcon, icons
    assert "Act.a" in states.parameter("w").tooltip and "even" in states.parameter("nf").tooltip
    assert states.parameter("l").tooltip == ""
    states.parameter("w").value, states.parameter("nf").value = "0.5u", 2
    pcell.callback(None, "w", states)
    assert {st.icon for st in states.states.values()} == {db.PCellParameterState.NoIcon}


def test_and2_at_one_tail_unit_is_clean_in_the_kit_decks(tmp_path):
    """stscl_and2_sfb1 at one tail unit per follower (its lower X2 gate tied to the VSS strip the
    follower tails share with the half tail): kit DRC (full), NW.b1 and kit LVS, between taps."""
    from flow import cell_signoff
    from stscl import cell_registry
    cell = cell_registry.sfb_cell("stscl_and2", 1, 1)
    assert cell.name == "stscl_and2_sfb1_u1"
    got = cell_signoff.signoff(cell, out_dir=str(tmp_path))
    assert got.clean, got.line()


def readme_script():
    text = open(os.path.join(library_cells.cell_registry.ROOT, "README.md")).read()
    part = text.split("## The KLayout library", 1)[1].split("\n## ", 1)[0]
    blocks = re.findall(r"```python\n(.*?)```", part, re.S)
    assert len(blocks) == 1, "the README's KLayout section holds one python block"
    return blocks[0]


def test_the_readmes_script_runs_as_written(tmp_path):
    """The README's recipe in a fresh Python: the library found by its technology, both cells drawn."""
    proc = subprocess.run([sys.executable, "-c", readme_script()], capture_output=True, text=True, cwd=tmp_path,
                          env=dict(os.environ, PYTHONPATH=library_cells.cell_registry.ROOT), timeout=300)
    assert proc.returncode == 0, proc.stderr[-2000:]
    assert proc.stdout.startswith("nimble_tail (") and "()" not in proc.stdout, proc.stdout
    # without the technology, the look-up finds nothing: why the README names it
    probe = "import klayout.db as db, stscl.library; stscl.library.register(); print(db.Library.library_by_name('nimble_tail'))"
    out = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, cwd=tmp_path,
                         env=dict(os.environ, PYTHONPATH=library_cells.cell_registry.ROOT), timeout=300)
    assert out.stdout.strip() == "None", out.stdout + out.stderr
