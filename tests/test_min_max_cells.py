"""Worst, least and greatest values of the cells' benches (issue 29): each max / min pick in the Liberty
re-simulation (flow/liberty_resim.py), the toggle-rate bench (flow/toggle_bench.py), the energy per
transition (flow/pdp.py) and the LEF pin-access bench (flow/lef_bench.py), each on synthetic unequal inputs
given in one order and then reversed, so that a min put for a max gives another figure. A figure that is
written is read back from the text written: the "liberty resim " rows of the one list (written by
flow.liberty_resim.main to a file under tmp_path), reports/toggle-rate.md's toggled input
(flow.toggle_rate.report), reports/pdp.md's own C (flow.pdp.report), reports/lef-pin-access.md's slowest
master (flow.lef_bench.report). No simulation: the re-simulated delays are given per state; the decks and
pins come from the extracted netlists (flow.extraction) of stscl_to_cmos, stscl_buf, stscl_mux2, stscl_bias.

  PYTHONPATH=.:tests build/venv/bin/python -m pytest tests/test_min_max_cells.py -q
"""
import re
import types

import numpy as np
import pytest

from flow import lef_bench, liberty_char as lc, liberty_resim as rs, liberty_write as lw, not_yet_met, pdp
from flow import toggle_bench as tb, toggle_rate as tr
from stscl import spec
from test_edges_cells import TABLE_NS, flat_libs  # noqa: F401 (a fixture)
from test_min_max import both_orders, pick


# ---------------------------------------------------------------- Liberty re-simulation (flow/liberty_resim.py)
TOL = spec.number("limits", "liberty_resim_tol")
at = lambda *ratios: [TABLE_NS * r for r in ratios]
# {cell: {edge: [delay (ns) in state B=0, B=1]}} against flat tables of TABLE_NS: edge_a's slowest state is
# off the table on both edges (its least is off too, by another figure); edge_b's slowest is within the
# tolerance and its least is not.
STATE_NS = {"edge_a": {"rise": at(1 + 3 * TOL, 1 - 2 * TOL), "fall": at(1 - 3 * TOL, 1 + 2 * TOL)},
            "edge_b": {"rise": at(1 + TOL / 2, 1 - 3 * TOL), "fall": at(1 - 3 * TOL, 1 + TOL / 2)}}


REPLACE = not_yet_met.replace       # the module's own, before a test redirects it


def written_resim_rows(monkeypatch, tmp_path, libs, states):
    """flow.liberty_resim.main on test_edges_cells' flat libraries, edge_a at the first corner and edge_b at
    the second, each re-simulated in `states` (its delays from STATE_NS, by B), its rows of the one list
    written to a file under tmp_path and read back: {figure: what is missing}."""
    path = str(tmp_path / "not-yet-met.md")
    monkeypatch.setattr(rs, "read_libs", lambda: libs)
    monkeypatch.setattr(rs, "plan", lambda: [(c, rs.CORNERS[k]) for k, c in enumerate(STATE_NS)])
    monkeypatch.setattr(rs, "states_of", lambda cell, related: list(states))
    monkeypatch.setattr(rs, "resimulate_state", lambda cell, corner, s, c, state, run: {
        e: ns[state["B"]] * 1e-9 for e, ns in STATE_NS[cell].items()})
    monkeypatch.setattr(rs.not_yet_met, "replace", lambda prefix, rows: REPLACE(prefix, rows, path=path))
    assert rs.main(["--jobs", "1"]) == 0
    return {f: m for f, _, m, _ in not_yet_met.rows(path)}


def test_resimulated_arc_is_the_slowest_state_as_written(monkeypatch, tmp_path, flat_libs):
    """flow.liberty_resim.worst (each edge's largest delay over the states), the states given B=0 first and
    then B=1 first, read back from the rows written: edge_a's rise and fall at their slowest state's delay;
    edge_b, whose slowest state is within the tolerance, no row."""
    for states in both_orders([{"B": 0}, {"B": 1}]):
        rows = written_resim_rows(monkeypatch, tmp_path, flat_libs, states)
        off = {e: f"{rs.PREFIX}edge_a {rs.CORNERS[0]} {e}" for e in ("rise", "fall")}
        assert sorted(rows) == sorted(off.values()), states
        for e, figure in off.items():
            assert pick(rows[figure], r"simulated ([\d.]+) ns") == pytest.approx(max(STATE_NS["edge_a"][e]), abs=0.05)


