"""Worst, least and greatest values (issue 29): each max / min / largest / smallest pick in the Liberty writer
and its measurements (flow/liberty_write.py, flow/liberty_char.py), the Verilog delays (flow/verilog_delays.py),
the datasheets (flow/datasheet.py), the ring proof (flow/proof_ring.py), the supply study (flow/supply_delay.py)
and Magic's node resistance (verify/magic_extract.py), each on synthetic unequal inputs given in one order and
then reversed, so that a min put for a max (or the first item for the last) gives another figure. A figure that
is written (a Liberty file, stscl_delays.vh, a page, a report) is read back from the text written; the committed
Liberty files and reports/proof-ring.md are also read and their figures recomputed from their own tables.
No simulation: the Liberty writer takes stscl_buf's extracted netlist for its pins (flow.extraction).

  PYTHONPATH=.:tests build/venv/bin/python -m pytest tests/test_min_max.py -q
"""
import itertools
import math
import re
import types

import numpy as np
import pytest
from liberty.parser import parse_liberty

from flow import datasheet as ds, liberty_bench as lb, liberty_char as lc, liberty_write as lw
from flow import proof_ring as pr, supply_delay as sd, verilog_delays as vd
from stscl import spec
from verify import magic_extract


def both_orders(xs):
    """The items as given and reversed."""
    return [list(xs), list(reversed(xs))]


def pick(text, pattern):
    """The float of the first group of pattern in text."""
    m = re.search(pattern, text)
    assert m, (pattern, text[:400])
    return float(m.group(1))


# ---------------------------------------------------------------- Liberty: flow/liberty_write.py, liberty_char.py
CORNER = "typ_0p70V_25C"
SLEWS, LOADS = [10e-9, 300e-9], [2e-15, 60e-15]


def grid(v):
    return [[v] * len(LOADS) for _ in SLEWS]


def edge_table(delay, transition):
    return {"delay": delay, "transition": transition, "energy": grid(0.0), "swing": grid(0.2)}


def buf_result(i_vdd):
    """stscl_buf's characterisation result in the form flow.liberty_char gives it (static and arc:A)."""
    tables = {"Z": {"rise": edge_table(grid(20e-9), grid(30e-9)), "fall": edge_table(grid(25e-9), grid(35e-9))}}
    return {"static": {"i_vdd": list(i_vdd), "bias_pin_c": {"VBN": 1e-15, "VBP": 1e-15}},
            "arc:A": {"related": "A", "slews": SLEWS, "loads": LOADS, "tables": tables,
                      "pin_charge": {"A": {"rise": 2.4e-16, "fall": 2.4e-16}}}}


def written_buf(res):
    """The Liberty text flow.liberty_write writes for stscl_buf from res, parsed back: the cell group."""
    return parse_liberty(str(lw.logic_cell("stscl_buf", CORNER, res, 1.0, lw.Templates())))


def pin_number(cell, pin, attr):
    return float(cell.get_group("pin", pin).get(attr))


def written_values(cell, out, related, what):
    """[[value]] of a timing table of a written cell (the file's units)."""
    t = next(g for g in cell.get_group("pin", out).get_groups("timing")
             if str(g.get("related_pin")).strip('"') == related)
    return [[float(x) for x in str(r).strip('"').split(",")] for r in t.get_group(what)["values"]]


def test_cell_leakage_power_is_vdd_times_the_mean_current_over_the_input_states():
    """The module's convention (cell_leakage_power: VDD x the mean static current over the input states),
    read back from the written cell: 1, 2 and 6 nA in both orders give VDD x 3 nA, not the largest or least."""
    vdd = lb.corners()[CORNER].vdd
    for i_vdd in both_orders([1e-9, 2e-9, 6e-9]):
        got = float(written_buf(buf_result(i_vdd)).get("cell_leakage_power"))
        assert got == pytest.approx(vdd * 3e-9 * lw.P, rel=1e-4), i_vdd


def test_max_transition_is_checked_against_the_largest_slew_of_the_pin(monkeypatch):
    """max_transition on both legs of A is the specification's ([liberty]), written while it lies within
    the pin's largest slew and refused past it: the slews given ascending and descending (a min in
    place of that max refuses the first set)."""
    limit = spec.number("liberty", "max_transition_stscl_ns")
    for slews in both_orders([10e-9, 2 * limit * 1e-9, 60e-9]):
        monkeypatch.setattr(lc, "slews_for", lambda cell, pin, s=tuple(slews): s)
        cell = written_buf(buf_result([1e-9]))
        assert [pin_number(cell, p, "max_transition") for p in ("A", "A_N")] == [limit, limit], slews
    for slews in both_orders([10e-9, limit * 1e-9 / 2, 60e-9]):
        monkeypatch.setattr(lc, "slews_for", lambda cell, pin, s=tuple(slews): s)
        with pytest.raises(ValueError, match="read off an extrapolation"):
            written_buf(buf_result([1e-9]))


