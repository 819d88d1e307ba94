"""Worst, least and greatest values of the supply studies, and the routed block's drivers on inputs that are
missing, cut short or garbled (issue 29).

  flow/proof_supply.py (measure_ours, measure_kit, figures, didt, cycle) and flow/block_supply.py (measure,
    events, cycle, the largest net RC of section): each max / min on synthetic unequal inputs given in one
    order and then in the other, so that a min put for a max (or the first item for the last) gives another
    figure; each figure the report prints read back from the text written (reports/proof-supply.md by
    ps.report, its routed block's section by bsu.section). ngspice is not run: each measurement reads a
    table written here into its run folder (wrdata's form: every vector piecewise linear between corners).
  verify/pdn_overlap.py (pdn_shapes.txt, placement.txt), verify/row_pdn.py (the library GDS),
    flow/orfs_run.py's readers (checks.txt with check_placement, antennas and the power grid, 5_2_route.log,
    6_report.json, the stage logs) and flow/block_timing.py's (OpenSTA's output, a Liberty's header): each
    input emptied, cut short, a part of it removed or a line garbled is an error naming what is missing.
No simulation, no OpenROAD.

  PYTHONPATH=.:tests build/venv/bin/python -m pytest tests/test_garbled_block.py -q
"""
import itertools
import json
import os
import re
from types import SimpleNamespace

import klayout.db as db
import numpy as np
import pytest

from flow import block_spice, block_timing, orfs_run
from flow import block_supply as bsu
from flow import proof_supply as ps
from sizing.replica_bias import sizing
from stscl import gds
from stscl.layers import LAYERS
from test_edges_block import CHECKS, MASTER, OURS, block_verdict, master_gds, report_json, route_log  # noqa: F401
from verify import pdn_overlap, row_pdn

NS = 1e-9


def both_orders(xs):
    """The items as given and reversed."""
    return [list(xs), list(reversed(xs))]


def write_table(run_dir, columns):
    """run_dir/wave.txt as ngspice's wrdata writes it (wr_singlescale, wr_vecnames) of columns {vector:
    [(t, value)]}: each vector linear between its corners, all sampled at every corner's time."""
    t = np.array(sorted({x for pts in columns.values() for x, _ in pts}))
    data = [t] + [np.interp(t, *zip(*sorted(pts))) for pts in columns.values()]
    os.makedirs(run_dir, exist_ok=True)
    np.savetxt(os.path.join(run_dir, "wave.txt"), np.column_stack(data), fmt="%.17g",
               header=" ".join(["time", *columns]), comments="")
    return str(run_dir)


def triangle(at, height, rise, base=0.0):
    """Corners of a triangle of height over base, rising for rise from at and falling as long."""
    return [(at, base), (at + rise, base + height), (at + 2 * rise, base)]


def table(text, heading):
    """[{column: cell}] of the first table after heading."""
    lines = text.split(heading, 1)[1].splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith("|"))
    rows = list(itertools.takewhile(lambda line: line.startswith("|"), lines[start:]))
    cells = [[c.strip() for c in row.strip()[1:-1].split("|")] for row in rows]
    return [dict(zip(cells[0], c)) for c in cells[2:]]


def check_value(text, label):
    """The value of the row of a | check | value | table labelled label."""
    line = next(line for line in text.splitlines() if line.startswith(f"| {label} | "))
    return line[len(label) + 5:-2]


@pytest.fixture
def no_ngspice(monkeypatch):
    """flow.proof_supply with no deck written and ngspice not run: each measurement reads the table in its
    run folder."""
    for name in ("ours_deck", "kit_deck", "kit_rate_deck"):
        monkeypatch.setattr(ps, name, lambda *a, **k: "")
    monkeypatch.setattr(ps, "ngspice", lambda *a, **k: "")


# ================================================================ the cells' study (flow/proof_supply.py)
OURS_AT = ps.SLOW_POINT         # stscl_buf at 0.7 V: its row in the tables of ours and in "Own against coupled"
KIT_CELL = "sg13g2_mux2_1"      # a kit cell with three input sources (S, A0, A1)
I0, OWN = 20e-9, 0.2e-9         # ours: the current between features; its own triangle after each edge (A)