def tran_step(cell, tau):
    """The largest step (s) of the re-simulation deck's tran line of `cell` at a slew of 60 ns, the output
    time constant flow.liberty_char.tau taken as `tau`."""
    deck = rs.resim_deck(cell, rs.CORNERS[0], 60e-9, 5e-15, "A", {})
    return float(next(l for l in deck.splitlines() if l.startswith("tran ")).split()[4])


@pytest.mark.parametrize("tau", [1e-9, 1e-6])
def test_a_cmos_output_steps_at_most_2_ns(monkeypatch, tau):
    """The deck's largest step: a 400th of the hold h (= slew / 0.6 + 10 tau) on an STSCL output; on
    stscl_to_cmos's Y the lesser of that and 2 ns: with tau 1 ns (h 110 ns) 0.275 ns, with tau 1 us
    (h 10.1 us) 2 ns, where stscl_buf's Z steps 25.25 ns."""
    monkeypatch.setattr(lc, "tau", lambda load: tau)
    h = 60e-9 / 0.6 + 10 * tau
    assert tran_step("stscl_buf", tau) == pytest.approx(h / 400, rel=1e-5)
    assert tran_step("stscl_to_cmos", tau) == pytest.approx({1e-9: 0.275e-9, 1e-6: 2e-9}[tau], rel=1e-5)


# ---------------------------------------------------------------- toggle rate (flow/toggle_bench.py)
# delays (ns) of one input's arcs: (cell_rise rows, cell_fall rows). SPREAD: the largest single point of
# all (900 ns, on its fall edge alone) and the least (1 ns); MID: the middle of both; LOW: the least of both.
SPREAD = (["1, 2", "5, 10"], ["1, 50", "90, 900"])
MID = (["400, 450", "420, 480"], ["410, 460", "430, 500"])
LOW = (["100, 150", "120, 180"], ["110, 160", "130, 200"])


def delay_lib(cell, tables):
    """A parsed library: `cell`'s first output Z timed from each input {pin: (rise rows, fall rows)}."""
    def arc(pin, rise, fall):
        t = lambda e, rows: (f'cell_{e} (t) {{ index_1 ("10, 100"); index_2 ("0.002, 0.02"); values ('
                             + ", ".join(f'"{r}"' for r in rows) + "); }")
        return f'timing () {{ related_pin : "{pin}"; {t("rise", rise)} {t("fall", fall)} }}'
    arcs = " ".join(arc(p, *rf) for p, rf in tables.items())
    return lw.parse_liberty(f"library (slow) {{\ncell ({cell}) {{ pin (Z) {{ {arcs} }} }}\n}}\n")


def written_toggled(cell, lib):
    """flow.toggle_bench.stimulus's toggled input of `cell` on `lib`, as flow.toggle_rate.report writes it
    into reports/toggle-rate.md, read back (flow.toggle_rate.entries)."""
    stim = tb.stimulus(cell, lib)
    run = {"dc": 0.24, "f_toggle": 5e5, "f_pass": 4.9e5, "f_fail": 5.1e5, "limit": "swing", "runs": [],
           "seconds": 1.0, "stim": stim}
    text = tr.report({(cell, v): dict(run) for v in tr.VDDS}, "0" * 64)
    return {v: tr.entries(text)[(cell, v)]["toggled"] for v in tr.VDDS}


def test_the_toggled_input_is_the_one_of_the_largest_delay_as_written():
    """stscl_mux2 (inputs A, B, S): the input whose arcs hold the largest delay point (SPREAD: 900 ns, on
    its fall edge alone, its least point 1 ns) is toggled, the tables given to A, B, S in one order and
    then reversed: S, then A."""
    for tables, want in zip(both_orders([LOW, MID, SPREAD]), ("S", "A")):
        lib = delay_lib("stscl_mux2", dict(zip(("A", "B", "S"), tables)))
        assert tb.slowest_input("stscl_mux2", lib) == want
        assert written_toggled("stscl_mux2", lib) == {v: want for v in tr.VDDS}


def test_inputs_of_equal_largest_delay_toggle_the_first():
    """Two inputs of the same largest delay (the third less), in both orders: the first of them in the
    netlist's order."""
    for tables, want in zip(both_orders([MID, MID, LOW]), ("A", "B")):
        assert tb.slowest_input("stscl_mux2", delay_lib("stscl_mux2", dict(zip(("A", "B", "S"), tables)))) == want