def test_max_capacitance_is_checked_against_the_largest_load_of_the_output(monkeypatch):
    """max_capacitance on both legs of Z is the specification's plain-output limit, written while it lies
    within the largest load and refused past it, the loads in both orders."""
    limit = spec.number("liberty", "max_capacitance_plain_pf")
    for loads in both_orders([2e-15, 2 * limit * 1e-12, 20e-15]):
        monkeypatch.setattr(lc, "loads_for", lambda cell, s=tuple(loads): s)
        cell = written_buf(buf_result([1e-9]))
        assert [pin_number(cell, p, "max_capacitance") for p in ("Z", "Z_N")] == [limit, limit], loads
    for loads in both_orders([2e-15, limit * 1e-12 / 2, 20e-15]):
        monkeypatch.setattr(lc, "loads_for", lambda cell, s=tuple(loads): s)
        with pytest.raises(ValueError, match="read off an extrapolation"):
            written_buf(buf_result([1e-9]))


def test_default_max_transition_is_the_specifications(monkeypatch):
    """The library's default_max_transition, written and parsed back (no logic cell's result: the bias and
    physical cells only): the specification's STSCL limit, whatever order lc.SLEWS is in."""
    area = {c.name: 1.0 for c in lw.cell_registry.cells()}
    for slews in both_orders([10e-9, 10e-6, 1.8e-6]):
        monkeypatch.setattr(lc, "SLEWS", tuple(slews))
        text = str(lw.library(CORNER, {"I_VDD": 1e-9}, [], "0" * 64, area))
        assert float(parse_liberty(text).get("default_max_transition")) == \
            spec.number("liberty", "max_transition_stscl_ns"), slews


def two_states():
    """Two sensitising states of A -> Z: state 0 slower at the first load, state 1 at the second (delays;
    each state's transitions its own)."""
    def state(b, d0, d1, tr):
        t = edge_table([[d0, d1], [d0, d1]], [[tr, tr], [tr, tr]])
        return {"related": "A", "state": {"B": b}, "slews": SLEWS, "loads": LOADS,
                "tables": {"Z": {"rise": t, "fall": t}}, "pin_charge": {"A": {"rise": 2.4e-16, "fall": 2.4e-16}}}
    return [state(0, 50e-9, 20e-9, 30e-9), state(1, 40e-9, 70e-9, 45e-9)]


def test_each_table_point_is_the_slowest_state_as_written():
    """lc.worst_over_states on two states in both orders, written by flow.liberty_write and read back:
    cell_rise is the larger delay at each load, rise_transition the transition of that same state."""
    for states in both_orders(two_states()):
        res = buf_result([1e-9])
        res["arc:A"] = lc.worst_over_states(states)
        cell = written_buf(res)
        assert written_values(cell, "Z", "A", "cell_rise") == [[50.0, 70.0]] * 2
        assert written_values(cell, "Z", "A", "rise_transition") == [[30.0, 45.0]] * 2


def latch_wave(q):
    """A flow.liberty_bench.Wave of Q - Q_N = q (V), one value a ns."""
    t = np.arange(len(q)) * 1e-9
    cols = {"time": t, "v(q)": np.asarray(q, float) / 2, "v(q_n)": -np.asarray(q, float) / 2,
            "i(vvdddut)": np.zeros(len(q))}
    pins = types.SimpleNamespace(outputs=["Q"], out_pair={"Q": "Q_N"}, all_inputs=lambda: [])
    return lb.Wave(cols, pins, lb.corners()[CORNER], [], t[-1])


def test_latch_hold_glitch_is_the_least_q_over_its_settled_value():
    """lc.constraint_metric (latch hold): Q's least value after D moves, over its value at the edge: dips to
    0.12 and 0.16 of a settled 0.2 V in both orders, and the same with Q low, give 0.6."""
    edge, d_ev = types.SimpleNamespace(t=2e-9), types.SimpleNamespace(t=3e-9)
    for dips in both_orders([0.12, 0.16]):
        for sign in (1, -1):
            q = [sign * v for v in [0.2, 0.2, 0.2, 0.2] + dips + [0.2, 0.2]]
            assert lc.constraint_metric(latch_wave(q), "hold", 1, edge, d_ev, False) == (None, pytest.approx(0.6))


@pytest.fixture(scope="module")
def committed_libs():
    return {c: lw.read(lw.path_of(c)) for c in lb.corners()}


