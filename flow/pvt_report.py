"""reports/pvt.md from the PVT grid's points (flow.pvt), and reading it back.

report(points, seconds, jobs, digest) -> markdown; entries(text) -> {(cell, I_SS, corner, temp, vdd):
entry}; digest(text) -> the inputs hash it records; rerun_disagreement(reported, now) -> why a rerun's
entry differs from the report's (another verdict, or margins more than RERUN_AGREE apart), or None.
"""
import re

from flow import postlayout as pl
from flow import pvt
from sizing.converters import FULL
from sizing.replica_bias import SWING_TOL, sizing
from stscl import spec

HASH_LINE = "Inputs (sha256 of the extracted netlists, sizing.json, the Verilog models and the bench): "
RERUN_AGREE = spec.number("limits", "pvt_rerun_agree")      # V, the specification's: a rerun's margin against the report's


def entry(p, floor4):
    """'+35' (mV over 4 n U_T) or 'FAIL -3'."""
    num = f"{pvt.margin(p, floor4):+.0f}"
    return num if p.ok else f"FAIL {num}"


def margin_of(e):
    """The margin (mV) an entry states ('+35', 'FAIL -3'), or None ('FAIL' alone, '')."""
    last = e.split()[-1] if e.split() else ""
    return float(last) if last[:1] in ("+", "-") else None


def rerun_disagreement(reported, now):
    """Why a rerun's entry `now` disagrees with the report's entry `reported`, or None: it agrees (the
    same verdict, a margin in both or in neither, the margins at most RERUN_AGREE apart; both in whole mV
    as the report has them)."""
    if reported.startswith("FAIL") != now.startswith("FAIL"):
        return f"verdict: the report has {reported!r}, the rerun {now!r}"
    a, b = margin_of(reported), margin_of(now)
    if (a is None) != (b is None):
        return f"margin: the report has {reported!r}, the rerun {now!r}"
    if a is not None and abs(a - b) > RERUN_AGREE * 1e3:
        return f"margin: the report has {a:+.0f} mV, the rerun {b:+.0f} mV: more than {RERUN_AGREE * 1e3:g} mV apart"
    return None


def highest_passing(pts, i_ss, temps):
    """{corner: highest T of temps with every cell passing at every supply at T and every lower
    grid T} (None: fails at the lowest)."""
    by = {}
    for p in pts:
        by.setdefault(pvt.key(p)[1:], []).append(p.ok)
    out = {}
    for c in pvt.CORNERS:
        best = None
        for t in sorted(temps):
            if all(all(by.get((i_ss, c, t, v), [False])) for v in pvt.VDDS):
                best = t
            else:
                break
        out[c] = best
    return out


