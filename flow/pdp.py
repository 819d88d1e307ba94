"""Energy per transition against its floor (the paper's eq. 3, PDP = ln2 VDD V_SW C_L): the
buffer, plain and with SFB outputs, extracted, driving external loads (issue 11).

  python -m flow.pdp [--jobs N]      (make pdp)
      -> reports/pdp.md, the "pdp " rows of reports/not-yet-met.md, build/pdp/pdp.png

Bench: the extracted cell on the extracted bias fed I_SS (flow.static_bench), tt 27 C, VDD; its
inputs a differential step at STSCL levels (EDGE ramps), each level held HOLD_TAUS x V_SW C / I
so that the output settles; C_L from each output to VSS. Measured: the delay t_d from the input's
differential zero crossing to the output's (both edges, averaged), the cell's whole current I (its
VSS pin: core and follower tails) averaged over the run, E = VDD I t_d. Against two floors:
ln2 VDD V_SW C_L on the external C alone, and on C_L plus the cell's own output C (the plain
output's total from flow.output_cap; an SFB output's wire + junction, its core node's C excluded:
it is the price the SFB pays inside). Aim: E over the external floor at most AIM from 30 fF up.
"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from flow import not_yet_met, output_cap, static_bench
from flow.extraction import extracted_netlist
from flow.runner import jobs_parser, save_figure, write_atomic
from sizing.replica_bias import sizing
from stscl import spec
from verify.ngspice_deck import run as ngspice, value
from verify.ngspice_run import one_folder_each

ROOT = output_cap.ROOT
BUILD = os.path.join(ROOT, "build", "pdp")
REPORT = os.path.join(ROOT, "reports", "pdp.md")
CELLS = ("stscl_buf", "stscl_buf_sfb1", "stscl_buf_sfb2", "stscl_buf_sfb4")
C_LS = (10e-15, 30e-15, 100e-15, 300e-15)
CORNER, TEMP, VDD = "tt", 27, 0.7
EDGE = 1e-9
HOLD_TAUS = 12
AIM = spec.number("limits", "pdp_floor_ratio")      # the specification's aim ...
AIM_FROM = spec.number("limits", "pdp_from")         # ... from this C_L up
PREFIX = "pdp "
ISSUE = 11


def hold(c_l):
    """How long each input level is held: HOLD_TAUS output time constants (V_SW C / I_SS) on C_L
    plus the cell's own ~20 fF."""
    s = sizing()
    return HOLD_TAUS * s["V_SW"] * (c_l + 20e-15) / s["I_SS"]


def deck(name, c_l, text, bias, vdd=VDD, corner=CORNER, temp=TEMP):
    s = sizing()
    v_sw = s["V_SW"]
    d, _, nodes = static_bench.bench(name, corner, temp, text, bias, vdd, title="energy per transition")
    d = [l for l in d if not l.startswith("v_a")]
    h, hi, lo = hold(c_l), vdd, vdd - v_sw
    d += [f"v_a a 0 pulse({lo} {hi} {h:.6g} {EDGE} {EDGE} {h:.6g} {2 * h:.6g})",
          f"v_a_n a_n 0 pulse({hi} {lo} {h:.6g} {EDGE} {EDGE} {h:.6g} {2 * h:.6g})"]
    d = [re.sub(r"^(XDUT .*) 0 (\S+)$", r"\1 vssdut \2", l) for l in d]
    d += ["vvssdut vssdut 0 0", f"cl_z z 0 {c_l:.6g}", f"cl_zn z_n 0 {c_l:.6g}"]
    t_end = 5 * h
    d += [".control", f"tran {h / 2000:.6g} {t_end:.6g}", "let din = v(a) - v(a_n)", "let dout = v(z) - v(z_n)",
          f"meas tran tin_r when din=0 rise=2", f"meas tran tout_r when dout=0 rise=2",
          f"meas tran tin_f when din=0 fall=2", f"meas tran tout_f when dout=0 fall=2",
          f"meas tran iavg avg i(vvssdut) from={h:.6g} to={t_end:.6g}",
          f"meas tran swing find dout at={3 * h - EDGE:.6g}", ".endc", ".end", ""]
    return "\n".join(d)


def coordinates(c_l, vdd=VDD, corner=CORNER, temp=TEMP):
    return f"{corner}_{temp}C_{vdd:g}V_{c_l * 1e15:g}fF"


def run_dir_of(name, c_l, vdd=VDD, corner=CORNER, temp=TEMP, root=BUILD):
    """<root>/<cell>/<corner>_<temp>C_<vdd>V_<C_L>fF: a folder per point, every coordinate of
    measure() in its name (ngspice_deck.run claims it: verify/ngspice_run.py)."""
    return os.path.join(root, name, coordinates(c_l, vdd, corner, temp))


