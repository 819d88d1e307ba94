"""views/lib/nimble_tail_<corner>.lib (make liberty, issue 12): each committed file parses back with
liberty-parser, OpenSTA reads it and times a small netlist of our cells with no warning, it records the
sha256 of the inputs it was made from and they are today's, and one arc per cell re-simulated from the
extracted netlist (flow/liberty_resim.py: an independent bench, the extracted stscl_bias in the deck,
ngspice's own measure, a point between the table's indices, every sensitising state, each edge's worst)
lands within 10 % of the table's value, interpolated as STA does, or is a "liberty resim " row of the one
list; each table point of a combinational arc is the slowest of its sensitising states' (a measured case).
Each check is also run on a damaged copy and must fail there.
"""
import contextlib
import os
import re
import shutil
import subprocess

import pytest

from flow import liberty_bench as lb, liberty_char as lc, liberty_inputs, liberty_resim as rs, liberty_write as lw
from flow import not_yet_met
from flow.extraction import extracted_netlist

import planted

ROOT = lw.cell_registry.ROOT
CASES = os.path.join(ROOT, "tests", "cases")
CORNERS = list(lb.corners())


def lib_paths():
    return {c: lw.path_of(c) for c in CORNERS}


@pytest.fixture(scope="module")
def libs():
    return {c: lw.read(p) for c, p in lib_paths().items()}


# ---------------------------------------------------------------- parse back
def structure_gaps(lib, corner):
    """What a parsed library lacks: its name, every registry cell, and in every logic cell a timing
    arc from both legs of every input pair to both legs of every output pair."""
    gaps = []
    if lib.args[0] != f"{lw.LIBRARY}_{corner}":
        gaps.append(f"library named {lib.args[0]}")
    cells = {g.args[0]: g for g in lib.get_groups("cell")}
    want = [c.name for c in lw.cell_registry.cells()]
    gaps += [f"no cell {n}" for n in want if n not in cells]
    for name in lc.logic_cells():
        pins = lb.Pins(name, open(extracted_netlist(name)).read())
        cell = cells.get(name)
        if cell is None:
            continue
        related_in = pins.all_inputs() if lc.kind(name) == "comb" else (
            ["D", "D_N", "CK", "CK_N"] if lc.kind(name) == "latch" else ["CK", "CK_N"])
        for o in pins.all_outputs():
            pin = [g for g in cell.get_groups("pin") if g.args[0] == o]
            if not pin:
                gaps.append(f"{name}: no pin {o}")
                continue
            rel = {str(t.get("related_pin")).strip('"') for t in pin[0].get_groups("timing")}
            gaps += [f"{name}: no arc {p} -> {o}" for p in related_in if p not in rel]
    return gaps


def test_each_file_is_there_and_parses_back(libs):
    for c, lib in libs.items():
        assert structure_gaps(lib, c) == [], c


def test_a_damaged_copy_does_not_parse(tmp_path):
    text = open(lib_paths()[CORNERS[0]]).read()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("cell (stscl_buf) {", "cell (stscl_buf) ", 1))
    with pytest.raises(Exception):
        lw.read(str(bad))
    dropped = tmp_path / "dropped.lib"     # parses, but an arc from the complement leg is gone
    dropped.write_text(text.replace("related_pin : \"A_N\";", "related_pin : \"A\";", 1))
    lib = lw.read(str(dropped))
    assert any("A_N ->" in g for g in structure_gaps(lib, CORNERS[0]))


# ---------------------------------------------------------------- OpenSTA
def sta(lib_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on the PATH")
    p = subprocess.run(["sta", "-no_init", "-exit", os.path.join(CASES, "liberty_check.tcl")],
                       env=dict(os.environ, LIB=lib_path), capture_output=True, text=True, timeout=300)
    return p.returncode, p.stdout + p.stderr


def sta_problems(rc, out):
    """Warnings and errors; a run that did not time the netlist's paths end to end (the latch from the
    CMOS input, the DFF, the CMOS output through the SFB buffer and stscl_to_cmos)."""
    bad = [l for l in out.splitlines() if re.search(r"\b(warning|error)\b", l, re.I)]
    if rc != 0:
        bad.append(f"sta exited {rc}")
    for want in ("u_and/Z", "u_lat/D (stscl_dlatch)", "u_dff/CK (stscl_dff)", "u_out/Y (stscl_to_cmos)",
                 "u_sfb/Z", "slack (MET)"):
        if want not in out:
            bad.append(f"no {want} in the report")
    return bad


def test_opensta_times_a_netlist_of_our_cells_with_no_warning():
    for c, p in lib_paths().items():
        assert sta_problems(*sta(p)) == [], c


def test_opensta_check_fails_on_a_damaged_copy(tmp_path):
    text = open(lib_paths()[CORNERS[0]]).read()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("related_pin : \"A_N\";", "related_pin : \"A_X\";", 1))
    assert sta_problems(*sta(str(bad)))
    cut = tmp_path / "cut.lib"      # a cell missing: the netlist does not link
    cut.write_text(text.replace("cell (stscl_xor2) {", "cell (stscl_xor2_gone) {", 1))
    assert sta_problems(*sta(str(cut)))