def index(group, key):
    return [float(x) for x in str(group[key][0]).strip('"').split(",")]


def tables(group):
    """The look-up tables under a timing or internal_power group."""
    return [g for g in group.groups if "index_1" in [a.name for a in g.attributes]]


def pin_transitions(cell, pin):
    """Every input transition index the cell's tables give for `pin`: the arcs related to it (index_1), its
    own constraints (index_1), the constraints related to it (index_2)."""
    out = []
    for p in cell.get_groups("pin"):
        for t in p.get_groups("timing"):
            rel = str(t.get("related_pin")).strip('"')
            ks = (["index_1"] if rel == pin and p.args[0] != pin else []) + \
                 (["index_1"] if p.args[0] == pin else []) + \
                 (["index_2"] if rel == pin and "constraint" in str(t.get("timing_type")) else [])
            out += [x for g in tables(t) for k in ks for x in index(g, k)]
    return out


def limit_gaps(lib):
    """Where a Liberty library's limits are not the largest of its own tables: every logic cell's input pin's
    max_transition against the largest input transition of its tables, every output pin's max_capacitance
    against the largest load of its own, default_max_transition against the largest input transition of
    stscl_buf's A (flow.liberty_char's STSCL slews): [(cell, pin, attribute)]."""
    bad = []
    for name in lc.logic_cells():
        cell = lib.get_group("cell", name)
        for p in cell.get_groups("pin"):
            slews = pin_transitions(cell, p.args[0])
            if p.get("max_transition") is not None and slews:
                if not math.isclose(float(p.get("max_transition")), max(slews)):
                    bad.append((name, p.args[0], "max_transition"))
            if p.get("max_capacitance") is not None:
                loads = [x for t in p.get_groups("timing") + p.get_groups("internal_power")
                         for g in tables(t) for x in index(g, "index_2")]
                if not math.isclose(float(p.get("max_capacitance")), max(loads)):
                    bad.append((name, p.args[0], "max_capacitance"))
    if not math.isclose(float(lib.get("default_max_transition")),
                        max(pin_transitions(lib.get_group("cell", "stscl_buf"), "A"))):
        bad.append(("library", "", "default_max_transition"))
    return bad


def test_committed_limits_are_the_largest_of_their_own_tables(committed_libs):
    assert {c: limit_gaps(lib) for c, lib in committed_libs.items()} == {c: [] for c in committed_libs}


def test_the_limits_check_fails_on_the_least_value_written(committed_libs):
    """A copy of the typ 0.7 V file with stscl_dff's CK max_transition, stscl_mux2's Z_N max_capacitance and
    the default_max_transition set to their tables' least values: exactly those three are told."""
    lib = parse_liberty(str(committed_libs[CORNER]))
    dff, mux = lib.get_group("cell", "stscl_dff"), lib.get_group("cell", "stscl_mux2")
    dff.get_group("pin", "CK")["max_transition"] = min(pin_transitions(dff, "CK"))
    z_n = mux.get_group("pin", "Z_N")
    z_n["max_capacitance"] = min(index(tables(z_n.get_groups("timing")[0])[0], "index_2"))
    lib["default_max_transition"] = min(pin_transitions(lib.get_group("cell", "stscl_buf"), "A"))
    assert limit_gaps(lib) == [("stscl_mux2", "Z_N", "max_capacitance"), ("stscl_dff", "CK", "max_transition"),
                               ("library", "", "default_max_transition")]


# ---------------------------------------------------------------- flow/verilog_delays.py
def buf_run(rise_delays, fall_delays):
    """(dut, steps, t, sig) of a run of A 0 1 0 1 0: the input pair crossing zero 10 ns into each step, Z
    crossing it the given delay later (rises at steps 1 and 3, falls at 2 and 4)."""
    steps = [{"A": b} for b in (0, 1, 0, 1, 0)]
    d = {1: rise_delays[0], 2: fall_delays[0], 3: rise_delays[1], 4: fall_delays[1]}
    a_pts, z_pts = [(0.0, -0.2)], [(0.0, -0.2)]
    for k in range(1, 5):
        lvl = 0.2 if steps[k]["A"] else -0.2
        tin = k * vd.T_STEP + 10e-9
        a_pts += [(tin - 10e-9, -lvl), (tin + 10e-9, lvl)]
        z_pts += [(tin + d[k] - 5e-9, -lvl), (tin + d[k] + 5e-9, lvl)]
    end = len(steps) * vd.T_STEP
    t = np.array(sorted({p for p, _ in a_pts + z_pts} | {end}))
    wave = lambda pts: np.interp(t, [p for p, _ in pts], [v for _, v in pts])
    dut = types.SimpleNamespace(name="stscl_buf", inputs=["A"], outputs=["Z"])
    return dut, steps, t, {"A": wave(a_pts), "Z": wave(z_pts)}


