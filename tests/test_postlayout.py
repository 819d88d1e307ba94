"""Post-extraction functional check (flow/postlayout.py): every logic cell's extracted netlist on
the extracted replica bias behaves as its Verilog model at tt 27 C and ss 125 C, VDD 0.7 and
1.2 V, with the stated swing; the stimulus covers what it claims; and each check is shown to
fail: a damaged extracted device (function, swing), a model that disagrees, and every verdict
of check() on points that miss the spec.
  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_postlayout.py -q
"""
import os
import re
import shutil
import time

import pytest

from flow import not_yet_met, postlayout as pl, pvt
from flow.extraction import extracted_netlist
from sizing.replica_bias import SWING_TOL, limits, sizing
from stscl import cell_registry
from verify import verilog_sim

ROOT = cell_registry.ROOT
WORK = os.path.join(ROOT, "build", "postlayout", "test")
JOBS = pl.jobs_for(pl.logic_cells())


@pytest.fixture(scope="module")
def run():
    t0 = time.time()
    points = pl.run(jobs=2)
    return {(p.cell, p.corner, p.temp, p.vdd): p for p in points}, time.time() - t0


@pytest.mark.parametrize("key", JOBS, ids=[f"{n}-{c}{t}-{v}V" for n, c, t, v in JOBS])
def test_cell_corner_passes(run, key):
    """Every point passes (function as the model, the stated swing, settled), but a point that is a
    row of reports/not-yet-met.md (the PVT grid's figure of the same point: this bench is the grid's
    at I_SS); such a point must still fail, or the row goes."""
    p = run[0][key]
    figure = pvt.figure((p.cell, sizing()["I_SS"], p.corner, p.temp, p.vdd))
    if figure in not_yet_met.figures(pvt.PREFIX):
        assert not p.ok, f"{figure} passes but is listed in reports/not-yet-met.md"
    else:
        assert p.ok, f"{p.tag()} (not in reports/not-yet-met.md):\n" + "\n".join(p.failures)


def test_report_is_current(run):
    """reports/postlayout.md holds what this run measured, row for row."""
    rows = lambda text: [l for l in text.splitlines() if l.startswith("| stscl_")]
    fresh = pl.report([run[0][k] for k in JOBS], run[1])
    with open(pl.REPORT) as f:
        assert rows(f.read()) == rows(fresh)


def test_every_logic_cell_and_the_converters_are_checked():
    cells = cell_registry.cells()
    want = {c.name for c in cells if c.logic} | set(pl.CONVERTERS)
    assert set(pl.logic_cells()) == want
    assert len(JOBS) == 4 * len(want)


# --- the stimulus covers what it claims

@pytest.mark.parametrize("name", [n for n in pl.logic_cells() if not pl.sequence(n)])
def test_every_input_combination(name):
    vecs, _ = pl.stimulus(name)
    inputs = verilog_sim.ports(name)[0]
    true = [p for p in inputs if not (p.endswith("_N") and p[:-2] in inputs)]
    assert len({tuple(sorted(v.items())) for v in vecs}) == len(vecs) == 2 ** len(true)


def _edges(name):
    vecs, _ = pl.stimulus(name)
    steps = [{k: int(v) for k, v in st.items()} for st in verilog_sim.vectors(verilog_sim.ports(name)[0], vecs)]
    out = []
    for i in range(1, len(steps)):
        if steps[i]["CK"] != steps[i - 1]["CK"]:
            assert steps[i]["D"] == steps[i - 1]["D"], f"{name}: CK and D change in one vector ({i})"
            nxt = steps[i + 1] if i + 1 < len(steps) else None
            out.append(dict(rise=steps[i]["CK"] == 1, d=steps[i]["D"],
                            setup=steps[i - 2]["D"] != steps[i - 1]["D"] if i >= 2 else False,
                            hold=nxt is not None and nxt["D"] != steps[i]["D"] and nxt["CK"] == steps[i]["CK"]))
    return out