def ours_table(run_dir, bumps=(3e-9, 5e-9), gap=0.1e-9, after=0.1e-9, stims=(2e-9, 3e-9), swings=(0.20, 0.25)):
    """stscl_buf's run: I (-i(vdut)) at I0 with, after each input edge k of the measured cycle, a triangle of
    bumps[k] rising over 1 ns from 1 ns on (inside what the edge couples in) and one of OWN 6 ns on (its own);
    a triangle of gap rising over 100 ns between the cycle's start and the first edge, one of after between the
    last edge's window and the cycle's end; i(v_a) and i(v_a_n) peaking at stims; |Z - Z_N| swings[k] before
    edge k. The bias cell draws a constant 100 nA."""
    t0, t1 = ps.span("buf")
    edges = [e for e in ps.all_edges("buf") if t0 <= e < t1]
    vdd, end = OURS_AT[1], t1 + 1e-6
    cur = [(0, I0), (end, I0)]
    for e, h in zip(edges, bumps):
        cur += triangle(e + NS, h, NS, I0) + triangle(e + 6 * NS, OWN, NS, I0)
    cur += triangle((t0 + edges[0]) / 2 - 100 * NS, gap, 100 * NS, I0)
    cur += triangle((edges[-1] + ps.OURS.window + t1) / 2 - 100 * NS, after, 100 * NS, I0)
    stim = {f"i(v_a{s})": [(0, 0), (end, 0)] + triangle(edges[0] + 0.2 * NS, p, 0.3 * NS)
            for s, p in zip(("", "_n"), stims)}
    z_n = [(0, vdd - swings[0]), (edges[0] - NS, vdd - swings[0]), (edges[0] + 1e-6, vdd - swings[1]),
           (end, vdd - swings[1])]
    return write_table(run_dir, {"i(vdut)": [(t, -i) for t, i in cur], "i(vbias)": [(0, -1e-7), (end, -1e-7)],
                                 **stim, "v(z)": [(0, vdd), (end, vdd)], "v(z_n)": z_n})


def kit_tables(run_dir, quiet=(1e-4, 3e-4), rail=(0.01, 0.02), ramps=(100e-12, 200e-12), stims=(1e-6, 2e-6, 3e-6)):
    """sg13g2_mux2_1's two runs. At KIT_FAST_PERIOD: I (-i(vdut)) peaks at 10 uA 0.1 ns after each edge k of
    the measured cycle and holds quiet[k] of it through the window's end; X sits rail[0] x VDD above VSS
    before the first edge, rises from VSS to VDD over ramps[0] from 0.1 ns after it, sits rail[1] x VDD
    below VDD before the second and falls over ramps[1]; i(v_s), i(v_a0), i(v_a1) peak at stims. At RATE
    (run_dir + "_rate"): 1 nA with a triangle of 2 nA after each edge."""
    t0, t1 = ps.span("mux2", ps.KIT_FAST_PERIOD)
    e1, e2 = [e for e in ps.all_edges("mux2", ps.KIT_FAST_PERIOD) if t0 <= e < t1]
    vdd, peak, end = ps.KIT_VDD, 10e-6, t1 + 10 * NS
    cur = [(0, 0), (end, 0)]
    for e, q in ((e1, quiet[0]), (e2, quiet[1])):
        cur += [(e, 0), (e + 0.1 * NS, peak), (e + 0.5 * NS, q * peak), (e + 1.4 * NS, q * peak), (e + 1.5 * NS, 0)]
    lo, hi = rail[0] * vdd, vdd - rail[1] * vdd
    x = [(0, lo), (e1 - 0.1 * NS, lo), (e1, 0), (e1 + 0.1 * NS, 0), (e1 + 0.1 * NS + ramps[0], vdd),
         (e1 + NS, vdd), (e2 - NS, hi), (e2 - 0.1 * NS, hi), (e2, vdd), (e2 + 0.1 * NS, vdd),
         (e2 + 0.1 * NS + ramps[1], 0), (end, 0)]
    stim = {f"i(v_{p})": [(0, 0), (end, 0)] + triangle(e1 + 0.02 * NS, s, 0.02 * NS)
            for p, s in zip(("s", "a0", "a1"), stims)}
    write_table(run_dir, {"i(vdut)": [(t, -i) for t, i in cur], **stim, "v(x)": x})
    r0, r1 = ps.span("mux2")
    rate = [(0, 1e-9), (r1 + 1e-6, 1e-9)]
    for e in [e for e in ps.all_edges("mux2") if r0 <= e < r1]:
        rate += triangle(e + NS, 2e-9, NS, 1e-9)
    write_table(f"{run_dir}_rate", {"i(vdut)": [(t, -i) for t, i in rate], "v(x)": [(0, 0), (r1 + 1e-6, 0)]})
    return str(run_dir)


def figs(x):
    return {"pp": x, "didt": x / NS, "mean": x, "peak": x}


def study(measured):
    """ps.run's result: every point of ours and of the kit at made-up figures, measured {(name, vdd): result}
    in their place (at the step and at step / REFINE alike)."""
    ours = {"whole": figs(1e-9), "own": figs(1e-9), "with_bias": figs(1e-9), "coupled_pp": 1e-9, "coupled_didt": 1.0,
            "bias_pp": 1e-9, "bias_didt": 1.0, "stim_peak": 1e-9, "swing_min": sizing()["V_SW"]}
    kit = {"whole": figs(1e-6), "mean_rate": 1e-8, "pp_rate": 1e-6, "stim_peak": 1e-6, "out_edge": 1e-10,
           "quiet": 1e-4, "rail_miss": 1e-2}
    points = [(c, v, ours) for c, _ in ps.PAIRS for v in ps.VDDS] + [(k, ps.KIT_VDD, kit) for _, k in ps.PAIRS]
    res = {}
    for name, vdd, r in points:
        res[(name, vdd, 1)] = res[(name, vdd, ps.REFINE)] = measured.get((name, vdd), r)
    res[(*ps.SLOW_POINT, "slow")] = res[(*ps.SLOW_POINT, 1)]
    return res