def test_an_arc_measured_twice_keeps_its_larger_delay():
    """vd.arc_delays: A -> Z rises of 30 and 50 ns, falls of 40 and 20 ns, each pair in both orders."""
    for rises in both_orders([30e-9, 50e-9]):
        for falls in both_orders([40e-9, 20e-9]):
            got = vd.arc_delays(*buf_run(rises, falls))
            assert got == {("A", "Z", "rise"): pytest.approx(50e-9), ("A", "Z", "fall"): pytest.approx(40e-9)}


def defines(text):
    return {k: float(v) for k, v in re.findall(r"`define (\w+) (-?[\d.]+)", text)}


def test_the_cell_delay_written_is_its_worst_arc():
    """vd.vh_text, read back: stscl_and2's _TR / _TF are the larger over its A and B arcs, the arcs in both
    orders."""
    arcs = [(("A", "Z", "rise"), 3e-9), (("B", "Z", "rise"), 5e-9), (("A", "Z", "fall"), 4e-9),
            (("B", "Z", "fall"), 2e-9)]
    for order in both_orders(arcs):
        got = defines(vd.vh_text([("stscl_and2", {"arcs": dict(order)})], []))
        assert (got["STSCL_AND2_TR"], got["STSCL_AND2_TF"]) == (5.0, 4.0), order


def test_setup_and_hold_written_are_the_larger_of_the_two_d_edges_and_not_negative():
    """vd.vh_text, read back: setup / hold the larger over D rising and falling, in both orders; a negative
    hold written as 0, a positive one kept."""
    arcs = {("CK", "Q", "rise"): 3e-9, ("CK", "Q", "fall"): 3e-9}
    for sh, want in (([(10e-9, -3e-9), (20e-9, 5e-9)], (20.0, 5.0)), ([(10e-9, -3e-9), (20e-9, -5e-9)], (20.0, 0.0))):
        for order in both_orders(sh):
            got = defines(vd.vh_text([("stscl_dff", {"arcs": arcs, "sh": order})], []))
            assert (got["STSCL_DFF_SETUP"], got["STSCL_DFF_HOLD"]) == want, order


# ---------------------------------------------------------------- flow/datasheet.py
def liberty_table(what, rows):
    vals = ", ".join('"' + ", ".join(f"{x:g}" for x in r) + '"' for r in rows)
    return f'{what} (t) {{ index_1 ("1, 1000"); index_2 ("0.001, 0.1"); values ({vals}); }}'


def synthetic_lib(path, arcs, caps):
    """A Liberty file (ns, pF) of the cells in arcs {(cell, out, related): {table: [[ns]] over slews 1 and
    1000 ns, loads 1 and 100 fF]}} and caps {(cell, pin): pF}; returns ds.Lib of it."""
    cells = sorted({c for c, _, _ in arcs} | {c for c, _ in caps})
    text = "library (synthetic) {\n"
    for c in cells:
        text += f"cell ({c}) {{\n"
        for (cc, p), v in caps.items():
            if cc == c:
                text += f"pin ({p}) {{ direction : input; capacitance : {v}; }}\n"
        for (cc, o, rel), tabs in arcs.items():
            if cc == c:
                text += f'pin ({o}) {{ direction : output; timing () {{ related_pin : "{rel}";\n'
                text += "\n".join(liberty_table(w, r) for w, r in tabs.items()) + "\n} }\n"
        text += "}\n"
    path.write_text(text + "}\n")
    return ds.Lib(str(path), 0.7)


def flat(ns):
    return [[ns, ns], [ns, ns]]


def test_chain_slew_is_the_worse_of_rise_and_fall(tmp_path):
    """ds.Lib.chain_slew on stscl_buf transitions of 80 ns rising and 120 ns falling, and exchanged: 120 ns."""
    for rise, fall in both_orders([80, 120]):
        lib = synthetic_lib(tmp_path / "a.lib", {("stscl_buf", "Z", "A"): {
            "cell_rise": flat(10), "rise_transition": flat(rise), "cell_fall": flat(10), "fall_transition": flat(fall)}},
            {("stscl_buf", "A"): 0.002})
        assert lib.chain_slew("stscl_buf", "Z", "A", 2e-15) == pytest.approx(120e-9), (rise, fall)