@pytest.mark.parametrize("name", [n for n in pl.logic_cells() if pl.sequence(n)])
def test_sequences_cover_both_edges_setup_and_hold(name):
    edges = _edges(name)
    capture = "rise" if "dff" in name else "fall"       # the edge that takes D
    for rise in (True, False):
        assert any(e["rise"] == rise for e in edges), f"{name}: no {'rising' if rise else 'falling'} edge"
    taking = [e for e in edges if e["rise"] == (capture == "rise")]
    assert {e["d"] for e in taking} == {0, 1}, f"{name}: the capturing edge does not take both values"
    assert any(e["setup"] for e in taking), f"{name}: D never changes the vector before a capturing edge"
    assert any(e["hold"] for e in taking), f"{name}: D never changes the vector after a capturing edge"
    model = verilog_sim.simulate(name, pl.stimulus(name)[0], step_ns=pl.STEP * 1e9)
    assert all(m["Q"] != "x" for m in model[1:]), f"{name}: the model is unknown after the first vector"
    if "dlatch" in name:    # transparency: Q follows D while CK is high, over more than one D change
        vecs, _ = pl.stimulus(name)
        steps = [{k: int(v) for k, v in st.items()} for st in verilog_sim.vectors(verilog_sim.ports(name)[0], vecs)]
        follows = [i for i in range(1, len(steps)) if steps[i]["CK"] == steps[i - 1]["CK"] == 1
                   and steps[i]["D"] != steps[i - 1]["D"]]
        assert len(follows) >= 2


def hold_toggles(name, vecs=None):
    """{(held Q, CK level): {D directions}} of the D changes (CK unchanged) while the model's Q
    holds, for the latch (CK low) and the DFF (either CK level: each vector that is no rising edge)."""
    vecs = vecs if vecs is not None else pl.stimulus(name)[0]
    steps = [{k: int(v) for k, v in st.items()} for st in verilog_sim.vectors(verilog_sim.ports(name)[0], vecs)]
    model = verilog_sim.simulate(name, vecs, step_ns=pl.STEP * 1e9)
    out = {}
    for i in range(1, len(steps)):
        a, b = steps[i - 1], steps[i]
        holding = b["CK"] == 0 if "dlatch" in name else True
        if b["CK"] == a["CK"] and b["D"] != a["D"] and holding and model[i]["Q"] == model[i - 1]["Q"] != "x":
            out.setdefault((model[i]["Q"], b["CK"]), set()).add((a["D"], b["D"]))
    return out


def hold_toggle_gaps(name, vecs=None):
    """What the sequence misses: D must toggle both ways while Q holds 0 and while it holds 1 (the
    DFF: in both CK phases)."""
    got = hold_toggles(name, vecs)
    levels = (0,) if "dlatch" in name else (0, 1)
    return [f"Q holding {q}, CK {ck}: D never goes {d0}->{d1}" for q in (0, 1) for ck in levels
            for d0, d1 in ((0, 1), (1, 0)) if (d0, d1) not in got.get((q, ck), set())]


@pytest.mark.parametrize("name", [n for n in pl.logic_cells() if pl.sequence(n)])
def test_d_toggles_both_ways_while_each_value_is_held(name):
    assert not hold_toggle_gaps(name)


@pytest.mark.parametrize("name", ["stscl_dlatch", "stscl_dff"])
def test_a_sequence_without_hold_toggles_fails_the_coverage_check(name):
    """The damaged copy: the sequence before this change (D changed once after each edge)."""
    old = {"stscl_dlatch": [{"CK": 1, "D": 0}, {"D": 1}, {"D": 0}, {"D": 1}, {"CK": 0}, {"D": 0}, {"D": 1},
                            {"D": 0}, {"CK": 1}, {"D": 1}, {"D": 0}, {"CK": 0}, {"D": 1}, {"CK": 1}],
           "stscl_dff": [{"CK": 0, "D": 0}, {"CK": 1}, {"D": 1}, {"CK": 0}, {"D": 0}, {"D": 1}, {"CK": 1},
                         {"D": 0}, {"CK": 0}, {"CK": 1}, {"D": 1}, {"CK": 0}, {"CK": 1}]}[name]
    assert hold_toggle_gaps(name, old)