# ---------------------------------------------------------------- stale files
@pytest.fixture(scope="module")
def current_hash():
    return liberty_inputs.inputs_hash()


def test_each_file_records_the_hash_of_todays_inputs(libs, current_hash):
    for c, lib in libs.items():
        assert lw.recorded_hash(lib) == current_hash, (
            f"{lw.path_of(c)} was made from other inputs (extracted netlists, sizing.json, the bench sources): "
            "run make liberty")


def test_a_stale_file_is_told(tmp_path, libs, current_hash):
    files = liberty_inputs.input_files()
    net = next(f for f in files if f.endswith("stscl_buf_sim.spice"))
    damaged = tmp_path / os.path.basename(net)
    text = open(net).read()
    c = re.search(r"^(C\S+ \S+ \S+ )([0-9.]+)f$", text, re.M)
    damaged.write_text(text.replace(c.group(0), f"{c.group(1)}{float(c.group(2)) * 1.5:g}f", 1))
    copy = [str(damaged) if f == net else f for f in files]
    assert liberty_inputs.inputs_hash(copy) != current_hash          # a changed netlist
    lib = lw.read(lib_paths()[CORNERS[0]])
    lib["comment"] = lw.EscapedString(str(lib["comment"]).strip('"').replace(current_hash, "0" * 64))
    assert lw.recorded_hash(lib) != current_hash                     # a file of other inputs


# ---------------------------------------------------------------- the worst sensitising state
# (flow/liberty_char.py worst_over_states: a combinational arc is measured in every sensitising state of the
# other inputs and each output edge's table point is the state of the largest delay there; at ff 125 C 0.7 V
# the mux2's A -> Z rise is slowest with B = 0 and its fall with B = 1)
def below_a_state(merged):
    """Table points of a merged arc result that are not the slowest of its states' own measured points
    (a smaller delay than some state's, or a delay and transition that are no one state's pair):
    [(output, edge, i, j)]."""
    bad = []
    for o, edges in merged["tables"].items():
        for edge, t in edges.items():
            for i, row in enumerate(t["delay"]):
                for j, d in enumerate(row):
                    own = [(r["tables"][o][edge]["delay"][i][j], r["tables"][o][edge]["transition"][i][j])
                           for r in merged["by_state"]]
                    if d < max(x for x, _ in own) or (d, t["transition"][i][j]) not in own:
                        bad.append((o, edge, i, j))
    return bad


@pytest.fixture(scope="module")
def mux2_states():
    """The mux2's A -> Z tables at fast_0p70V_125C in its two sensitising states (B = 0, B = 1; S = 0), as
    flow.liberty_char.table_task measured them (tests/cases/liberty_states_mux2_ff125.json)."""
    import json
    return json.load(open(os.path.join(CASES, "liberty_states_mux2_ff125.json")))["by_state"]


def test_each_table_point_is_the_slowest_sensitising_state(mux2_states):
    merged = lc.worst_over_states(mux2_states)
    assert below_a_state(merged) == []
    picked = {e: {k for row in merged["tables"]["Z"][e]["state_of"] for k in row} for e in ("rise", "fall")}
    assert picked["rise"] != picked["fall"]         # the case holds two states that each are the worst of one edge


def test_the_worst_state_check_fails_on_one_state_only(mux2_states):
    import copy
    merged = lc.worst_over_states(mux2_states)
    for k in range(len(mux2_states)):       # the tables of one state (as the state of the largest delay at the
        one = copy.deepcopy(merged)         # centre point gave before): some edge is another state's slower
        one["tables"] = copy.deepcopy(mux2_states[k]["tables"])
        assert below_a_state(one)
    mixed = copy.deepcopy(merged)           # the delay of one state, the transition of the other
    t = mixed["tables"]["Z"]["rise"]
    other = mux2_states[1 - t["state_of"][0][0]]["tables"]["Z"]["rise"]
    t["transition"][0][0] = other["transition"][0][0]
    assert below_a_state(mixed) == [("Z", "rise", 0, 0)]


# ---------------------------------------------------------------- one arc per cell, re-simulated
# (flow/liberty_resim.py: the bench, the arcs, the misses; a miss is a "liberty resim " row of the one list)
@pytest.fixture(scope="module")
def resimulated(libs):
    """For cell k (registry order), its arc at corner k mod 5, a point off the grid:
    {cell: (corner, slew, load, {edge: delay})} (two ngspice runs at a time: CI's cores)."""
    return rs.run(libs, jobs=2)