def stepped_output(amplitudes, per):
    """(t, v) of a comb cell's output that flips at each input edge (each half period, from per / 4 on),
    its level in the k-th half period +-amplitudes[k] (the last len(amplitudes) half periods of the run)."""
    step = per / 2
    t_end = tb.PERIODS * per + per / 4
    t = np.linspace(0.0, t_end, 200001)
    k = np.floor((t - per / 4) / step).astype(int)           # the half period a time falls in
    first = int(round((t_end - per / 4) / step)) - len(amplitudes)
    amp = np.asarray(amplitudes)[np.clip(k - first, 0, len(amplitudes) - 1)]
    return t, np.where(k % 2 == 0, amp, -amp)


def test_a_runs_low_is_the_least_sample_of_the_last_window():
    """Bench.measure's low (the cached run's least settled sample: build/toggle_rate/<cell>_<VDD>.json) on
    an output whose level grows, then shrinks, over the last window's half periods: the least of them;
    its swing the mean."""
    per = 1 / 5e5
    n = 2 * tb.WINDOW                                        # samples a window: two a period (comb)
    bench = types.SimpleNamespace(stim={"kind": "comb"})
    window = [0.20 + 0.01 * k for k in range(n)]
    for last in both_orders(window):
        r = tb.Bench.measure(bench, *stepped_output([0.22] * n + last, per), per)
        assert r["toggles"] and r["low"] == pytest.approx(0.20) and r["swing"] == pytest.approx(np.mean(window))


# ---------------------------------------------------------------- energy per transition (flow/pdp.py)
def cap_row(lab, wire, junction, total):
    """One row of flow.output_cap.measure: (label, node, wire F, junction F, total F, level V)."""
    return (lab, lab.lower(), wire, junction, total, 0.46)


# own C of each output (fF), unequal: a plain output's AC total; an SFB output's wire + junction (its core
# node, larger, is not the output's)
PLAIN = [cap_row("Z", 0.9e-15, 2.0e-15, 12.20e-15), cap_row("Z_N", 0.9e-15, 2.0e-15, 11.35e-15)]
SFB = [cap_row("Z", 0.40e-15, 0.32e-15, None), cap_row("Z_N", 0.55e-15, 0.54e-15, None),
       cap_row("core node (follower to Z)", 1e-15, 3e-15, 9e-15)]


def written_own_c(cells):
    """reports/pdp.md's own C column (fF), as flow.pdp.report writes it from flow.pdp.own_c of each cell's
    cap rows, read back: {cell: fF}."""
    res = {(n, c): {"t_d": 400e-9, "I": 10e-9, "E": 2.8e-15, "swing": 0.246} for n in cells for c in pdp.C_LS}
    text = pdp.report(res, {n: pdp.own_c(rows) for n, rows in cells.items()})
    cols = lambda l: [x.strip() for x in l.strip("|").split("|")]
    return {cols(l)[0]: float(cols(l)[2]) for l in text.splitlines() if l.startswith("| stscl_")}


def test_own_c_is_the_larger_output_as_written():
    """flow.pdp.own_c on Z and Z_N given one way then reversed, written in reports/pdp.md's own C column:
    stscl_buf 12.20 fF (its AC totals), stscl_buf_sfb1 1.09 fF (Z_N's wire + junction)."""
    for plain, sfb in zip(both_orders(PLAIN), both_orders(SFB[:2])):
        assert written_own_c({"stscl_buf": plain, "stscl_buf_sfb1": sfb + SFB[2:]}) == \
            {"stscl_buf": 12.20, "stscl_buf_sfb1": 1.09}


# ---------------------------------------------------------------- pin access (flow/lef_bench.py)
def bench_result(master, seconds):
    return {"master": master, "seconds": seconds, "aps": {"A": 3, "Z": 2},
            "stats": {"stdCellGenAp": 9, "stdCellValidPlanarAp": 5, "stdCellValidViaAp": 4, "stdCellPinNoAp": 0}}


def test_the_slowest_master_is_the_one_of_the_most_seconds_as_written(tmp_path):
    """flow.lef_bench.report's "slowest" line on three masters (0.41, 2.57, 1.13 s), given one way then
    reversed, read back from the text written: stscl_dff 2.57 s."""
    lef = tmp_path / "cells.lef"
    lef.write_text("VERSION 5.8 ;\n")
    results = [bench_result("stscl_buf", 0.41), bench_result("stscl_dff", 2.57), bench_result("stscl_mux2", 1.13)]
    for given in both_orders(results):
        text = lef_bench.report(given, str(lef))
        m = re.search(r"slowest (\S+) ([\d.]+) s", text)
        assert m and (m.group(1), float(m.group(2))) == ("stscl_dff", 2.57), text