def written(measured):
    """reports/proof-supply.md as ps.report writes it of study(measured)."""
    return ps.report(study(measured), digest="0" * 64)


def ours_written(tmp_path, **wave):
    """(our row of the table of ours, our row of "Own against coupled") as written, of ours_table(**wave)."""
    r = ps.measure_ours(*OURS_AT, run_dir=ours_table(tmp_path / "ours", **wave))
    text = written({OURS_AT: r})
    coupled = table(text, "## Own against coupled")[0]
    assert coupled["input edge (ns)"] == f"{ps.OURS.edge / NS:g}"
    return ps.reported(text)[OURS_AT], {k: float(v) for k, v in coupled.items()}


def test_ours_in_an_edge_is_the_larger_edge_in_both_orders(tmp_path, no_ngspice):
    """Triangles of 3 and 5 nA inside the two input edges of the measured cycle, each order: I_pp in an edge,
    I_pp and di/dt in an edge as written are the 5 nA one's."""
    for bumps in both_orders([3e-9, 5e-9]):
        row, coupled = ours_written(tmp_path / str(bumps[0]), bumps=bumps)
        assert (row["I_pp in an edge (nA)"], row["I_pp (nA)"]) == (5.0, 5.0), bumps
        assert coupled["di/dt in an edge (A/s)"] == pytest.approx(5.0, rel=1e-3), bumps


@pytest.mark.parametrize("slopes", list(itertools.permutations([1.0, 2.0, 4.0])))
def test_ours_di_dt_is_the_steepest_inside_between_or_after_the_windows(tmp_path, no_ngspice, slopes):
    """The steepest slope of I (4 A/s) in an edge's window, between the cycle's start and the first window, or
    after the last, the other two places at 1 and 2 A/s in either order: di/dt as written is 4 A/s."""
    inside, gap, after = slopes
    row, _ = ours_written(tmp_path, bumps=(inside * NS, inside * NS / 2), gap=gap * 100 * NS, after=after * 100 * NS)
    assert row["di/dt (A/s)"] == pytest.approx(4.0, rel=1e-3)


def test_ours_inputs_peak_is_the_larger_source_in_both_orders(tmp_path, no_ngspice):
    for stims in both_orders([2e-9, 3e-9]):
        row, _ = ours_written(tmp_path / str(stims[0]), stims=stims)
        assert row["inputs' peak (nA)"] == 3.0, stims


def test_ours_swing_is_the_smaller_before_either_edge(tmp_path, no_ngspice):
    """|Z - Z_N| 200 and 250 mV before the two edges, each order: the swing written is 200 mV."""
    for swings in both_orders([0.20, 0.25]):
        row, _ = ours_written(tmp_path / str(swings[0]), swings=swings)
        assert row["swing before an edge, min (mV)"] == 200.0, swings


def kit_written(tmp_path, **wave):
    """The kit cell's row of the kit's table as written, of kit_tables(**wave)."""
    r = ps.measure_kit(KIT_CELL, 1, run_dir=kit_tables(tmp_path / "kit", **wave))
    return ps.reported(written({(KIT_CELL, ps.KIT_VDD): r}))[(KIT_CELL, ps.KIT_VDD)]


def test_kit_settling_rail_and_output_edge_are_the_worse_edges_in_both_orders(tmp_path, no_ngspice):
    """Its current at the windows' ends 1e-4 and 3e-4 of its peak, its output 0.01 and 0.02 VDD from a rail
    before the edges, its output edges 100 and 200 ps long (10-90 %: 80 and 160 ps), each pair in each order:
    3e-4, 0.02 and 160 ps written; I_pp 10 uA."""
    for k, (quiet, rail, ramps) in enumerate(zip(both_orders([1e-4, 3e-4]), both_orders([0.01, 0.02]),
                                                 both_orders([100e-12, 200e-12]))):
        row = kit_written(tmp_path / str(k), quiet=quiet, rail=rail, ramps=ramps)
        assert row["I at a window's end / peak"] == 3e-4, quiet
        assert row["output from its rail before an edge (/ VDD)"] == 0.02, rail
        assert row["output 10-90 % (ps)"] == 160, ramps
        assert row["I_pp (uA)"] == 10.0


def test_kit_inputs_peak_is_the_largest_source_in_both_orders(tmp_path, no_ngspice):
    for k, stims in enumerate(both_orders([1e-6, 2e-6, 3e-6])):
        assert kit_written(tmp_path / str(k), stims=stims)["inputs' peak (uA)"] == 3.0, stims


def test_the_cycle_is_the_longest_toggle_in_both_orders(monkeypatch):
    """ps.cycle / ps.span of a family whose pins toggle every 1 and every 2 periods, in each order: 2."""
    for order in both_orders([("A", ("A", ("toggle", 0.25, 1))), ("B", ("B", ("toggle", 1.0, 2)))]):
        monkeypatch.setattr(ps, "STIMULI", {"buf": dict(order)})
        t0, t1 = ps.span("buf")
        assert ps.cycle("buf") == 2 and t1 - t0 == pytest.approx(2 * ps.PERIOD), order