def measure(name, c_l, run_dir=None, vdd=VDD, corner=CORNER, temp=TEMP):
    """{t_d, I, E, swing} of one cell at one external load (in run_dir, default run_dir_of's)."""
    text = open(extracted_netlist(name)).read()
    out = ngspice(deck(name, c_l, text, extracted_netlist("stscl_bias"), vdd, corner, temp),
                  run_dir or run_dir_of(name, c_l, vdd, corner, temp),
                  f"{name}_{coordinates(c_l, vdd, corner, temp)}", timeout=600)
    t_d = 0.5 * ((value(out, "tout_r") - value(out, "tin_r")) + (value(out, "tout_f") - value(out, "tin_f")))
    i = value(out, "iavg")
    return {"t_d": t_d, "I": i, "E": vdd * i * t_d, "swing": abs(value(out, "swing"))}


def floor(c):
    return math.log(2) * VDD * sizing()["V_SW"] * c


def own_c(cap_rows):
    """The cell's own C on an output: the plain output's AC total, an SFB output's wire + junction
    (flow.output_cap rows of one cell), the larger of the pair."""
    vals = [(wire + junction) if total is None else total
            for lab, _, wire, junction, total, _ in cap_rows if output_cap.OUT.match(lab)]
    return max(vals)


def points():
    """[(cell, C_L)] of the study."""
    return [(n, c) for n in CELLS for c in C_LS]


def run(jobs):
    pts = points()
    one_folder_each([(p, run_dir_of(*p)) for p in pts])
    for n in CELLS + ("stscl_bias",):
        extracted_netlist(n)
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {p: ex.submit(measure, *p) for p in pts}
        res = {p: f.result() for p, f in futs.items()}
    own = {n: own_c(output_cap.measure(n)) for n in CELLS}
    return res, own


def misses(res):
    rows = []
    for (name, c_l), r in res.items():
        ratio = r["E"] / floor(c_l)
        if c_l >= AIM_FROM and ratio > AIM:
            rows.append((f"{PREFIX}{name} {c_l * 1e15:g} fF", "make pdp (flow/pdp.py): reports/pdp.md",
                         f"energy per transition {ratio:.2f} x ln2 VDD V_SW C_L on the external C ({VDD} V, "
                         f"{CORNER} {TEMP} C), aim at most {AIM}", ISSUE))
    return rows


def report(res, own):
    s = sizing()
    lines = ["# Energy per transition against its floor", "",
             "Written by `python -m flow.pdp` (`make pdp`). The extracted buffer, plain and with SFB outputs, on the "
             f"extracted bias fed I_SS = {s['I_SS'] * 1e9:g} nA, {CORNER} {TEMP} C, VDD {VDD} V, C_L on each output; "
             "t_d from the input's differential zero crossing to the output's (rising and falling averaged), I the "
             f"cell's whole current (core and follower tails), E = VDD I t_d. Floor: ln2 VDD V_SW C_L (eq. 3, V_SW = "
             f"{s['V_SW'] * 1e3:.0f} mV) on the external C alone, and on C_L plus the cell's own output C "
             "(reports/output-cap.md). Aim: E / floor(external) at most "
             f"{AIM} from {AIM_FROM * 1e15:g} fF up.", "",
             "| cell | C_L (fF) | own C (fF) | t_d (ns) | I (nA) | swing (mV) | E (fJ) | E / floor(C_L) | "
             "E / floor(C_L + own) |", "|---|---|---|---|---|---|---|---|---|"]
    for (name, c_l), r in res.items():
        c_own = own[name]
        lines.append(f"| {name} | {c_l * 1e15:g} | {c_own * 1e15:.2f} | {r['t_d'] * 1e9:.1f} | {r['I'] * 1e9:.2f} | "
                     f"{r['swing'] * 1e3:.0f} | {r['E'] * 1e15:.3f} | {r['E'] / floor(c_l):.2f} | "
                     f"{r['E'] / floor(c_l + c_own):.2f} |")
    return "\n".join(lines) + "\n"


def plot(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.5, 3.8))
    for name in CELLS:
        cs = [c for n, c in res if n == name]
        ax.plot([c * 1e15 for c in cs], [res[(name, c)]["E"] / floor(c) for c in cs], "o-", label=name)
    ax.axhline(AIM, color="g", ls="--", lw=0.8, label=f"aim {AIM}")
    ax.axhline(1.0, color="k", lw=0.5)
    ax.set_xscale("log")
    ax.set_xlabel("external C_L per output (fF)")
    ax.set_ylabel("E / (ln2 VDD V_SW C_L)")
    ax.set_title(f"energy per transition, {CORNER} {TEMP} C {VDD} V")
    ax.legend(fontsize=7)
    return save_figure(fig, path)


def main(argv=None):
    ap = jobs_parser(__doc__)
    a = ap.parse_args(argv)
    res, own = run(a.jobs)
    rows = misses(res)
    write_atomic(REPORT, report(res, own))
    not_yet_met.replace(PREFIX, rows)
    print(f"wrote {REPORT}, {len(rows)} rows of {not_yet_met.PATH}, {plot(res, os.path.join(BUILD, 'pdp.png'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
