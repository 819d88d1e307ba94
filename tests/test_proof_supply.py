"""Supply current beside the kit (flow/proof_supply.py, `make proof-supply`, issue 14): reports/proof-supply.md
is the report of today's inputs (the sha256 it records), one cheap point re-simulated lands within RESIM_TOL
of the report, the convergence claim holds (the kit buffer's di/dt re-run at the step and at a quarter of
it), and the routed block's section (flow/block_supply.py's) is kept. Each check is also run on a damaged
copy and must fail there. The whole study runs only in `make proof-supply`.

  PYTHONPATH=. build/venv/bin/python -m pytest tests/test_proof_supply.py -q
"""
import os
import re

import pytest

from flow import proof_supply as ps

WORK = os.path.join(ps.BUILD, "test")
POINT = ("stscl_buf", 0.7)          # the cheapest of ours (one period a cycle, 14 devices)
KIT = "sg13g2_buf_1"                # the cheapest kit cell
# the report prints 4 significant digits (0.05 %); a re-run of the same deck on the same ngspice gives
# the same numbers: 1 % leaves room for another build of ngspice, not for another bench
RESIM_TOL = 0.01
CHECKED = {"I mean (nA)": ("whole", "mean", 1e9), "I_pp (nA)": ("whole", "pp", 1e9),
           "di/dt (A/s)": ("whole", "didt", 1), "I_pp own (nA)": ("own", "pp", 1e9),
           "di/dt own (A/s)": ("own", "didt", 1)}


@pytest.fixture(scope="module")
def text():
    return open(ps.REPORT).read()


@pytest.fixture(scope="module")
def point():
    return ps.measure_ours(*POINT, refine=1, run_dir=os.path.join(WORK, "point"))


@pytest.fixture(scope="module")
def kit_runs():
    return {r: ps.measure_kit(KIT, r, run_dir=os.path.join(WORK, f"kit_r{r}")) for r in (1, ps.REFINE)}


def _close(a, b):
    return abs(a - b) <= RESIM_TOL * abs(b)


# ---------------------------------------------------------------- inputs
def stale(report_text, files=None):
    """Why the report is not the report of these inputs ([] when it is)."""
    got, want = ps.recorded_hash(report_text), ps.inputs_hash(files)
    return [] if got == want else [f"the report records inputs {got}, today's are {want}: run make proof-supply"]


def test_the_report_is_of_todays_inputs(text, tmp_path):
    assert stale(text) == []
    files = ps.input_files()
    label, path = next((lab, p) for lab, p in files if lab.endswith("stscl_buf_sim.spice"))
    lines = open(path).read().splitlines()
    # the same netlist with its elements in another order (as Magic writes it from another checkout): same hash
    shuffled = tmp_path / "shuffled.spice"
    body = [k for k, l in enumerate(lines) if l.startswith("C")]
    order = list(lines)
    for k, j in zip(body, reversed(body)):          # the capacitors in reverse order, in their places
        order[k] = lines[j]
    shuffled.write_text("\n".join(order) + "\n")
    assert stale(text, [(lab, str(shuffled) if lab == label else p) for lab, p in files]) == []
    # damage: one capacitance of the netlist changed
    k = next(k for k in body if not lines[k].endswith(" 0"))
    damaged = tmp_path / "damaged.spice"
    damaged.write_text("\n".join(lines[:k] + [re.sub(r"(\S+)f$", r"1\1f", lines[k])] + lines[k + 1:]) + "\n")
    assert stale(text, [(lab, str(damaged) if lab == label else p) for lab, p in files])
    # damage: the report's recorded digest
    digest = ps.recorded_hash(text)
    assert stale(text.replace(digest, digest[::-1]))