# ================================================================ the routed block's study (flow/block_supply.py)
DIFF = [("u1", "Z", "Z_N", "u1_z", "u1_zn"), ("u2", "Q", "Q_N", "u2_q", "u2_qn")]     # probes(): ours
CMOS = [("x1", "X", "x1_x"), ("x2", "Q", "x2_q")]                                   # probes(): CMOS outputs
B_I0, B_PEAK = 100e-9, 10e-6


def block_windows():
    """Two CMOS windows, 2 ns from the first two clock edges of the measured cycle."""
    t0, t1 = bsu.span()
    return [(e, e + 2 * NS) for e in bsu.input_edges("clk") if t0 <= e < t1][:2]


def block_table(run_dir, bumps=(3e-9, 5e-9), quiet=(2e-3, 5e-3), stims=(1e-6, 2e-6, 3e-6), swings=(0.20, 0.25),
                rail=(0.01, 0.02)):
    """The routed block's run: the STSCL part at B_I0 with a triangle of bumps[k] 0.5 ns into CMOS window k and
    one of 1 nA 100 ns after it (its own); the CMOS part peaking at B_PEAK 0.2 ns into window k and at quiet[k]
    of it at the window's end; the inputs' sources peaking at stims; u1's and u2's |Z - Z_N| swings; the
    CMOS outputs x1 rail[0] x VDD above VSS, x2 rail[1] x VDD below VDD."""
    end, vdd = bsu.span()[1] + 1e-6, bsu.VDD
    stscl, cmos = [(0, B_I0), (end, B_I0)], [(0, 0), (end, 0)]
    for (a, z), h, q in zip(block_windows(), bumps, quiet):
        stscl += triangle(a + 0.5 * NS, h, 0.5 * NS, B_I0) + triangle(a + 100 * NS, 1e-9, 100 * NS, B_I0)
        cmos += [(a, 0), (a + 0.2 * NS, B_PEAK), (a + NS, q * B_PEAK), (z + 0.5 * NS, q * B_PEAK), (z + NS, 0)]
    first = block_windows()[0][0]
    cols = {"i(vstscl)": [(t, -i) for t, i in stscl], "i(vcmos)": [(t, -i) for t, i in cmos]}
    cols.update({f"i(v_{p})": [(0, 0), (end, 0)] + triangle(first + 0.02 * NS, s, 0.02 * NS)
                 for p, s in zip(bsu.STIMULI, stims)})
    for (_, _, _, p, n), sw in zip(DIFF, swings):
        cols.update({f"v({p})": [(0, vdd), (end, vdd)], f"v({n})": [(0, vdd - sw), (end, vdd - sw)]})
    for (_, _, n), v in zip(CMOS, (rail[0] * vdd, vdd - rail[1] * vdd)):
        cols[f"v({n})"] = [(0, v), (end, v)]
    return write_table(run_dir, cols)


def routed_block(rc=(30e-12, 50e-12)):
    """A block_spice.Block of two of ours and two kit cells, nets n1 and n2 of R x C rc[0] and rc[1]."""
    inst = [block_spice.Instance(u, "stscl_buf", "stscl", {}) for u, *_ in DIFF]
    inst += [block_spice.Instance(x, "sg13g2_buf_1", "cmos", {}) for x, *_ in CMOS]
    nets = {f"n{k}": SimpleNamespace(name=f"n{k}", res=[("a", "b", 1e3)], total_c=x / 1e3, caps=[("a", None, x / 1e3)])
            for k, x in enumerate(rc, 1)}
    return SimpleNamespace(top="nimble_block", ports=[], instances=inst, left_out={}, nets=nets)


def section_written(tmp_path, monkeypatch, rc=(30e-12, 50e-12), **wave):
    """The routed block's section as bsu.section writes it of bsu.measure on block_table(**wave)."""
    path = block_table(tmp_path / "block", **wave)
    monkeypatch.setattr(bsu, "simulate", lambda *a, **k: ps.read_table(os.path.join(path, "wave.txt")))
    monkeypatch.setattr(bsu, "probes", lambda b: (DIFF, CMOS))
    r = bsu.measure(None, block_windows(), run_dir=path)
    res = {1: r, bsu.CHECK: r, "op": {"stscl": B_I0, "cmos": 1e-9, "block": B_I0 + 1e-9}}
    return bsu.section(routed_block(rc), block_windows(), res, digest="0" * 64)


def test_block_in_a_window_settling_and_inputs_are_the_larger_in_both_orders(tmp_path, monkeypatch):
    """STSCL triangles of 3 and 5 nA in the two CMOS windows, the CMOS part at 2e-3 and 5e-3 of its peak at
    their ends, inputs peaking at 1, 2, 3 uA, each in each order: 5 nA, 5e-3 (at the end of its window, in the
    settling failure) and 3 uA written; the STSCL part's I_pp 5 nA."""
    label = f"STSCL part: largest I_pp inside a window and {bsu.COUPLED_AFTER / NS:g} ns after (A)"
    for k, (bumps, quiet, stims) in enumerate(zip(both_orders([3e-9, 5e-9]), both_orders([2e-3, 5e-3]),
                                                  both_orders([1e-6, 2e-6, 3e-6]))):
        text = section_written(tmp_path / str(k), monkeypatch, bumps=bumps, quiet=quiet, stims=stims)
        assert float(check_value(text, label)) == 5e-9, bumps
        assert bsu.reported(text)[0][bsu.PART_NAMES["stscl"]]["I_pp (A)"] == 5e-9, bumps
        assert float(check_value(text, "the CMOS part's current at a window's end / its peak, largest")) == 5e-3
        z = block_windows()[quiet.index(5e-3)][1]
        assert f"at a window's end 0.005 of its peak (at {z * 1e6:.4g} us)" in text, quiet
        assert float(check_value(text, "inputs' peak current (A)")) == 3e-6, stims