def test_a_cmos_input_sees_the_worse_of_the_converters_rise_and_fall(tmp_path):
    """ds.input_slew of stscl_from_cmos's A: stscl_to_cmos's Y transition, the worse of 3 and 7 ns in both
    orders."""
    for rise, fall in both_orders([3, 7]):
        buf = {"cell_rise": flat(10), "rise_transition": flat(100), "cell_fall": flat(10), "fall_transition": flat(100)}
        conv = {"cell_rise": flat(10), "rise_transition": flat(rise), "cell_fall": flat(10), "fall_transition": flat(fall)}
        lib = synthetic_lib(tmp_path / "b.lib", {("stscl_buf", "Z", "A"): buf, ("stscl_to_cmos", "Y", "A"): conv},
                            {("stscl_buf", "A"): 0.002, ("stscl_from_cmos", "A"): 0.003})
        assert ds.input_slew(lib, "stscl_from_cmos", "A") == pytest.approx(7e-9), (rise, fall)


def test_the_delay_plotted_is_the_worse_of_rise_and_fall_at_each_load(tmp_path):
    """ds.worse_delays (plot_delay's curve): rise slower at 1 fF, fall slower at 100 fF, and exchanged."""
    a, b = [[50, 20], [50, 20]], [[30, 40], [30, 40]]
    for rise, fall in both_orders([a, b]):
        lib = synthetic_lib(tmp_path / "c.lib", {("stscl_buf", "Z", "A"): {
            "cell_rise": rise, "rise_transition": flat(100), "cell_fall": fall, "fall_transition": flat(100)}}, {})
        got = ds.worse_delays(lib, "stscl_buf", "Z", "A", 1e-9, [1e-15, 100e-15])
        assert got == pytest.approx([50e-9, 40e-9]), (rise, fall)


def test_a_page_that_is_a_prefix_of_the_other_differs_at_the_shorter_s_end(tmp_path):
    """ds.stale: a committed page one line shorter or one line longer than the regenerated one: line 3; two
    lines differing: the first of them."""
    short, long_ = "a\nb\n", "a\nb\nc\n"
    for committed, regenerated, want in ((short, long_, "line 3 differs: committed '(end)', regenerated 'c'"),
                                         (long_, short, "line 3 differs: committed 'c', regenerated '(end)'"),
                                         ("a\nx\ny\n", long_, "line 2 differs: committed 'x', regenerated 'b'")):
        (tmp_path / "x.md").write_text(committed)
        assert ds.stale({"x.md": regenerated}, str(tmp_path)) == [f"x.md: {want}"]


def test_inside_the_range_is_between_its_least_and_largest_supply_and_temperature():
    """spec.inside with the [[range]] entry's points in both orders: inside at its ends and between, outside
    just beyond each end."""
    for vdds in both_orders([0.7, 1.2, 0.9]):
        for temps in both_orders([-40, 125, 27]):
            rng = (vdds, temps)
            assert [spec.inside(rng, v, 27) for v in (0.69, 0.7, 1.0, 1.2, 1.21)] == [False, True, True, True, False]
            assert [spec.inside(rng, 1.0, t) for t in (-41, -40, 125, 126)] == [False, True, True, False]


def test_the_specified_range_is_written_least_to_largest():
    for xs in both_orders([0.9, 0.7, 1.2]):
        assert ds.span(xs, "-") == "0.7-1.2"


def test_the_most_cells_tried_is_the_largest_n():
    """ds.fanout on a replica-bias fan-out table whose N columns are given ascending and descending: 50."""
    for ns in both_orders([5, 50, 10]):
        text = ("| VDD (V) | " + " | ".join(f"N={n}" for n in ns) + " | fan-out |\n|---|---|---|---|---|\n"
                "| 0.7 | ok | ok | ok | 50 |\n")
        assert ds.fanout(text) == ([(0.7, "50")], 50)


def test_each_pvt_section_s_limits_go_to_its_nearest_grid_current():
    """ds.pvt_limits: the sections of 10 and 1 nA (flow.pvt's grids) in both orders, each to its own I_SS."""
    sec = {10: "## I_SS = 10 nA\n4 n U_T (mV): tt 27 C 147.1\n", 1: "## I_SS = 1 nA\n4 n U_T (mV): tt 27 C 148.1\n"}
    for order in both_orders([10, 1]):
        got = ds.pvt_limits("".join(sec[i] for i in order))
        assert got == {(1e-8, "tt", 27): pytest.approx(0.1471), (1e-9, "tt", 27): pytest.approx(0.1481)}


# ---------------------------------------------------------------- flow/supply_delay.py
def supply_grid(t_ns):
    """{(corner, vdd): {t_d, I}}: t_ns (one per VDDS) at every corner."""
    return {(c, v): {"t_d": t * 1e-9, "I": 1e-8} for c in sd.CORNERS for v, t in zip(sd.VDDS, t_ns)}


