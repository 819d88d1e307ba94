"""The specification (spec/nimble_tail.toml) against what reads or states the same values:

- docs/specification.md is its rendering; sizing/sizing.json holds its I_SS and V_SW;
- both SDCs meet its block timing (verify/sdc.py), and a copy just past each value, on either side and
  one item at a time, fails; an SDC line of a form the check does not read is an error;
- the Liberty corners of flow/liberty_bench.py and the views/lib headers are its corners, the block and
  tiles configs leave the platform's RC set alone (its corners' RC), and the output C aim typed in
  flow/output_cap.py is its value (a row of reports/not-yet-met.md until that module reads it);
- where each cell is specified holds in reports/pvt.md at every corner (flow/spec_range.py), and a
  claim of one failing temperature, a missing cell or an unknown one fails;
- every part not built is a row "spec <part>" of the one list, and a list missing one fails;
- the limits the checks apply are read from it (a copy of the file with a limit changed changes what
  the module reads);
- a garbled specification fails with the file and what is wrong named.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_spec.py -q
"""
import glob
import json
import os
import re
import subprocess
import sys

import pytest

from flow import liberty_bench, not_yet_met, pvt, pvt_report, spec_page, spec_range
from stscl import cell_registry, spec
from verify import sdc
from verify.tools import ToolError

ROOT = cell_registry.ROOT
# each design's constraints as one text: the block's flow SDC and its sign-off SDC (derates and design limits,
# read by flow/block_timing.py only), the tiles' one SDC
SDCS = (("block/nimble_block.sdc", "block/nimble_block_signoff.sdc"), ("tiles/nimble_tiles.sdc",))


def sdc_text(paths):
    return "".join(open(os.path.join(ROOT, p)).read() for p in paths)


BLOCK_KEYS = ("clock_period_ns", "io_delay_fraction", "output_load_pf", "derate_early", "derate_late",
              "max_transition_ns", "max_capacitance_pf", "max_fanout")


def _block():
    """The specification's [block] values an SDC is checked against, each read through spec.number."""
    return {k: spec.number("block", k) for k in BLOCK_KEYS}


def test_the_page_is_the_specification_rendered():
    assert open(spec_page.PAGE).read() == spec_page.render()


def test_sizing_holds_the_specifications_bias():
    s = json.load(open(os.path.join(ROOT, "sizing", "sizing.json")))
    assert s["I_SS"] == spec.number("bias", "i_ss")
    assert s["V_SW"] == spec.number("bias", "v_sw")
    assert pvt.grids()[0][0] == spec.number("bias", "i_ss") and pvt.LOW_I == spec.number("bias", "i_ss_low")


@pytest.mark.parametrize("paths", SDCS)
def test_each_sdc_meets_the_specification(paths):
    assert sdc.problems(sdc_text(paths), _block()) == []