def test_block_swing_and_rail_are_the_worse_output_in_both_orders(tmp_path, monkeypatch):
    """u1 / u2 at |Z - Z_N| 200 and 250 mV, x1 / x2 0.01 and 0.02 VDD from their rails, each order: 200 mV
    with the instance that has it, and 0.02, written."""
    for k, (swings, rail) in enumerate(zip(both_orders([0.20, 0.25]), both_orders([0.01, 0.02]))):
        text = section_written(tmp_path / str(k), monkeypatch, swings=swings, rail=rail)
        where = "u1 Z/Z_N" if swings[0] < swings[1] else "u2 Q/Q_N"
        assert check_value(text, "smallest |Z - Z_N| of ours before a clock edge (mV)") == f"200 ({where})"
        label = "a CMOS output's largest distance from its rail before a clock edge (/ VDD)"
        assert float(check_value(text, label)) == 0.02, rail


def test_block_largest_net_rc_and_cycle_in_both_orders(tmp_path, monkeypatch):
    """Nets of R x C 30 and 50 ps, each order: 50 ps and its net written; the stimulus' pins in the given order
    and reversed (clk every period, din and sel every 2): a measured cycle of 2 periods written."""
    for k, (rc, stim) in enumerate(zip(both_orders([30e-12, 50e-12]), both_orders(list(bsu.STIMULI.items())))):
        monkeypatch.setattr(bsu, "STIMULI", dict(stim))
        text = section_written(tmp_path / str(k), monkeypatch, rc=rc)
        got = re.search(r"resistors times its C: (\d+) ps, (\w+)\)", text)
        assert got.groups() == ("50", f"n{rc.index(50e-12) + 1}"), rc
        assert "The measured cycle: 2 clock periods" in text, stim


def test_cmos_windows_are_events_above_event_of_the_largest_merged_to_the_latest_end():
    """bsu.events on a CMOS current with a ramp at slope S and one at EVENT / 2 of it between input edges
    (each order), and ramps at slope S inside an input edge's span and running past it: the S ramp is a
    window and the other not; a span inside an input edge's keeps that edge's end, one past it extends it."""
    t0, t1 = bsu.span()
    clk = [e for e in bsu.input_edges("clk") if t0 <= e < t1]
    slope, between = 1e-3, [(clk[0] + clk[1]) / 2, (clk[1] + clk[2]) / 2]     # A/s; away from input edges
    inside, past = (clk[2] + 0.02 * NS, clk[2] + 0.05 * NS), (clk[3] + 0.3 * NS, clk[3] + 0.4 * NS)
    for k, (big, small) in enumerate(both_orders(between)):
        ramps = [(big, big + NS, slope), (small, small + NS, slope * bsu.EVENT / 2), (*inside, slope), (*past, slope)]
        pts, level = [(t0 - NS, 0.0)], 0.0
        for a, z, s in sorted(ramps):
            pts += [(a, level), (z, level + s * (z - a))]
            level += s * (z - a)
        pts.append((t1, level))
        t, i = (np.array(x) for x in zip(*pts))
        got = bsu.events(t, i, t0, t1)
        assert any(a == pytest.approx(big - bsu.PAD_BEFORE) and z == pytest.approx(big + NS + bsu.PAD_AFTER)
                   for a, z in got), (k, got)
        assert not any(a <= small <= z for a, z in got), (k, got)
        assert any(z == pytest.approx(clk[2] + bsu.KIT_EDGE + bsu.PAD_AFTER, abs=1e-15) for _, z in got), got
        assert any(z == pytest.approx(past[1] + bsu.PAD_AFTER, abs=1e-15) for _, z in got), got


# ================================================================ the PDN over our cells (verify/pdn_overlap.py)
PLACEMENT = f"u0 {MASTER} 0 0 R0\nu1 {MASTER} 20000 0 MX\n"
# each supply on our rail of its own net (Metal1), a via and a strap above (no finding)
PDN_SHAPES = "".join(f"{net} {layer} {box.left} {box.bottom} {box.right} {box.top}\n"
                     for net, layer, box in [("VDD", "Metal1", OURS["VDD"][1]), ("VSS", "Metal1", OURS["VSS"][1]),
                                             ("VDD", "Via1", OURS["VDD"][1]), ("VSS", "TopMetal1", OURS["VSS"][1])])


def checks_dir(tmp_path, pdn=PDN_SHAPES, placement=PLACEMENT):
    """A checks folder as block/checks.tcl writes it (a file given as None is not written)."""
    d = tmp_path / "checks"
    d.mkdir()
    for name, text in (("pdn_shapes.txt", pdn), ("placement.txt", placement)):
        if text is not None:
            (d / name).write_text(text)
    return str(d)