def test_the_spread_is_largest_less_least_over_least_and_the_row_states_both(monkeypatch):
    """sd.spread, the not-yet-met row and the report's spread column, read back: delays 100-130 ns over the
    supply, rising and falling with VDD: 30 %, and the row says 100.0 .. 130.0 ns; the supplies given
    ascending and descending, the row and the report say VDD 0.5-1.2 V."""
    for vdds in both_orders(sd.VDDS):
        monkeypatch.setattr(sd, "VDDS", tuple(vdds))
        for t_ns in both_orders([100, 104, 130, 110, 120]):
            res = supply_grid(t_ns)
            assert sd.spread(res, sd.SPEC_CORNER) == pytest.approx(0.30)
            (row,) = sd.misses(res)
            assert re.search(r"delay ([\d.]+) \.\. ([\d.]+) ns over VDD 0.5-1.2 V", row[2]).groups() == ("100.0", "130.0")
            assert pick(row[2], r"spread ([\d.]+) %") == 30.0
            text = sd.report(res)
            assert re.findall(r"\| ([\d.]+) % \|$", text, re.M) == ["30.0"] * len(sd.CORNERS)
            assert "of t_d over VDD 0.5-1.2 V" in text


# ---------------------------------------------------------------- flow/proof_ring.py
PERIOD = 1e-6


def ring_wave(amps, mid=0.55, periods=6.3, n=6000):
    """(wave, legs) of a synthetic ring: stage k's Z / Z_N = mid +- amps[k-1] / 2 sin(2 pi t / PERIOD -
    k pi / STAGES) (each stage a sixteenth of the period after the one before, the inversion closing it)."""
    t = np.linspace(0, periods * PERIOD, n)
    w, legs = {"time": t, "i(vring)": -np.full(n, 8e-9)}, {}
    for k, a in zip(range(1, pr.STAGES + 1), amps):
        x = np.sin(2 * np.pi * t / PERIOD - k * np.pi / pr.STAGES)
        for leg, sign in (("Z", 1), ("Z_N", -1)):
            legs[(k, leg)] = f"s{k}{leg.lower()}"
            w[f"v(s{k}{leg.lower()})"] = mid + sign * a / 2 * x
    return w, legs


def test_ring_swing_is_each_leg_s_largest_less_least_and_its_least_the_smallest_leg():
    """pr.analyse on a ring whose stages swing 100-170 mV, ascending and descending along it: swing the mean
    (135 mV), swing_min 100 mV, the levels mid +- the mean half swing; the differential delay the latest input
    crossing before each output crossing (T / 16) and each leg's middle crossing on its pair's nearest zero
    crossing (0 for symmetric legs)."""
    for amps in both_orders([0.10 + 0.01 * k for k in range(pr.STAGES)]):
        r = pr.analyse(*ring_wave(amps))
        assert (r["swing"], r["swing_min"]) == (pytest.approx(0.135, abs=1e-5), pytest.approx(0.100, abs=1e-5))
        assert (r["level_lo"], r["level_hi"]) == (pytest.approx(0.4825, abs=1e-5), pytest.approx(0.6175, abs=1e-5))
        assert (r["diff_rise"], r["diff_fall"]) == (pytest.approx(PERIOD / 16, rel=1e-4),) * 2
        assert abs(r["off_rise"]) < 1e-12 and abs(r["off_fall"]) < 1e-12


def standing_wave(d, i):
    """(wave, legs): the last stage's Z - Z_N = d over the run (no zero crossing), the ring's current -i."""
    t = np.linspace(0, 1e-6, len(d))
    legs = {(pr.STAGES, "Z"): "z", (pr.STAGES, "Z_N"): "zn"}
    return {"time": t, "v(z)": 0.5 + np.asarray(d) / 2, "v(zn)": 0.5 - np.asarray(d) / 2,
            "i(vring)": -np.asarray(i)}, legs


def test_a_standing_ring_s_diff_is_its_largest_late_difference_and_its_currents_the_run_s_ends():
    """pr.standing: the late half's |Z - Z_N| 10-40 mV, rising and falling, either sign: 40 mV; I at the
    run's end, I0 at its start, the current falling and rising."""
    d = [0.03, 0.03, 0.03, 0.01, 0.02, 0.04, 0.03]
    cur = [8e-9, 7e-9, 6e-9, 5e-9, 4e-9, 3e-9, 2e-9]
    for late in both_orders(d[3:]):
        for i in both_orders(cur):
            for sign in (1, -1):
                got = pr.standing(*standing_wave([sign * x for x in d[:3] + late], i))
                assert got["diff"] == pytest.approx(0.04)
                assert (got["I"], got["I0"]) == (pytest.approx(i[-1] / pr.STAGES), pytest.approx(i[0] / pr.STAGES))