def listed():
    return sorted(r[0] for r in not_yet_met.rows() if r[0].startswith(rs.PREFIX))


def test_every_logic_cell_has_an_arc_resimulated(resimulated):
    assert set(resimulated) == set(lc.logic_cells())


def test_arcs_off_their_table_by_more_than_10_percent_are_the_listed_rows(libs, resimulated):
    assert rs.disagreements([f for f, _ in rs.misses(libs, resimulated)], listed()) == []


def test_the_resimulation_check_fails_on_a_halved_delay(tmp_path, resimulated):
    cell, (corner, s, c, got) = next(iter(resimulated.items()))
    related, out = rs.arc_of(cell)
    lib = lw.read(lib_paths()[corner])
    cg = lib.get_group("cell", cell)
    pin = next(g for g in cg.get_groups("pin") if g.args[0] == out)
    t = next(g for g in pin.get_groups("timing") if str(g.get("related_pin")).strip('"') == related)
    for edge in ("rise", "fall"):
        tab = t.get_group(f"cell_{edge}")
        tab["values"] = [lw.EscapedString(", ".join(f"{float(x) / 2:.5g}" for x in str(r).strip('"').split(",")))
                         for r in tab["values"]]
    damaged = tmp_path / "halved.lib"
    damaged.write_text(str(lib))
    assert rs.resim_misses(lw.read(str(damaged)), cell, got, s, c)


def test_the_rows_check_sees_a_miss_not_listed_and_a_listed_arc_that_is_met(libs, resimulated):
    cell, (corner, s, c, got) = next(iter(resimulated.items()))
    bent = dict(resimulated)
    bent[cell] = (corner, s, c, {e: d * 2 for e, d in got.items()})     # a cell now twice its table
    assert rs.disagreements([f for f, _ in rs.misses(libs, bent)], listed())
    met = [f for f, _ in rs.misses(libs, resimulated)]
    assert rs.disagreements(met, listed() + [f"{rs.PREFIX}{cell} {corner} rise"])


# ---------------------------------------------------------------- a sharp CMOS edge inside a slow ramp
# (flow/liberty_char.py SHARP: stscl_to_cmos's Y flips within about a ns inside an input ramp of up to 17 us;
# runs are repeated with time points forced over the edge until it holds SHARP_SAMPLES of them)
SHARP_CORNER = "typ_1p20V_25C"
SHARP_POINT = (lc.CONVERTER_SLEWS[-1], lc.CMOS_LOADS[0])     # the slowest ramp, the lightest load


@contextlib.contextmanager
def _sharp_bench(run_dir):
    corner = lb.corners()[SHARP_CORNER]
    bias = lb.bias_point(corner, run_dir)
    with lb.CellBench("stscl_to_cmos", corner, bias, os.path.join(run_dir, "bench")) as bench:
        yield bench


@pytest.fixture(scope="module")
def sharp_bench(tmp_path_factory):
    with _sharp_bench(str(tmp_path_factory.mktemp("sharp"))) as bench:
        yield bench


def sharp_run(run_dir):
    """comb_run of stscl_to_cmos's A at SHARP_POINT and SHARP_CORNER in a bench of its own under run_dir
    (what the test below runs in a copy with its refinement taken out)."""
    with _sharp_bench(run_dir) as bench:
        lc.comb_run(bench, "A", {}, *SHARP_POINT)


def test_a_sharp_edge_is_resolved_where_the_coarse_run_misses_it(sharp_bench, tmp_path):
    """The run holds SHARP_SAMPLES / 2 time points over Y's edge; the same run in a copy of the repository
    with no refinement pass (tests/planted/liberty_no_refinement.patch, applied by tests/planted.py:
    the coarse run alone) fails with a ToolError naming the step left inside the edge."""
    wave, ev = lc.comb_run(sharp_bench, "A", {}, *SHARP_POINT)
    assert wave.coarse_edges(ev, lc.SHARP_SAMPLES) == []
    for e in ev:
        r = wave.response(e, "Y")
        inside = sum(1 for t in wave.t if e.t < t and abs(t - (e.cross + r["delay"])) < r["transition"] / 2)
        assert inside >= lc.SHARP_SAMPLES // 2, f"{inside} time points over Y's edge"
    got = planted.call("liberty_no_refinement.patch", "tests.test_liberty:sharp_run", str(tmp_path / "repo"),
                       str(tmp_path / "run"), reads=("extract",))
    assert got.raised == "ToolError" and re.search("still has a step", got.message), \
        (got.raised, got.message, got.output[-3000:])