def lines_without(text, start):
    return "".join(line for line in text.splitlines(True) if not line.startswith(start))


PDN_GARBLED = {     # case: (pdn_shapes.txt, placement.txt, what the error names)
    "pdn_shapes.txt missing": (None, PLACEMENT, "pdn_shapes.txt"),
    "pdn_shapes.txt empty": ("", PLACEMENT, "pdn_shapes.txt is empty"),
    "pdn_shapes.txt cut in its last line": (PDN_SHAPES[:-2], PLACEMENT, "pdn_shapes.txt is cut short"),
    "no VSS shape": (lines_without(PDN_SHAPES, "VSS"), PLACEMENT, "no PDN shape of VSS on Metal1-Metal5"),
    "no VDD shape on our metals": (lines_without(PDN_SHAPES, "VDD Metal1"), PLACEMENT, "no PDN shape of VDD"),
    "a line of five fields": (PDN_SHAPES.replace(" 3880\n", "\n", 1), PLACEMENT, "line 1: 'VDD Metal1 0 3680 4000'"),
    "a coordinate not an integer": (PDN_SHAPES.replace(" 3680 ", " 3680.5 ", 1), PLACEMENT,
                                    "line 1: '0 3680.5 4000 3880' is not integers"),
    "a layer not of the kit": (PDN_SHAPES.replace("VSS Metal1", "VSS Metal7"), PLACEMENT, "line 2: 'VSS Metal7"),
    "a net not a supply": (PDN_SHAPES.replace("VDD Via1", "VCC Via1"), PLACEMENT, "line 3: 'VCC Via1"),
    "placement.txt missing": (PDN_SHAPES, None, "placement.txt"),
    "placement.txt empty": (PDN_SHAPES, "", "placement.txt is empty"),
    "placement.txt cut in its last line": (PDN_SHAPES, PLACEMENT[:-1], "placement.txt is cut short"),
    "a placement without its orientation": (PDN_SHAPES, PLACEMENT.replace(" MX\n", "\n"),
                                            "line 2: 'u1 stscl_edge 20000 0'"),
    "an orientation unknown": (PDN_SHAPES, PLACEMENT.replace(" MX\n", " M45\n"), "line 2: 'u1 stscl_edge 20000 0 M45'"),
    "a coordinate garbled": (PDN_SHAPES, PLACEMENT.replace(" 20000 ", " 2OOOO "), "line 2: '2OOOO 0' is not integers"),
    "a master not in the library": (PDN_SHAPES, PLACEMENT.replace(f"u1 {MASTER}", "u1 stscl_gone"),
                                    "stscl_gone is not in"),
}


def test_pdn_files_as_written_read_clean(tmp_path, master_gds):
    assert pdn_overlap.check(master_gds, checks_dir(tmp_path)) == []


@pytest.mark.parametrize("case", list(PDN_GARBLED))
def test_garbled_pdn_files_are_an_error(tmp_path, master_gds, case):
    pdn, placement, what = PDN_GARBLED[case]
    with pytest.raises((pdn_overlap.InputError, OSError, KeyError), match=re.escape(what)):
        pdn_overlap.check(master_gds, checks_dir(tmp_path, pdn, placement))


# ================================================================ the row check (verify/row_pdn.py)
def one_cell_gds(tmp_path, name="stscl_drawn", drawn=True):
    """A GDS of one cell, a Metal1 box in it (none when not drawn)."""
    layout = gds.new_layout()
    cell = layout.create_cell(name)
    if drawn:
        cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.Box(0, 1000, 500, 1200))
    path = str(tmp_path / f"{name}.gds")
    layout.write(path)
    return path


def test_a_drawn_cell_reads_clean(tmp_path):
    assert row_pdn.check_gds(one_cell_gds(tmp_path)) == []


def test_a_layout_without_a_cell_is_an_error(tmp_path):
    path = str(tmp_path / "none.gds")
    gds.new_layout().write(path)
    with pytest.raises(row_pdn.InputError, match="holds no cell"):
        row_pdn.check_gds(path)
    with pytest.raises(row_pdn.InputError, match="holds no cell"):
        row_pdn.main([path])


def test_a_cell_that_draws_nothing_is_an_error(tmp_path):
    with pytest.raises(row_pdn.InputError, match="stscl_blank draws nothing"):
        row_pdn.check_gds(one_cell_gds(tmp_path, "stscl_blank", drawn=False))


def test_a_cell_asked_for_and_missing_is_an_error(tmp_path):
    with pytest.raises(row_pdn.InputError, match="no top cell stscl_gone"):
        row_pdn.check_gds(one_cell_gds(tmp_path), cells=["stscl_drawn", "stscl_gone"])


@pytest.mark.parametrize("cut", [0, 0.5])
def test_a_gds_empty_or_cut_short_is_an_error(tmp_path, cut):
    """KLayout refuses a GDS of no byte (unknown format) or cut in half (end of file), naming the file."""
    path = one_cell_gds(tmp_path)
    data = open(path, "rb").read()
    open(path, "wb").write(data[:int(len(data) * cut)])
    with pytest.raises(RuntimeError, match="stscl_drawn.gds"):
        row_pdn.check_gds(path)