# --- each check fails when it should

def _damaged_netlist(name, edit, tag):
    text = open(extracted_netlist(name)).read()
    new = edit(text)
    assert new != text, "the damage did not apply"
    os.makedirs(WORK, exist_ok=True)
    path = os.path.join(WORK, f"{name}_{tag}.spice")
    with open(path, "w") as f:
        f.write(new)
    return path


def _swap_pair_gates(text):
    """The buffer's pair devices: A and A_N exchanged on their gates (Z follows A_N)."""
    def sw(m):
        parts = m.group(0).split()
        parts[2] = {"A": "A_N", "A_N": "A"}[parts[2]]
        return " ".join(parts)
    return re.sub(r"(?m)^X\S+ \S+ (A|A_N) \S+ \S+ sg13_lv_nmos.*$", sw, text)


def _drop_one_tail(text):
    """One of the buffer's two tail halves (gate VBN, bulk VSS) removed."""
    return re.sub(r"(?m)^X\S+ \S+ VBN \S+ VSS sg13_lv_nmos.*\n", "", text, count=1)


@pytest.mark.parametrize("corner,temp", pl.CORNERS)
def test_a_damaged_extracted_device_fails_the_function_check(corner, temp):
    net = _damaged_netlist("stscl_buf", _swap_pair_gates, "gates_swapped")
    p = pl.simulate_point("stscl_buf", corner, temp, 1.2, cell_net=net, run_dir=WORK, tag="_gates")
    assert any("function" in f and "Verilog model" in f for f in p.failures), p.failures


@pytest.mark.parametrize("name", ["stscl_mux2", "stscl_dff_sfb1", "stscl_from_cmos", "stscl_to_cmos"])
def test_every_differential_input_pair_is_driven_by_an_extracted_buffer(name):
    """Each P / P_N input pair of the cell reaches its pins through an extracted stscl_buf (XDRV) whose
    own inputs the ideal sources feed; no ideal source touches such a pin; a CMOS input stays ideal."""
    vecs, _ = pl.stimulus(name)
    inputs = verilog_sim.ports(name)[0]
    steps = verilog_sim.vectors(inputs, vecs)
    text = pl.deck(name, "tt", 27, 1.2, steps, extracted_netlist(name), extracted_netlist("stscl_bias"),
                   extracted_netlist(pl.LOAD))
    pairs = [(p, f"{p}_N") for p in inputs if f"{p}_N" in inputs and p not in pl.CMOS_INPUTS.get(name, ())]
    assert pairs or name == "stscl_from_cmos"
    drivers = re.findall(rf"(?m)^XDRV\d+ (\S+) (\S+) (\S+) (\S+) vbn vbp vdd 0 {pl.LOAD_NAME}$", text)
    assert sorted((z, zn) for _, _, z, zn in drivers) == sorted((p.lower(), pn.lower()) for p, pn in pairs)
    sources = dict(re.findall(r"(?m)^v_(\S+) (\S+) 0 pwl", text))
    for p, pn in pairs:
        for q in (p, pn):
            assert sources[q.lower()] == f"i_{q.lower()}", f"{q}: fed by an ideal source, not its driver"
    for q in pl.CMOS_INPUTS.get(name, ()):
        assert sources[q.lower()] == q.lower()


def test_a_driver_that_inverts_fails_the_function_check():
    """The mux2's inputs come through its drivers: drivers (and loads) with their pair's gates swapped
    invert every input, and the cell's outputs then disagree with its model."""
    net = _damaged_netlist(pl.LOAD, _swap_pair_gates, "driver_gates_swapped")
    p = pl.simulate_point("stscl_mux2", "tt", 27, 1.2, load_net=net, run_dir=WORK, tag="_driver_inverts")
    assert any("function" in f and "Verilog model" in f for f in p.failures), p.failures