def _edit(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


@pytest.mark.parametrize("sign", (+1, -1))
def test_an_sdc_just_past_each_value_fails_one_item_at_a_time(sign):
    text = sdc_text(SDCS[0])
    b = _block()
    past = 1 + sign * 1e-6
    cases = {
        "clock period": _edit(text, f"set clk_period {b['clock_period_ns']:.1f}",
                              f"set clk_period {b['clock_period_ns'] * past!r}"),
        "output delay": _edit(text, "set_output_delay [expr {$clk_period / 10}]",
                              f"set_output_delay [expr {{$clk_period / {10 / past!r}}}]"),
        "input delay": _edit(text, "set_input_delay [expr {$clk_period / 10}]",
                             f"set_input_delay [expr {{$clk_period / {10 / past!r}}}]"),
        "set_load": _edit(text, f"set_load {b['output_load_pf']:g}", f"set_load {b['output_load_pf'] * past!r}"),
        "set_timing_derate -early": _edit(text, f"set_timing_derate -early {b['derate_early']:g}",
                                          f"set_timing_derate -early {b['derate_early'] * past!r}"),
        "set_timing_derate -late": _edit(text, f"set_timing_derate -late {b['derate_late']:g}",
                                         f"set_timing_derate -late {b['derate_late'] * past!r}"),
        "set_max_transition": _edit(text, f"set_max_transition {b['max_transition_ns']:.1f}",
                                    f"set_max_transition {b['max_transition_ns'] * past!r}"),
        "set_max_capacitance": _edit(text, f"set_max_capacitance {b['max_capacitance_pf']:g}",
                                     f"set_max_capacitance {b['max_capacitance_pf'] * past!r}"),
        "set_max_fanout": _edit(text, f"set_max_fanout {b['max_fanout']:g}", f"set_max_fanout {b['max_fanout'] * past!r}"),
    }
    for what, t in cases.items():
        got = sdc.problems(t, b)
        assert len(got) == 1, (what, got)
        assert what.split()[-1] in got[0] or (what == "clock period" and "clock period" in got[0]), (what, got)


@pytest.mark.parametrize("line", ["set_timing_derate -early", "set_timing_derate -late", "set_max_transition",
                                  "set_max_capacitance", "set_max_fanout"])
def test_an_sdc_without_a_derate_or_limit_fails(line):
    text = sdc_text(SDCS[0])
    got = sdc.problems(re.sub(rf"(?m)^{line} .*\n", "", text), _block())
    assert got == [f"no {line}"], got


def test_the_design_limits_are_the_largest_of_our_liberty_pins():
    """max_transition_ns / max_capacitance_pf of [block] equal the largest per-pin max_transition /
    max_capacitance of every views/lib file (the row "spec liberty limits from here": the per-pin
    values are each table's last index, not read from the specification yet)."""
    for path in sorted(glob.glob(os.path.join(ROOT, "views", "lib", "*.lib"))):
        text = open(path).read()
        tr = [float(x) for x in re.findall(r"(?m)^\s*max_transition : ([0-9.eE+-]+);", text)]
        cap = [float(x) for x in re.findall(r"(?m)^\s*max_capacitance : ([0-9.eE+-]+);", text)]
        assert tr and cap, path
        assert max(tr) == spec.number("block", "max_transition_ns"), path
        assert max(cap) == spec.number("block", "max_capacitance_pf"), path


def test_an_sdc_the_check_cannot_read_fails():
    text = sdc_text(SDCS[0])
    with pytest.raises(ToolError, match="not a form"):
        sdc.values(text + "set_max_fanout 8 [get_ports din]\n")
    with pytest.raises(ToolError, match="sets a value twice"):
        sdc.values(text + "set_max_fanout 8 [current_design]\n")
    with pytest.raises(ToolError, match="no clk_period"):
        sdc.values(re.sub(r"(?m)^set clk_period .*\n", "", text))
    with pytest.raises(ToolError, match="2 clocks"):
        sdc.values(text + "create_clock -name c2 -period $clk_period [get_ports din]\n")
    assert "no set_load" in sdc.problems(re.sub(r"(?m)^set_load .*\n", "", text), _block())


def _corners_of_the_bench():
    return [{"name": c.name, "model": c.model, "temp": c.temp, "vdd": c.vdd} for c in liberty_bench.corners().values()]


def _corner_problems(bench, wanted):
    keys = ("name", "model", "temp", "vdd")
    a = sorted(tuple(c[k] for k in keys) for c in bench)
    b = sorted(tuple(c[k] for k in keys) for c in wanted)
    return [] if a == b else [f"the bench's corners {a} are not the specification's {b}"]


def test_the_liberty_corners_are_the_specifications(tmp_path):
    corners = spec.liberty_corners()
    assert _corner_problems(_corners_of_the_bench(), corners) == []
    for c in corners:
        text = open(os.path.join(ROOT, "views", "lib", f"nimble_tail_{c['name']}.lib")).read()
        assert float(re.search(r"nom_voltage : ([\d.]+);", text).group(1)) == pytest.approx(c["vdd"], abs=1e-9)
        assert float(re.search(r"nom_temperature : (-?[\d.]+);", text).group(1)) == c["temp"]
    moved = [dict(c) for c in corners]
    moved[0]["vdd"] += 0.001
    assert _corner_problems(_corners_of_the_bench(), moved)


def _rc_overrides(text):
    return re.findall(r"(?m)^\s*export\s+(SET_RC_TCL|RCX_RULES|RCX_RC_CORNER)\b", text)


def test_the_block_and_tiles_use_the_platforms_rc_set_as_specified():
    assert {c["rc"] for c in spec.liberty_corners()} == {"platform"}
    for cfg in ("block/config.mk", "tiles/config.mk"):
        assert _rc_overrides(open(os.path.join(ROOT, cfg)).read()) == [], cfg
    assert _rc_overrides("export RCX_RULES = other.rules\n") == ["RCX_RULES"]


def test_where_each_cell_is_specified_holds_in_the_pvt_grid(tmp_path):
    entries = pvt_report.entries(open(pvt.REPORT).read())
    i_ss = spec.number("bias", "i_ss")
    ranges = spec.ranges()
    assert spec_range.problems(ranges, entries, i_ss) == []
    # stscl_dff claimed at 0.7 V over the whole temperature range: it passes at -40 and 27 C, fails at 125 C
    more = dict(ranges, stscl_dff=([0.7, 1.2], [-40, 27, 125]))
    got = spec_range.problems(more, entries, i_ss)
    assert got and all(p.startswith("stscl_dff ") and " 125 C 0.7 V: claimed, fails" in p for p in got), got
    assert spec_range.problems(dict(more, stscl_dff=([0.7, 1.2], [-40, 27])), entries, i_ss) == []
    less = {k: v for k, v in ranges.items() if k != "stscl_buf"}
    assert spec_range.problems(less, entries, i_ss) == ["stscl_buf: no [[range]] entry (the PVT grid has it)"]
    assert spec_range.problems(dict(ranges, nokit_cell=([1.2], [27])), entries, i_ss) == \
        ["nokit_cell: a [[range]] names it, the PVT grid does not have it"]
    assert spec_range.problems(dict(ranges, stscl_buf=([0.65], [27])), entries, i_ss)[0].endswith("not a point of the PVT grid")


def test_every_part_not_built_is_a_row_of_the_list(tmp_path):
    parts = spec.not_built()
    assert not_yet_met.spec_problems(parts) == []
    rows = [r for r in not_yet_met.rows() if r[0] != "spec power gating"]
    short = tmp_path / "list.md"
    short.write_text(not_yet_met.render(rows))
    assert not_yet_met.spec_problems(parts, str(short)) == ["spec part not built and not listed: power gating"]
    assert not_yet_met.spec_problems({**parts, "nokit part": "x"}) == ["spec part not built and not listed: nokit part"]


# each limit of [limits] a module reads, and where: module.attribute (tests/test_spec.py proves each reads it)
READERS = {"swing_tol": ["sizing.replica_bias.SWING_TOL"], "tail_tol": ["flow.tail_current.TOL"],
           "liberty_resim_tol": ["flow.liberty_resim.TOLERANCE"], "area_floor_ratio": ["flow.area_report.LIMIT"],
           "pdp_floor_ratio": ["flow.pdp.AIM"], "pdp_from": ["flow.pdp.AIM_FROM"], "pin_access_s": ["flow.lef_bench.AIM_S"],
           "bias_fanout_tol": ["sizing.replica_bias.FANOUT_TOL"],
           "cmos_full": ["sizing.converters.FULL", "flow.postlayout.FULL"], "settle_v": ["flow.postlayout.SETTLE_V"],
           "pvt_rerun_agree": ["flow.pvt_report.RERUN_AGREE"], "toggle_resim_tol": ["flow.toggle_rate.RESIM_TOL"],
           "supply_spread": ["flow.supply_delay.SPREAD"], "liberty_settle": ["flow.liberty_bench.SETTLE"],
           "toggle_share": ["flow.toggle_bench.SHARE"], "toggle_settle": ["flow.toggle_bench.SETTLE"],
           "output_c": ["flow.output_cap.AIM"], "supply_quiet": ["flow.proof_supply.QUIET", "flow.block_supply.QUIET"],
           "supply_converged": ["flow.proof_supply.CONVERGED", "flow.block_supply.CONVERGED"]}
# not read by a module: the CI budget (the README's) and the two agreements tests/test_level_plan.py
# applies itself (no flow module judges them)
NOT_READ_BY_A_MODULE = {"ci_minutes", "ci_cores", "level_plan_pvt_agree", "level_plan_liberty_tol"}


def test_every_limit_has_its_reader():
    assert set(spec.load()["limits"]) == set(READERS) | NOT_READ_BY_A_MODULE


def test_the_checks_read_their_limits_from_it(tmp_path):
    """A copy of the specification with every limit a module reads tripled, made number()'s default file
    in a fresh process before the modules are imported: each module reads the changed value."""
    text = open(spec.PATH).read()
    for key in READERS:
        text, n = re.subn(rf"(?m)^{key} = ([0-9.e-]+)",
                          lambda m: f"{m.group(0).split('=')[0]}= {float(m.group(1)) * 3!r}", text)
        assert n == 1, key
    changed = tmp_path / "spec.toml"
    changed.write_text(text)
    readers = [(key, r) for key, rs in READERS.items() for r in rs]
    probe = ("import importlib, stscl.spec as s; s.number.__defaults__ = (%r,)      # number()'s default file: the copy\n"
             "for r in %r:\n"
             "    mod, attr = r.rsplit('.', 1)\n"
             "    print(getattr(importlib.import_module(mod), attr))") % (str(changed), [r for _, r in readers])
    out = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, cwd=ROOT,
                         env=dict(os.environ, PYTHONPATH=ROOT))
    assert out.returncode == 0, out.stderr[-2000:]
    got = [float(x) for x in out.stdout.split()]
    assert got == pytest.approx([3 * spec.number("limits", key) for key, _ in readers])