def ring_results(values, still):
    """{(units, I, C_L): result} of every ring: the SFB points take (slew_fall / slew_rise, off_fall / t_d)
    from values in turn, the plain ones 1 and 0; the rings of `still` {(units, I): [(I0, I)] per C_L} stood
    still."""
    res, k = {}, 0
    for i in pr.I_TOTALS:
        for u in (None,) + pr.UNITS:
            for j, c in enumerate(pr.C_LS):
                if (u, i) in still:
                    i0, ie = still[(u, i)][j]
                    res[(u, i, c)] = {"oscillates": False, "I0": i0, "I": ie}
                    continue
                ratio, off = (1.0, 0.0) if u is None else values[k]
                k += u is not None
                res[(u, i, c)] = {"oscillates": True, "t_d": 1e-6, "slew_rise": 1e-7, "slew_fall": ratio * 1e-7,
                                  "off_fall": off * 1e-6, "I": i}
    return res


def test_the_ring_notes_state_the_worst_slew_and_lag_and_each_range_least_to_largest():
    """pr.notes on synthetic rings, every list in both orders: the worst fall / rise (3.4), the latest falling
    leg (1.42 t_d), the follower's n range, the SFB own C range, a standing ring's currents at start and end."""
    n_sfb = sum(1 for i in pr.I_TOTALS for u in pr.UNITS for _ in pr.C_LS) - len(pr.C_LS)
    vals = list(zip(np.linspace(1.2, 3.4, n_sfb), np.linspace(0.3, 1.42, n_sfb)))
    points = [(i, u) for i in pr.I_TOTALS for u in pr.UNITS]
    drifts = [(1.02e-9, 0.101e-9), (1.04e-9, 0.102e-9), (1.06e-9, 0.104e-9), (1.03e-9, 0.103e-9), (1.05e-9, 0.100e-9)]
    n_vals = [1.246 + 0.001 * k for k in range(len(points))]
    for values, own_sfb, drift, ns in itertools.product(both_orders(vals), both_orders([3.68e-15, 1.29e-15, 1.11e-15]),
                                                        both_orders(drifts), both_orders(n_vals)):
        res = ring_results(values, {(pr.UNITS[0], pr.I_TOTALS[0]): drift})
        own = {None: 16.2e-15, **dict(zip(pr.UNITS, own_sfb))}
        n = dict(zip(points, ns))
        text = " ".join(pr.notes(res, {u: 2e-15 for u in pr.UNITS}, own, n))
        assert pick(text, r"at its worst ([\d.]+) x") == 3.4
        assert pick(text, r"up to ([\d.]+) t_d") == 1.42
        assert re.search(r"at its I_B, ([\d.]+)-([\d.]+);", text).groups() == ("1.246", "1.251")
        assert re.search(r"SFB ([\d.]+)-([\d.]+) fF", text).groups() == ("1.1", "3.7")
        assert re.search(r"stage ([\d.]+)-([\d.]+) nA at the start, ([\d.]+)-([\d.]+) nA at the run's end",
                         text).groups() == ("1.02", "1.06", "0.1", "0.104")
        assert f"At {max(pr.C_LS) * 1e15:g} fF" in text


def test_the_tiled_ring_s_node_c_is_stated_least_to_largest(tmp_path, monkeypatch):
    """pr.tiled_node_c on Magic netlists written here (C lines on the ring nodes and the cell's Z / Z_N), the
    values in both orders: '2.0-9.0 fF; ... 4.0-6.0 fF'."""
    from flow import tiles_extraction
    caps = [2.0 + 7.0 * k / (len(tiles_extraction.RING_NODES) - 1) for k in range(len(tiles_extraction.RING_NODES))]
    for ring in both_orders(caps):
        for cell in both_orders([4.0, 6.0]):
            tiles, own = tmp_path / "tiles.spice", tmp_path / "cell.spice"
            tiles.write_text("".join(f"C{k} {n} VSS {c}f\n" for k, (n, c) in enumerate(zip(tiles_extraction.RING_NODES, ring))))
            own.write_text(f"C0 Z VSS {cell[0]}f\nC1 Z_N VSS {cell[1]}f\n")
            monkeypatch.setattr(tiles_extraction, "extracted_netlist", lambda: str(tiles))
            monkeypatch.setattr(pr, "extracted_netlist", lambda name: str(own))
            assert pr.tiled_node_c() == "2.0-9.0 fF; on the separately extracted cell's output 4.0-6.0 fF"


