"""The ring-oscillator proof (flow/proof_ring.py, `make proof-ring`, issue 14): reports/proof-ring.md is the
report of today's inputs (the sha256 it records), two cheap rings re-simulated (the plain one and the SFB one
at gamma_I 0.5, 10 nA, 10 fF) land within RESIM_TOL of the report and give its gamma_d, the "proof ring " rows
of reports/not-yet-met.md are those the report's gamma_d table gives, and the re-derived eq. 7 is the one
whose optimum is the paper's eqs. 8 and 9. Each check is also run on a damaged copy and must fail there. The
whole study runs only in `make proof-ring`.

  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_proof_ring.py -q
"""
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from flow import not_yet_met, proof_ring as pr

WORK = os.path.join(pr.BUILD, "test")
I_TOTAL, C_L = 10e-9, 10e-15        # the cheapest rings (the tiled plain one about 4 min, SFB 30 s, on one core)
SFB_UNITS = 2                       # gamma_I 0.5: the sized stscl_mux2_sfb1
# as tests/test_proof_supply.py: the report prints 4-5 significant digits; a re-run of the same deck on the
# same ngspice gives the same numbers: 1 % leaves room for another build of ngspice, not for another bench
RESIM_TOL = 0.01
CHECKED = {"T (us)": ("T", 1e6), "t_d (ns)": ("t_d", 1e9), "I (nA)": ("I", 1e9),
           "diff. rise (ns)": ("diff_rise", 1e9), "diff. fall (ns)": ("diff_fall", 1e9),
           "s.e. rise (ns)": ("se_rise", 1e9), "s.e. fall (ns)": ("se_fall", 1e9),
           "leg rise (ns)": ("slew_rise", 1e9), "leg fall (ns)": ("slew_fall", 1e9)}


@pytest.fixture(scope="module")
def text():
    return open(pr.REPORT).read()


@pytest.fixture(scope="module")
def rings():
    """{units: measure()} of the plain and the SFB ring at I_TOTAL, C_L (in parallel)."""
    with ThreadPoolExecutor(2) as ex:
        futs = {u: ex.submit(pr.measure, u, I_TOTAL, C_L, os.path.join(WORK, pr.point_name(u, I_TOTAL, C_L)))
                for u in (None, SFB_UNITS)}
        return {u: f.result() for u, f in futs.items()}


def _close(a, b):
    return abs(a - b) <= RESIM_TOL * abs(b)


def _at(table, name, i_total, c_l):
    """The entry of a table read back from the report ({(name, I, C_L): ...}; I and C_L printed in nA and
    fF, so read back within rounding)."""
    return next(v for (n, i, c), v in table.items()
                if n == name and math.isclose(i, i_total, rel_tol=1e-9) and math.isclose(c, c_l, rel_tol=1e-9))


# ---------------------------------------------------------------- inputs
def stale(report_text, files=None):
    """Why the report is not the report of these inputs ([] when it is)."""
    got, want = pr.recorded_hash(report_text), pr.inputs_hash(files)
    return [] if got == want else [f"the report records inputs {got}, today's are {want}: run make proof-ring"]


def test_the_report_is_of_todays_inputs(text, tmp_path):
    assert stale(text) == []
    files = pr.input_files()
    label, path = next((lab, p) for lab, p in files if lab.endswith("stscl_mux2_sfb1_u10_sim.spice"))
    lines = open(path).read().splitlines()
    # damage: one capacitance of a variant's netlist changed
    k = next(k for k, l in enumerate(lines) if l.startswith("C") and not l.endswith(" 0"))
    damaged = tmp_path / "damaged.spice"
    damaged.write_text("\n".join(lines[:k] + [re.sub(r"(\S+)f$", r"1\1f", lines[k])] + lines[k + 1:]) + "\n")
    assert stale(text, [(lab, str(damaged) if lab == label else p) for lab, p in files])
    # damage: the report's recorded digest
    digest = pr.recorded_hash(text)
    assert stale(text.replace(digest, digest[::-1]))


# ---------------------------------------------------------------- two rings re-simulated
def disagreements(report_text, r, units):
    """The re-simulated ring's figures against the report's row."""
    row = _at(pr.reported_delays(report_text), pr.cell_name(units), I_TOTAL, C_L)
    if not r["oscillates"] or row["T (us)"] == pr.STILL:
        return [] if (not r["oscillates"]) == (row["T (us)"] == pr.STILL) else [f"{pr.cell_name(units)}: oscillation"]
    return [f"{pr.cell_name(units)} {col}: re-simulated {r[key] * scale:.5g}, reported {row[col]}"
            for col, (key, scale) in CHECKED.items() if not _close(r[key] * scale, float(row[col]))]