def test_a_garbled_specification_names_the_file_and_what_is_wrong(tmp_path):
    base = open(spec.PATH).read()
    cases = [
        (base.replace("swing_tol = 0.10", "swing_tol = \"ten\""), lambda p: spec.number("limits", "swing_tol", p), "not a number"),
        (base.replace("tail_tol = 0.10", "tailtol = 0.10"), lambda p: spec.number("limits", "tail_tol", p), "is missing"),
        (base.replace('cells = ["stscl_dff"]', 'cells = ["stscl_dff", "stscl_buf"]'), spec.ranges, "in two"),
        (base.replace('rc = "platform"', 'rc = "nokit"', 1), spec.liberty_corners, "no \\[rc\\] entry"),
        (base.replace('temp = 25\n', 'temp = "hot"\n', 1), spec.liberty_corners, "temp is missing or not"),
        (base.replace("[not_built]", "[notbuilt]"), spec.not_built, "no \\[not_built\\]"),
        (base.replace("ss = [0.84, 0.72, 0.53]", "ss = [0.84, 0.72]"), spec.sfb_vdd_min, "ss is not 3 supplies"),
        (base.replace("tt = [0.70, 0.59, 0.45]", 'tt = [0.70, "low", 0.45]'), spec.sfb_vdd_min, "tt is not 3 supplies"),
        (base.replace("temp = [-40, 27, 125]\ntt", "temp = [-40, 27.5, 125]\ntt"), spec.sfb_vdd_min, "temp is not a list"),
        (base.replace("[sfb_vdd_min]", "[sfb_vddmin]"), spec.sfb_vdd_min, "no \\[sfb_vdd_min\\]"),
    ]
    for k, (text, read, words) in enumerate(cases):
        path = tmp_path / f"spec{k}.toml"          # one file each: spec.load caches by path
        path.write_text(text)
        with pytest.raises(spec.SpecError, match=words) as e:
            read(str(path))
        assert str(path) in str(e.value)