# ================================================================ ORFS's reports and logs (flow/orfs_run.py)
CHECKS_TXT = "".join(f"{k} {v}\n" for k, v in CHECKS.items())
REPORT = json.dumps(report_json(0, 0))


def design(tmp_path, checks=None, route=None, report=None, stages=None):
    """An orfs_run.Design whose checks.txt (CHECKS), 5_2_route.log (route_log((0,))), 6_report.json
    (report_json(0, 0)) and stage logs {name: text} are as the flow writes them unless given (None: as
    written; False: no file)."""
    d = orfs_run.Design("nimble_block", "config.mk", str(tmp_path / "block"))
    os.makedirs(d.logs)
    os.makedirs(d.checks_dir)
    files = {os.path.join(d.checks_dir, "checks.txt"): CHECKS_TXT,
             os.path.join(d.logs, "5_2_route.log"): route_log((0,)) + "Elapsed time: 0:30.73[h:]min:sec.\n",
             os.path.join(d.logs, "6_report.json"): REPORT}
    for (path, text), given in zip(list(files.items()), (checks, route, report)):
        if given is not False:
            open(path, "w").write(text if given is None else given)
    for name, text in (stages or {"1_synth": "Elapsed time: 0:00.39[h:]min:sec.\n"}).items():
        open(os.path.join(d.logs, f"{name}.log"), "w").write(text)
    return d


CHECKS_GARBLED = {      # case: (checks.txt, what the error names)
    "empty": ("", "states no die_um, core_um, check_placement"),
    "cut in its last line": (CHECKS_TXT[:-2], "cut short"),
    "a key without its value": (CHECKS_TXT.replace("antenna_violations 0\n", "antenna_violations\n"),
                                "line 12: 'antenna_violations' is not a key and its value"),
    "a blank line": (CHECKS_TXT.replace("\n", "\n\n", 1), "line 2: '' is not a key"),
    "a key twice": (CHECKS_TXT + "power_grid_VDD OK\n", "line 15: power_grid_VDD a second time"),
}


def test_checks_txt_as_written_reads(tmp_path):
    assert orfs_run.read_checks(design(tmp_path).checks_dir).values == {k: v.split() for k, v in CHECKS.items()}


@pytest.mark.parametrize("key", orfs_run.CHECK_KEYS)
def test_checks_txt_without_one_key_is_an_error(tmp_path, key):
    """checks.txt with the line of check_placement, the antennas, each power grid (or any other figure the
    checks and the report read) removed."""
    d = design(tmp_path, checks=lines_without(CHECKS_TXT, f"{key} "))
    with pytest.raises(orfs_run.FlowError, match=f"states no {key}$"):
        orfs_run.read_checks(d.checks_dir)


@pytest.mark.parametrize("case", list(CHECKS_GARBLED))
def test_garbled_checks_txt_is_an_error(tmp_path, case):
    text, what = CHECKS_GARBLED[case]
    with pytest.raises(orfs_run.FlowError, match=re.escape(what)):
        orfs_run.read_checks(design(tmp_path, checks=text).checks_dir)


CHECK_VALUES_GARBLED = {    # a value the checks do not know: that check's problem (block.evaluate)
    "check_placement": ("ok", "check_placement"), "antenna_violations": ("O", "antennas"),
    "power_grid_VDD": ("OK?", "power grid VDD"), "power_grid_VSS": ("0", "power grid VSS"),
    "rows_off_pair": ("none", "our cells on row pairs"),
}


@pytest.mark.parametrize("key", list(CHECK_VALUES_GARBLED))
def test_a_garbled_check_value_is_that_checks_problem(tmp_path, key):
    value, figure = CHECK_VALUES_GARBLED[key]
    assert block_verdict(tmp_path, checks={key: value}) == [figure]


ROUTE_LOG = route_log((136, 29, 0))
ROUTE_GARBLED = {       # case: (5_2_route.log or False (none), what the error names)
    "missing": (False, "no route log"),
    "empty": ("", "states no violation count or wirelength"),
    "cut after the last iteration": (ROUTE_LOG.split(orfs_run.ROUTE_DONE)[0], f"no '{orfs_run.ROUTE_DONE}'"),
    "cut before any count": (ROUTE_LOG.split("[INFO DRT-0199]")[0], "states no violation count"),
    "no pin-access time": (ROUTE_LOG.replace("[INFO DRT-0166] Complete pin access.\n", ""), "no pin-access time"),
}


def test_the_route_log_as_written_reads(tmp_path):
    assert orfs_run.route_figures(design(tmp_path, route=ROUTE_LOG)) == (0, 3206.0, 9)


@pytest.mark.parametrize("case", list(ROUTE_GARBLED))
def test_garbled_route_log_is_an_error(tmp_path, case):
    text, what = ROUTE_GARBLED[case]
    with pytest.raises(orfs_run.FlowError, match=re.escape(what)):
        orfs_run.route_figures(design(tmp_path, route=text))