def gamma_disagreement(report_text, rings):
    got = rings[None]["t_d"] / rings[SFB_UNITS]["t_d"]
    want = _at(pr.reported_gammas(report_text), SFB_UNITS, I_TOTAL, C_L)
    return [] if _close(got, want) else [f"gamma_d re-simulated {got:.4g}, reported {want}"]


def test_two_rings_resimulated_agree(text, rings):
    for u, r in rings.items():
        assert r["oscillates"]
        assert disagreements(text, r, u) == []
    assert gamma_disagreement(text, rings) == []
    # damage: the plain ring's stage delay in the report 5 % off
    row = next(l for l in text.splitlines() if l.startswith(f"| {pr.FAMILY} | - | {I_TOTAL * 1e9:g} | {C_L * 1e15:g} |"))
    cells = row.split("|")
    cells[6] = f" {float(cells[6]) * 1.05:.5g} "
    damaged = text.replace(row, "|".join(cells))
    assert any("t_d (ns)" in d for d in disagreements(damaged, rings[None], None))
    # damage: the gamma_d in the report 5 % off
    row = next(l for l in text.split("## gamma_d", 1)[1].splitlines()
               if l.startswith(f"| {I_TOTAL * 1e9:g} | {pr._g(SFB_UNITS)} | {C_L * 1e15:g} |"))
    cells = row.split("|")
    cells[4] = f" {float(cells[4]) * 1.05:.3f} "
    assert gamma_disagreement(text.replace(row, "|".join(cells)), rings)


# ---------------------------------------------------------------- the rows of the list
def row_problems(report_text, path=not_yet_met.PATH):
    """The "proof ring " rows of the list against those the report's gamma_d table gives."""
    want = pr.misses(pr.reported_gammas(report_text))
    have = [r for r in not_yet_met.rows(path) if r[0].startswith(pr.PREFIX)]
    norm = lambda rows: sorted((f, w, m, str(i)) for f, w, m, i in rows)
    return [] if norm(want) == norm(have) else [f"the list has {norm(have)}, the report gives {norm(want)}"]


def test_the_rows_are_the_reports(text, tmp_path):
    assert row_problems(text) == []
    assert pr.TILED[0] in not_yet_met.figures(pr.PREFIX)
    # damage: the tiled ring's row removed from a copy of the list
    damaged = tmp_path / "not-yet-met.md"
    damaged.write_text(not_yet_met.render([r for r in not_yet_met.rows() if r[0] != pr.TILED[0]]))
    assert row_problems(text, str(damaged))
    # damage: a gamma_d of the report from 100 fF up moved across 1 (a row more or a row less)
    row = next(l for l in text.split("## gamma_d", 1)[1].splitlines()
               if re.match(rf"\| {I_TOTAL * 1e9:g} \| {pr._g(SFB_UNITS)} \| 100 \| [0-9.]+ \|", l))
    cells = row.split("|")
    cells[4] = " 0.500 " if float(cells[4]) > 1 else " 1.500 "
    assert row_problems(text.replace(row, "|".join(cells)))


# ---------------------------------------------------------------- eq. 7 re-derived
def optimum_problems(eq7, g_c=0.2, n=1.3):
    """eq. 7's largest gamma_d over gamma_I against eq. 8 (where) and eq. 9 (how large)."""
    grid = [10 ** (k / 2000) for k in range(-6000, 2001)]
    best = max(grid, key=lambda g: eq7(g, g_c, n))
    bad = []
    if not math.isclose(best, pr.eq8(g_c, n), rel_tol=5e-3):
        bad.append(f"eq. 7's best gamma_I {best:.4g}, eq. 8 gives {pr.eq8(g_c, n):.4g}")
    if not math.isclose(eq7(best, g_c, n), pr.eq9(g_c, n), rel_tol=1e-4):
        bad.append(f"eq. 7's largest gamma_d {eq7(best, g_c, n):.4g}, eq. 9 gives {pr.eq9(g_c, n):.4g}")
    return bad


def test_eq7_rederived_gives_eqs_8_and_9():
    assert optimum_problems(pr.eq7) == []
    # the printed form grows without bound with gamma_I: its optimum is neither eq. 8's nor eq. 9's
    assert optimum_problems(pr.eq7_printed)