# ---------------------------------------------------------------- one point re-simulated
def disagreements(report_text, cell, vdd, r):
    row = ps.reported(report_text)[(cell, vdd)]
    bad = []
    for col, (part, fig, scale) in CHECKED.items():
        if not _close(r[part][fig] * scale, row[col]):
            bad.append(f"{cell} {vdd} V {col}: re-simulated {r[part][fig] * scale:.4g}, reported {row[col]:.4g}")
    return bad


def test_one_point_resimulated_agrees(text, point):
    assert disagreements(text, *POINT, point) == []
    assert point["swing_min"] >= (1 - ps.SWING_TOL) * ps.sizing()["V_SW"]
    # damage: the report's di/dt of that point 5 % off
    row = next(l for l in text.splitlines() if l.startswith(f"| {POINT[0]} | {POINT[1]:g} |"))
    cells = row.split("|")
    cells[5] = f" {float(cells[5]) * 1.05:.4g} "
    damaged = text.replace(row, "|".join(cells))
    assert any("di/dt (A/s)" in d for d in disagreements(damaged, *POINT, point))


# ---------------------------------------------------------------- convergence
def convergence_problems(report_text, kit, runs):
    """The claim (the kit cells' di/dt within CONVERGED when the step is quartered), re-run on one kit
    cell, and the report's row for it; and the claim as the report states it for every kit cell."""
    a, b = runs[1]["whole"]["didt"], runs[ps.REFINE]["whole"]["didt"]
    bad = [] if ps.converged(a, b) else [f"{kit}: di/dt {a:.4g} -> {b:.4g} A/s when the step is quartered"]
    conv = ps.reported_convergence(report_text)
    got = conv[(kit, ps.KIT_VDD)]
    if not (_close(a, got[0]) and _close(b, got[1])):
        bad.append(f"{kit}: re-run di/dt {a:.4g} / {b:.4g}, reported {got[0]:.4g} / {got[1]:.4g}")
    for (name, _), (x, y) in conv.items():
        if name.startswith("sg13g2_") and not ps.converged(x, y):
            bad.append(f"the report's {name}: di/dt {x:.4g} -> {y:.4g} A/s, beyond {ps.CONVERGED:.0%}")
    return bad


def test_the_kit_di_dt_is_converged(text, kit_runs):
    assert convergence_problems(text, KIT, kit_runs) == []
    # damage: a step too coarse for the CMOS edge (16 ps, against 4 ps) is caught
    coarse = {1: ps.measure_kit(KIT, 1 / 16, run_dir=os.path.join(WORK, "kit_coarse16")),
              ps.REFINE: ps.measure_kit(KIT, 1 / 4, run_dir=os.path.join(WORK, "kit_coarse4"))}
    assert not ps.converged(coarse[1]["whole"]["didt"], coarse[ps.REFINE]["whole"]["didt"])
    assert any("quartered" in p for p in convergence_problems(text, KIT, coarse))
    # damage: the report's quartered-step di/dt of every kit cell 5 % off (beyond the claim)
    damaged = text
    for row in [l for l in text.split("## Converged", 1)[1].splitlines() if l.startswith("| sg13g2_")]:
        cells = row.split("|")
        cells[4] = f" {float(cells[4]) * 1.05:.4g} "
        damaged = damaged.replace(row, "|".join(cells))
    problems = convergence_problems(damaged, KIT, kit_runs)
    assert any("re-run" in p for p in problems) and any("beyond" in p for p in problems)


# ---------------------------------------------------------------- the routed block's section
def test_the_routed_block_section_is_kept(text):
    """flow/block_supply.py writes the routed block's section (tests/test_block_supply.py); this flow's
    report() keeps it as it stands, and puts a placeholder where there is none."""
    section = ps.block_section(text)
    assert section.startswith(ps.BLOCK_HEADING) and "Not measured yet" not in section
    assert ps.block_section(ps.with_block_section(text, section)) == section
    # damage: a report without the section: the placeholder, not the measured section
    assert "Not measured yet" in ps.block_section(text.split(ps.BLOCK_HEADING)[0])