# --- the Liberty files' limits and range statements, from the specification ([liberty], [[range]])

def lib_pins(text):
    """[(cell, pin, direction, max_transition or None, max_capacitance or None)] of a Liberty text."""
    from liberty.parser import parse_liberty
    out = []
    for cell in parse_liberty(text).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            get = lambda k: None if pin.get(k) is None else float(pin.get(k))
            out.append((str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"'), str(pin.get("direction")),
                        get("max_transition"), get("max_capacitance")))
    return out


def test_each_liberty_pin_limit_is_the_specifications():
    from flow import liberty_bench as lb
    for path in sorted(glob.glob(os.path.join(ROOT, "views", "lib", "*.lib"))):
        pins = lib_pins(open(path).read())
        assert pins, path
        for cell, pin, direction, tr, cap in pins:
            if tr is not None:
                kind = "cmos" if pin in lb.CMOS_IN.get(cell, ()) else "stscl"
                assert tr == spec.number("liberty", f"max_transition_{kind}_ns"), (path, cell, pin)
            if cap is not None:
                kind = "cmos" if cell in lb.CMOS_OUT else "sfb" if "_sfb" in cell else "plain"
                assert cap == spec.number("liberty", f"max_capacitance_{kind}_pf"), (path, cell, pin)
        assert any(tr for *_, tr, _ in pins) and any(cap for *_, cap in pins), path