def report(pts, seconds, jobs, digest):
    s = sizing()
    lim = pvt.limit_table()
    cells = list(dict.fromkeys(p.cell for p in pts))
    at = {pvt.key(p): p for p in pts}
    lines = ["# PVT grid (issue 10)", "",
             "`python -m flow.pvt` (`make pvt`): flow.postlayout's bench and checks on every logic cell (every",
             "drive) and both converters, extracted, on the extracted replica bias fed I_SS, each differential",
             "input pair driven by an extracted stscl_buf and each output pair loading one, over corners",
             f"{'/'.join(pvt.CORNERS)} x VDD {'/'.join(f'{v:g}' for v in pvt.VDDS)} V, against the Verilog models.",
             f"Each vector held {pl.STEP * 1e6:g} us x 10 nA / I_SS. Pass: function equal to the model; plain outputs",
             f"within V_SW {s['V_SW'] * 1e3:.0f} mV +-{SWING_TOL:.0%} and above 4 n U_T, SFB outputs above 4 n U_T (of that",
             "corner, temperature and I_SS: sizing/limits.py); stscl_from_cmos above V_SW (1 - 10 %) and 4 n U_T;",
             f"stscl_to_cmos Y within {FULL:.0%} of its rail; every sample settled.", "",
             "Entries: the margin in mV of the smallest output swing over 4 n U_T (stscl_to_cmos: how far Y",
             "stays inside its rail spec); FAIL: the point fails a check (its first failure is listed below and",
             "in reports/not-yet-met.md), with its margin where there is one.", "",
             HASH_LINE + f"`{digest}`", ""]
    for i_ss, temps in pvt.grids():
        mine = [p for p in pts if abs(p.i_ss - i_ss) < 1e-15]
        if not mine:
            continue
        n_ok = sum(p.ok for p in mine)
        lines += [f"## I_SS = {pvt.label(i_ss)}", "", f"{n_ok} of {len(mine)} points pass.", "",
                  "4 n U_T (mV): " + "; ".join(f"{c} " + ", ".join(f"{t} C {lim[(i_ss, c, t)] * 1e3:.1f}" for t in temps)
                                                for c in pvt.CORNERS), ""]
        for c in pvt.CORNERS:
            cols = [(t, v) for t in temps for v in pvt.VDDS]
            lines += [f"### {pvt.label(i_ss)}, {c}", "",
                      "| cell | " + " | ".join(f"{t} C {v:g} V" for t, v in cols) + " |",
                      "|---|" + "---|" * len(cols)]
            for n in cells:
                row = []
                for t, v in cols:
                    p = at.get((n, i_ss, c, t, v))
                    row.append("" if p is None else entry(p, lim[(i_ss, c, t)]))
                lines.append(f"| {n} | " + " | ".join(row) + " |")
            lines.append("")
        if i_ss == pvt.LOW_I:
            hp = highest_passing(mine, i_ss, temps)
            lines += [f"Highest temperature at which every cell passes at every supply (and at every lower grid",
                      f"temperature), at {pvt.label(i_ss)}: " + ", ".join(
                          f"{c} {'none' if hp[c] is None else f'{hp[c]} C'}" for c in pvt.CORNERS) + ".", ""]
    lines += ["## Lowest margin per cell", "", "| cell | " + " | ".join(
        f"{pvt.label(i)}: lowest (mV) | at" for i, _ in pvt.grids()) + " |", "|---|" + "---|---|" * len(pvt.grids())]
    for n in cells:
        row = []
        for i_ss, _ in pvt.grids():
            ms = [(pvt.margin(p, lim[(i_ss, p.corner, p.temp)]), p) for p in pts if p.cell == n and abs(p.i_ss - i_ss) < 1e-15]
            if ms:
                m, p = min(ms, key=lambda x: x[0])
                row += [f"{m:+.0f}", f"{p.corner} {p.temp} C {p.vdd:g} V"]
            else:
                row += ["", ""]
        lines.append(f"| {n} | " + " | ".join(row) + " |")
    failed = [p for p in pts if not p.ok]
    lines += ["", f"## Failed points ({len(failed)})", ""]
    lines += [f"- {pvt.figure(pvt.key(p))}: {pvt.what_fails(p)}" for p in failed] or ["none"]
    per = seconds * jobs / max(1, len(pts))
    lines += ["", f"{sum(p.ok for p in pts)} of {len(pts)} points pass; {seconds:.0f} s on {jobs} ngspice workers "
              f"({per:.1f} worker-seconds per point).", ""]
    return "\n".join(lines)


def digest(text):
    m = re.search(re.escape(HASH_LINE) + r"`([0-9a-f]{64})`", text)
    return m.group(1) if m else None


def entries(text):
    """{(cell, I_SS, corner, temp, vdd): entry text} of the report's matrices."""
    out, cur, cols = {}, None, None
    currents = [g for g, _ in pvt.grids()]
    for line in text.splitlines():
        m = re.match(r"^### ([\d.]+) nA, (\w+)$", line)
        if m:
            cur, cols = (float(m.group(1)) * 1e-9, m.group(2)), None
            continue
        if line.startswith("#"):
            cur, cols = None, None
            continue
        if cur and line.startswith("| cell |"):
            cols = [tuple(re.match(r"(-?\d+) C ([\d.]+) V", h.strip()).groups()) for h in line.strip("|").split("|")[1:]]
            continue
        if cur and cols and line.startswith("| stscl_"):
            parts = [x.strip() for x in line.strip("|").split("|")]
            i_ss = min(currents, key=lambda g: abs(g - cur[0]))
            for (t, v), e in zip(cols, parts[1:]):
                out[(parts[0], i_ss, cur[1], int(t), float(v))] = e
        elif not line.startswith("|"):
            cols = None
    return out


def failed_figures(text):
    return {pvt.figure(k) for k, e in entries(text).items() if e.startswith("FAIL")}
