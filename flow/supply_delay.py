"""The buffer's delay over the supply (issue 11; the paper's supply-insensitivity claim): an STSCL
gate's delay is ln2 V_SW C_L / I_SS, in which VDD does not appear, so with its tail current held
by the bias the extracted stscl_buf at 10 fF keeps its delay from VDD 0.5 to 1.2 V.

  python -m flow.supply_delay [--jobs N]      (make supply-delay)
      -> reports/supply-delay.md, the "supply delay " rows of reports/not-yet-met.md,
         build/supply_delay/delay_vs_vdd.png

Bench: flow.pdp's (the extracted cell on the extracted stscl_bias fed I_SS, a differential step at
STSCL levels, C_L on each output), at each VDD of VDDS and each corner of CORNERS at 27 C.
The figure: at tt 27 C the delay's spread over VDDS, (max - min) / min, at most SPREAD; the other
corners are stated.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from flow import not_yet_met, pdp
from flow.extraction import extracted_netlist
from flow.runner import jobs_parser, save_figure, write_atomic
from stscl import spec
from verify.ngspice_run import one_folder_each

ROOT = pdp.ROOT
BUILD = os.path.join(ROOT, "build", "supply_delay")
REPORT = os.path.join(ROOT, "reports", "supply-delay.md")
CELL, C_L, TEMP = "stscl_buf", 10e-15, 27
VDDS = (0.5, 0.6, 0.7, 0.9, 1.2)
CORNERS = ("tt", "ss", "ff")
SPEC_CORNER = "tt"
SPREAD = spec.number("limits", "supply_spread")      # the specification's
PREFIX = "supply delay "
ISSUE = 11


def points():
    """[(corner, vdd)] of the study."""
    return [(c, v) for c in CORNERS for v in VDDS]


def run_dir_of(corner, vdd):
    """build/supply_delay/<cell>/<corner>_<temp>C_<vdd>V_<C_L>fF (pdp.run_dir_of under this flow's folder)."""
    return pdp.run_dir_of(CELL, C_L, vdd, corner, TEMP, root=BUILD)


def run(jobs):
    """{(corner, vdd): pdp.measure's {t_d, I, E, swing}}."""
    for n in (CELL, "stscl_bias"):
        extracted_netlist(n)
    pts = points()
    one_folder_each([(p, run_dir_of(*p)) for p in pts])
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {p: ex.submit(pdp.measure, CELL, C_L, run_dir_of(*p), p[1], p[0], TEMP) for p in pts}
        return {p: f.result() for p, f in futs.items()}


def spread(res, corner):
    t = [res[(corner, v)]["t_d"] for v in VDDS]
    return (max(t) - min(t)) / min(t)


def misses(res):
    s = spread(res, SPEC_CORNER)
    if s <= SPREAD:
        return []
    t = {v: res[(SPEC_CORNER, v)]["t_d"] for v in VDDS}
    return [(f"{PREFIX}{CELL} {C_L * 1e15:g} fF", "make supply-delay (flow/supply_delay.py): reports/supply-delay.md",
             f"delay {min(t.values()) * 1e9:.1f} .. {max(t.values()) * 1e9:.1f} ns over VDD {min(VDDS)}-{max(VDDS)} V "
             f"({SPEC_CORNER} {TEMP} C): spread {s * 100:.1f} %, aim at most {SPREAD * 100:.0f} %", ISSUE)]


def report(res):
    lines = ["# Delay over the supply", "",
             f"Written by `python -m flow.supply_delay` (`make supply-delay`). The extracted {CELL} on the extracted "
             f"stscl_bias fed I_SS, {C_L * 1e15:g} fF on each output, {TEMP} C (flow.pdp's bench): delay t_d "
             "(input to output differential zero crossing, both edges averaged) and the cell's current I at each "
             f"VDD. The figure: at {SPEC_CORNER} the spread (max - min) / min of t_d over VDD {min(VDDS)}-{max(VDDS)} V "
             f"at most {SPREAD * 100:.0f} % (the paper's supply insensitivity); {', '.join(c for c in CORNERS if c != SPEC_CORNER)} stated.", "",
             "| corner | " + " | ".join(f"{v} V t_d (ns) / I (nA)" for v in VDDS) + " | spread |",
             "|---|" + "---|" * (len(VDDS) + 1)]
    for c in CORNERS:
        cols = [f"{res[(c, v)]['t_d'] * 1e9:.1f} / {res[(c, v)]['I'] * 1e9:.2f}" for v in VDDS]
        lines.append(f"| {c} | " + " | ".join(cols) + f" | {spread(res, c) * 100:.1f} % |")
    return "\n".join(lines) + "\n"


def plot(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6))
    for c in CORNERS:
        ax.plot(VDDS, [res[(c, v)]["t_d"] * 1e9 for v in VDDS], "o-", label=c)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel(f"t_d (ns), {C_L * 1e15:g} fF")
    ax.set_title(f"{CELL} delay over the supply, {TEMP} C")
    ax.legend(fontsize=8)
    return save_figure(fig, path)


def main(argv=None):
    a = jobs_parser(__doc__).parse_args(argv)
    res = run(a.jobs)
    rows = misses(res)
    write_atomic(REPORT, report(res))
    not_yet_met.replace(PREFIX, rows)
    print(report(res))
    print(f"wrote {REPORT}, {len(rows)} rows of {not_yet_met.PATH}, {plot(res, os.path.join(BUILD, 'delay_vs_vdd.png'))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