REPORT_GARBLED = {      # case: (6_report.json or False (none), what the error names)
    "missing": (False, "6_report.json: not read"),
    "empty": ("", "6_report.json: not read"),
    "cut short": (REPORT[:len(REPORT) // 2], "6_report.json: not read"),
    "a list": ("[]", "states no number for finish__timing__setup__ws"),
    "max-slew null": (REPORT.replace('"finish__timing__drv__max_slew": 0', '"finish__timing__drv__max_slew": null'),
                      "states no number for finish__timing__drv__max_slew"),
    "max-capacitance a string": (REPORT.replace('"finish__timing__drv__max_cap": 0',
                                                '"finish__timing__drv__max_cap": "0"'),
                                 "states no number for finish__timing__drv__max_cap"),
}


def test_the_final_report_as_written_reads(tmp_path):
    got = orfs_run.timing_figures(design(tmp_path))
    assert got == {k: report_json(0, 0)[f"finish__timing__{k}"] for k in orfs_run.TIMING_KEYS}


@pytest.mark.parametrize("key", orfs_run.TIMING_KEYS)
def test_the_final_report_without_one_figure_is_an_error(tmp_path, key):
    d = {k: v for k, v in report_json(0, 0).items() if k != f"finish__timing__{key}"}
    with pytest.raises(orfs_run.FlowError, match=f"states no number for finish__timing__{key}$"):
        orfs_run.timing_figures(design(tmp_path, report=json.dumps(d)))


@pytest.mark.parametrize("case", list(REPORT_GARBLED))
def test_garbled_final_report_is_an_error(tmp_path, case):
    text, what = REPORT_GARBLED[case]
    with pytest.raises(orfs_run.FlowError, match=re.escape(what)):
        orfs_run.timing_figures(design(tmp_path, report=text))


def test_stage_logs_as_written_read(tmp_path):
    assert orfs_run.stage_seconds(design(tmp_path)) == {"1_synth": 0.39, "5_2_route": 30.73}


def test_a_stage_log_cut_before_its_time_or_no_log_is_an_error(tmp_path):
    d = design(tmp_path / "cut", stages={"1_synth": "yosys -c synth.tcl\n"})
    with pytest.raises(orfs_run.FlowError, match="1_synth.log states no 'Elapsed time'"):
        orfs_run.stage_seconds(d)
    d = orfs_run.Design("nimble_block", "config.mk", str(tmp_path / "none"))
    with pytest.raises(orfs_run.FlowError, match="no stage log in"):
        orfs_run.stage_seconds(d)


# ================================================================ OpenSTA's output (flow/block_timing.py)
STA_GARBLED = {         # case: (OpenSTA's stdout, what the error names)
    "empty": ("", "printed 0 setup slacks"),
    "banner only": ("OpenSTA 3.1.0\n", "printed 0 setup slacks"),
    "cut before hold": ("OpenSTA 3.1.0\nslack_setup 0.000000000\n", "printed 0 hold slacks"),
    "setup not a number": ("slack_setup 1.2.3\nslack_hold 0.0\n", "printed 0 setup slacks"),
    "hold not a number": ("slack_setup 0.0\nslack_hold 3..1\n", "printed 0 hold slacks"),
    "setup INF": ("slack_setup INF\nslack_hold 0.0\n", "printed 0 setup slacks"),
    "setup a dash": ("slack_setup -\nslack_hold 0.0\n", "printed 0 setup slacks"),
    "hold twice": ("slack_setup 0.0\nslack_hold 0.0\nslack_hold 1.0\n", "printed 2 hold slacks"),
}


def test_openstas_output_as_printed_reads():
    text = "OpenSTA 3.1.0\nslack_setup -0.000001000\nslack_hold 319.091000000\n"
    assert block_timing.read_slacks(text) == (-1e-6, 319.091)


@pytest.mark.parametrize("case", list(STA_GARBLED))
def test_garbled_openstas_output_is_an_error(case):
    text, what = STA_GARBLED[case]
    with pytest.raises(orfs_run.FlowError, match=re.escape(what)):
        block_timing.read_slacks(text)


LIBERTY_GARBLED = {     # case: (the Liberty's head, what the error names)
    "empty": ("", "no nom_voltage / nom_temperature"),
    "no nom_temperature": ("library (x) {\n  nom_voltage : 1.20;\n}\n", "no nom_voltage / nom_temperature"),
    "nom_voltage garbled": ("library (x) {\n  nom_voltage : 1.2.0;\n  nom_temperature : 25.0;\n}\n",
                            "nom_voltage '1.2.0' / nom_temperature '25.0' is not a number"),
}


def test_a_liberty_head_as_written_reads(tmp_path):
    lib = tmp_path / "x.lib"
    lib.write_text("library (x) {\n  nom_voltage : 1.20;\n  nom_temperature : 25.0;\n}\n")
    assert block_timing.nominal(str(lib)) == (1.2, 25.0)


@pytest.mark.parametrize("case", list(LIBERTY_GARBLED))
def test_a_garbled_liberty_head_is_an_error(tmp_path, case):
    text, what = LIBERTY_GARBLED[case]
    lib = tmp_path / "x.lib"
    lib.write_text(text)
    with pytest.raises(orfs_run.FlowError, match=re.escape(what)):
        block_timing.nominal(str(lib))