def test_a_liberty_limit_past_its_tables_is_refused(tmp_path):
    """A copy of the specification whose STSCL max_transition passes the last slew of the tables: the
    writer refuses it in a fresh process (the limit would be read off an extrapolation)."""
    text = open(spec.PATH).read().replace("max_transition_stscl_ns = 10000.0", "max_transition_stscl_ns = 10000.1")
    changed = tmp_path / "spec.toml"
    changed.write_text(text)
    probe = ("import stscl.spec as s; s.number.__defaults__ = (%r,)\n"
             "from flow import liberty_write as w\n"
             "print(w.max_transition('stscl_buf', 'A'))") % str(changed)
    out = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, cwd=ROOT,
                         env=dict(os.environ, PYTHONPATH=ROOT))
    assert out.returncode != 0 and "would be read off an extrapolation" in out.stderr, out.stdout + out.stderr


def header_range(text):
    m = re.search(r"lies inside it for: (.*?);\s+NOT SPECIFIED for: (.*?)\.\s", text.replace("\n ", " "), re.S)
    assert m, "the header states no specified range"
    split = lambda s: set() if s == "no cell" else set(s.split(", "))
    return split(m.group(1)), split(m.group(2))


def header_problems(corner, text):
    """[text] for each cell a Liberty header puts on the wrong side of its corner's specified range."""
    from flow import liberty_bench as lb
    c, ranges = lb.corners()[corner], spec.ranges()
    inside, outside = header_range(text)
    out = [f"{corner}: {cell} on both sides" for cell in inside & outside]
    out += [f"{corner}: {cell} {'inside' if cell in inside else 'not specified'}, the specification says otherwise"
            for cell in inside ^ outside if (cell in inside) != spec.inside(ranges[cell], c.vdd, c.temp)]
    return out if inside | outside else [f"{corner}: no cell named"]


def test_each_liberty_header_states_where_its_cells_are_specified():
    """Each views/lib header names the cells its corner lies inside the specified range of, and those it
    does not ([[range]], spec.inside); stscl_dff (specified at 1.2 V only) is not specified at typical
    0.70 V. A header with stscl_dff moved to the inside is told."""
    from flow import liberty_bench as lb
    texts = {n: open(os.path.join(ROOT, "views", "lib", f"nimble_tail_{n}.lib")).read() for n in lb.corners()}
    for name, text in texts.items():
        assert header_problems(name, text) == [], name
    text = texts["typ_0p70V_25C"]
    inside, outside = header_range(text)
    assert "stscl_dff" in outside and "stscl_buf" in inside
    moved = text.replace("lies inside it for: ", "lies inside it for: stscl_dff, ", 1)
    assert "typ_0p70V_25C: stscl_dff on both sides" in header_problems("typ_0p70V_25C", moved)