def test_a_missing_tail_half_fails_the_swing_check():
    net = _damaged_netlist("stscl_buf", _drop_one_tail, "one_tail")
    p = pl.simulate_point("stscl_buf", "tt", 27, 1.2, cell_net=net, run_dir=WORK, tag="_tail")
    assert not any("function" in f for f in p.failures)
    assert any("swing" in f and "outside V_SW" in f for f in p.failures), p.failures


def test_a_model_that_disagrees_fails_the_function_check(tmp_path):
    for f in os.listdir(verilog_sim.MODELS):
        shutil.copy(os.path.join(verilog_sim.MODELS, f), tmp_path / f)
    path = tmp_path / "stscl_mux2.v"
    text = path.read_text()
    bad = re.sub(r"\bs \? b : a\b", "s ? a : b", text)
    assert bad != text, "stscl_mux2.v no longer says `s ? b : a`: update this damage"
    path.write_text(bad)
    p = pl.simulate_point("stscl_mux2", "tt", 27, 1.2, model_dir=str(tmp_path), run_dir=WORK, tag="_badmodel")
    assert any("function" in f for f in p.failures), p.failures
    good = pl.simulate_point("stscl_mux2", "tt", 27, 1.2, run_dir=WORK, tag="_goodmodel")
    assert good.ok, good.failures


def _point(cell, values, model, corner="ss", temp=125, vdd=0.7, early=None):
    outs = list(values[0])
    return pl.Point(cell, corner, temp, vdd, outs, values, early or values, model, ["v"] * len(values))


def test_check_verdicts_on_points_that_miss_the_spec():
    four_nut, v_sw = limits()
    f4 = four_nut[("ss", 125)]
    ok = v_sw
    # plain: in the band passes; just outside either side fails
    assert not pl.check(_point("stscl_buf", [{"Z": ok}], [{"Z": 1}]))
    assert any("outside V_SW" in f for f in pl.check(_point("stscl_buf", [{"Z": v_sw * (1 + SWING_TOL) + 1e-3}], [{"Z": 1}])))
    assert any("outside V_SW" in f for f in pl.check(_point("stscl_buf", [{"Z": -v_sw * (1 - SWING_TOL) + 1e-3}], [{"Z": 0}])))
    # function
    assert any("function" in f for f in pl.check(_point("stscl_buf", [{"Z": ok}], [{"Z": 0}])))
    # SFB: only 4 n U_T
    assert not pl.check(_point("stscl_buf_sfb1", [{"Z": f4 + 1e-3}], [{"Z": 1}]))
    assert any("4nU_T" in f for f in pl.check(_point("stscl_buf_sfb1", [{"Z": f4 - 1e-3}], [{"Z": 1}])))
    # stscl_from_cmos: a floor of V_SW (1 - SWING_TOL), no ceiling
    assert not pl.check(_point("stscl_from_cmos", [{"Z": 0.3}], [{"Z": 1}]))
    assert any("below V_SW" in f for f in pl.check(_point("stscl_from_cmos", [{"Z": v_sw * (1 - SWING_TOL) - 1e-3}], [{"Z": 1}])))
    # stscl_to_cmos: within FULL of the rail
    assert not pl.check(_point("stscl_to_cmos", [{"Y": 0.7 * (1 - pl.FULL) + 1e-3}], [{"Y": 1}]))
    assert any("within" in f for f in pl.check(_point("stscl_to_cmos", [{"Y": 0.7 * (1 - pl.FULL) - 1e-3}], [{"Y": 1}])))
    assert any("within" in f for f in pl.check(_point("stscl_to_cmos", [{"Y": 0.7 * pl.FULL + 1e-3}], [{"Y": 0}])))
    # settled
    assert any("not settled" in f for f in pl.check(_point("stscl_buf", [{"Z": ok}], [{"Z": 1}],
                                                            early=[{"Z": ok - pl.SETTLE_V - 1e-4}])))
    # x: only the first vector may be unknown, and nothing is checked there
    assert not pl.check(_point("stscl_dlatch", [{"Q": 0.0}, {"Q": ok}], [{"Q": "x"}, {"Q": 1}]))
    assert any("model gives x" in f for f in pl.check(_point("stscl_dlatch", [{"Q": ok}, {"Q": ok}],
                                                                [{"Q": 1}, {"Q": "x"}])))