def notes_gaps(text):
    """Where a ring report's notes are not its own tables' extremes (to their rounding): the worst fall / rise
    and the latest falling leg of the stage delay table's SFB rows, the n range of the gamma_d table, the C_L
    of 'At ... fF', the SFB own C range of the 'Own C:' list and each standing ring's end currents: [what]."""
    bad = []
    rows = pr.table(text, "Stage delay")
    sfb = [r for r in rows if r["stage"] != pr.FAMILY and r["T (us)"] != pr.STILL]
    worst = max(float(r["leg fall (ns)"]) / float(r["leg rise (ns)"]) for r in sfb)
    if abs(pick(text, r"at its worst ([\d.]+) x") - worst) > 0.051:
        bad.append("worst fall / rise")
    late = max(float(r["falling leg - zero (ns)"]) / float(r["t_d (ns)"]) for r in sfb)
    if abs(pick(text, r"up to ([\d.]+) t_d") - late) > 0.0051:
        bad.append("latest falling leg")
    ns = [float(r["n"]) for r in pr.table(text, "gamma_d")]
    if re.search(r"at its I_B, ([\d.]+)-([\d.]+);", text).groups() != (f"{min(ns):.3f}", f"{max(ns):.3f}"):
        bad.append("n range")
    if pick(text, r"At (\d+) fF and") != max(float(r["C_L (fF)"]) for r in rows):
        bad.append("largest C_L")
    own = [float(c) for name, c in re.findall(r"(stscl_mux2\w*) ([\d.]+) fF", text.split("Own C:", 1)[1].split(".\n")[0])
           if name != pr.FAMILY]
    if [float(x) for x in re.search(r"SFB ([\d.]+)-([\d.]+) fF", text).groups()] != pytest.approx([min(own), max(own)],
                                                                                               abs=0.051):
        bad.append("SFB own C range")
    for m in re.finditer(r"(stscl_mux2\w*) at (\d+) nA per stage.*?nA at the start, ([\d.]+)-([\d.]+) nA at the run's end",
                         text):
        ends = [float(r["I (nA)"]) for r in rows if r["stage"] == m.group(1) and r["I_total (nA)"] == m.group(2)
                and r["T (us)"] == pr.STILL]
        if [float(m.group(3)), float(m.group(4))] != pytest.approx([min(ends), max(ends)], rel=0.005):
            bad.append(f"{m.group(1)} {m.group(2)} nA end currents")
    return bad


def test_the_committed_ring_report_s_notes_are_its_tables_extremes():
    assert notes_gaps(open(pr.REPORT).read()) == []


def test_the_notes_check_fails_on_a_least_value_stated():
    """Damaged copies of reports/proof-ring.md, each note given its table's least value: each one told."""
    text = open(pr.REPORT).read()
    rows = pr.table(text, "Stage delay")
    sfb = [r for r in rows if r["stage"] != pr.FAMILY and r["T (us)"] != pr.STILL]
    least = min(float(r["leg fall (ns)"]) / float(r["leg rise (ns)"]) for r in sfb)
    damaged = {"worst fall / rise": re.sub(r"at its worst [\d.]+ x", f"at its worst {least:.1f} x", text),
               "latest falling leg": re.sub(r"up to [\d.]+ t_d", "up to 0.00 t_d", text),
               "largest C_L": re.sub(r"At \d+ fF and", f"At {min(float(r['C_L (fF)']) for r in rows):g} fF and", text),
               "SFB own C range": re.sub(r"SFB ([\d.]+)-([\d.]+) fF", r"SFB \1-\1 fF", text),
               "n range": re.sub(r"at its I_B, ([\d.]+)-([\d.]+);", r"at its I_B, \2-\2;", text),
               "stscl_mux2_sfb1_u10 1 nA end currents": re.sub(r"[\d.]+-([\d.]+) nA at the run's end",
                                                                r"0.05-\1 nA at the run's end", text)}
    for what, t in damaged.items():
        assert t != text and notes_gaps(t) == [what], what


# ---------------------------------------------------------------- verify/magic_extract.py
def test_a_node_named_twice_keeps_its_larger_resistance(tmp_path):
    """magic_extract.node_resistance on a .ext with Z's node line twice (1200 and 800 ohm), in both orders."""
    for rs in both_orders([1200, 800]):
        ext = tmp_path / "c.ext"
        ext.write_text("".join(f'node "Z" {r} 3.5 0 0 metal1 0 0\n' for r in rs) + 'node "A" 50 1 0 0 metal1 0 0\n')
        assert magic_extract.node_resistance(str(ext)) == {"Z": 1200.0, "A": 50.0}