def test_check_verdicts_on_what_an_sfb_output_drives():
    """The plain buffer an SFB output drives: in its band and right passes; outside the band, below
    4 n U_T, of the wrong value or unsettled fails, each named as what the SFB output drives."""
    four_nut, v_sw = limits()
    f4 = four_nut[("ss", 125)]

    def sfb(driven, model=1, early=None):
        p = _point("stscl_buf_sfb1", [{"Z": f4 + 0.02}], [{"Z": model}])
        p.driven, p.driven_early = [{"Z": driven}], [{"Z": driven if early is None else early}]
        return pl.check(p)

    assert not sfb(v_sw)
    for bad, words in ((v_sw * (1 - SWING_TOL) - 1e-3, "swing"), (v_sw * (1 + SWING_TOL) + 1e-3, "swing"),
                       (f4 - 1e-3, "swing")):
        assert any("drives: swing" in f for f in sfb(bad)), (bad, words)
    assert any("drives: function" in f for f in sfb(-v_sw))
    assert any("drives: not settled" in f for f in sfb(v_sw, early=v_sw - pl.SETTLE_V - 1e-4))


def test_samples_do_not_depend_on_the_step(monkeypatch):
    """The bench's print step (a vector / STEPS_PER_VECTOR) resolves the settled samples: at four
    times as many steps the swings agree to 0.2 mV, on an SFB two-level cell at the hot fast corner
    (its driven buffers sampled too) and on the buffer at the cold slow one."""
    for name, corner, temp, vdd in (("stscl_mux2_sfb1", "ff", 125, 0.6), ("stscl_buf", "ss", -40, 0.6)):
        coarse = pl.simulate_point(name, corner, temp, vdd, run_dir=WORK, tag="_coarse")
        monkeypatch.setattr(pl, "STEPS_PER_VECTOR", 4 * pl.STEPS_PER_VECTOR)
        fine = pl.simulate_point(name, corner, temp, vdd, run_dir=WORK, tag="_fine")
        monkeypatch.undo()
        got = lambda p: p.samples + p.early + (p.driven or []) + (p.driven_early or [])
        for a, b in zip(got(coarse), got(fine)):
            for k in a:
                assert a[k] == pytest.approx(b[k], abs=2e-4), (name, k, a[k], b[k])


@pytest.mark.parametrize("units", [10, 3])
def test_the_ring_proofs_gamma_i_variants_work(units):
    """stscl_mux2_sfb1_u10 / _u3 (the ring proof's gamma_I 0.1 / 0.33, not registry cells), extracted,
    under the drive's name: at every corner and supply of this bench they pass as the registry's
    stscl_mux2_sfb1 does (its Verilog model, the swing spec, what its outputs drive)."""
    from flow import proof_ring
    name = proof_ring.cell_name(units)
    assert name == f"stscl_mux2_sfb1_u{units}"
    text = open(extracted_netlist(name)).read()
    renamed = re.sub(rf"(?im)^(\.subckt\s+){name}\b", r"\1stscl_mux2_sfb1", text)
    assert renamed != text
    os.makedirs(WORK, exist_ok=True)
    net = os.path.join(WORK, f"{name}_as_sfb1.spice")
    with open(net, "w") as f:
        f.write(renamed)
    for corner, temp in pl.CORNERS:
        for vdd in pl.VDDS:
            p = pl.simulate_point("stscl_mux2_sfb1", corner, temp, vdd, cell_net=net, run_dir=WORK, tag=f"_u{units}")
            assert p.ok, f"{name} {corner} {temp} C {vdd} V:\n" + "\n".join(p.failures)
