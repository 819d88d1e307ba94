"""Self-load: the capacitance each cell puts on its own outputs, split into wire, well junction and
device C, on the extracted netlists (issue 11).

  python -m flow.output_cap [--jobs N]      (make output-cap)
      -> reports/output-cap.md, the "output C " rows of reports/not-yet-met.md

Per output node (Z/Z_N, Q/Q_N; and in SFB cells each core node, the follower's gate, where the
core's own delay is set):
- wire: Magic's C on the net (every coupling and ground C of the extracted netlist, flow.extraction)
  less the junction lines;
- junction: the load wells' NWell-to-substrate C that flow.extraction adds (CJW lines: the kit's
  ddnwpsub at zero bias, verify/junction_cap.py; the note in the report says why and what the
  bias would give);
- device: the rest of the total, the total measured in ngspice by a 1 A AC current into the node
  (C = Im(I / V) / (2 pi f) at FREQ) with the cell held at its first input vector on the extracted
  bias, tt 27 C, VDD; both levels (high and low) are read from the two outputs of the pair. A
  follower's output has no small-signal C of its own (the current injected there moves the core node
  through C_gs, and the follower's g_m turns that into a negative imaginary part): there the device
  C is not given, and the total is wire + junction.
The aim (issue 11): a plain output at most AIM; each output above it is a row of the list.
"""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from flow import not_yet_met, postlayout as pl, static_bench
from flow.extraction import extracted_netlist
from flow.runner import jobs_parser, write_atomic
from stscl import spec
from verify import junction_cap, pex_crosscheck
from verify.ngspice_deck import run as ngspice, value

ROOT = pl.ROOT
BUILD = os.path.join(ROOT, "build", "output_cap")
REPORT = os.path.join(ROOT, "reports", "output-cap.md")
CORNER, TEMP, VDD = "tt", 27, 0.7
FREQ = 1e5                 # Hz: well below the output pole of a 21 Mohm load on ~10 fF (~0.8 MHz)
AIM = spec.number("limits", "output_c")    # F on a plain output (issue 11): the specification's
PREFIX = "output C "
ISSUE = 11
OUT = re.compile(r"^(Z|Q)(_N)?$")


def nodes(text, name):
    """[(label, node)]: the outputs, and in SFB cells the core nodes (the gate of each follower:
    an NMOS whose drain is VDD and whose source is an output)."""
    from verify import subckt
    ports = subckt.ports(text, name)
    outs = [p for p in ports if OUT.match(p)]
    found = [(o, o) for o in outs]
    if "_sfb" in name:
        for line in text.splitlines():
            p = line.split()
            if len(p) > 5 and p[0][0] in "Xx" and p[5] == "sg13_lv_nmos" and "VDD" in (p[1], p[3]):
                src = p[3] if p[1] == "VDD" else p[1]
                if src in outs:
                    found.append((f"core node (follower to {src})", p[2]))
    return found


def split(sim_path, name):
    """{node: (wire F, junction F)} of every net of the extracted netlist (flow.postlayout's reading)."""
    caps_all = pex_crosscheck.magic_caps(sim_path)
    jcaps = {}
    for line in open(sim_path):
        if line.startswith("CJW"):
            p = line.split()
            jcaps[(p[1], p[2])] = jcaps.get((p[1], p[2]), 0.0) + _farad(p[3]) * 1e15   # fF, as magic_caps
    return lambda node: ((pex_crosscheck.total(caps_all, node) - pex_crosscheck.total(jcaps, node)) * 1e-15,
                         pex_crosscheck.total(jcaps, node) * 1e-15)


def _farad(text):
    return float(text[:-1]) * {"f": 1e-15, "p": 1e-12, "a": 1e-18}[text[-1]]


def _in_subckt(node):
    return node if OUT.match(node) else f"xdut.{node}"


def measure(name, sim=None, run_dir=None):
    """[(label, node, wire F, junction F, total F, level V)] of one cell."""
    sim = sim or extracted_netlist(name)
    text = open(sim).read()
    found = nodes(text, name)
    parts = split(sim, name)
    out = []
    for k, (lab, node) in enumerate(found):
        d, _, n = static_bench.bench(name, CORNER, TEMP, text, extracted_netlist("stscl_bias"), VDD,
                                     title="output C")
        probe = n.get(node, _in_subckt(node).lower())
        d += [f"iac 0 {probe} dc 0 ac 1", ".control", "op", f"let lvl = v({probe})", "print lvl",
              f"ac lin 1 {FREQ} {FREQ}", f"let cnode = imag(1 / v({probe})) / (2 * pi * {FREQ})",
              "print cnode", ".endc", ".end", ""]
        res = ngspice("\n".join(d), run_dir or os.path.join(BUILD, name), f"{name}_{k}")
        wire, junction = parts(node)
        follower_out = "_sfb" in name and OUT.match(lab)
        out.append((lab, node, wire, junction, None if follower_out else value(res, "cnode"), value(res, "lvl")))
    return out


def cells():
    """The cells with STSCL outputs: every logic cell at every drive and stscl_from_cmos."""
    return [n for n in pl.logic_cells() if n != "stscl_to_cmos"]


def misses(res):
    rows = []
    for name, found in res.items():
        if "_sfb" in name:
            continue
        for lab, _, wire, junction, total, _ in found:
            if OUT.match(lab) and total > AIM:
                rows.append((f"{PREFIX}{name} {lab}", "make output-cap (flow/output_cap.py): reports/output-cap.md",
                             f"{total * 1e15:.2f} fF on the output (wire {wire * 1e15:.2f}, junction "
                             f"{junction * 1e15:.2f}, device {(total - wire - junction) * 1e15:.2f}), aim "
                             f"at most {AIM * 1e15:g} fF", ISSUE))
    return rows


def report(res):
    lines = ["# Self-load: the C each cell puts on its own outputs", "",
             "Written by `python -m flow.output_cap` (`make output-cap`). Extracted netlists (Magic, flow.extraction); "
             f"total C by AC current injection at {FREQ / 1e3:g} kHz, {CORNER} {TEMP} C, VDD {VDD} V, the cell held at "
             "its first input vector on the extracted bias (level: the node's DC voltage). Device C = total - wire - "
             f"junction (a follower's output: not given, its total is wire + junction; see flow/output_cap.py). "
             f"Aim: a plain output at most {AIM * 1e15:g} fF.", "",
             "| cell | node | level (V) | wire (fF) | junction (fF) | device (fF) | total (fF) |", "|---|---|---|---|---|---|---|"]
    for name, found in res.items():
        for lab, _, wire, junction, total, lvl in found:
            dev = "-" if total is None else f"{(total - wire - junction) * 1e15:.2f}"
            tot = (wire + junction) if total is None else total
            lines.append(f"| {name} | {lab} | {lvl:.3f} | {wire * 1e15:.2f} | {junction * 1e15:.2f} | {dev} | "
                         f"{tot * 1e15:.2f} |")
    lines += ["", "## The junction model", ""] + junction_note()
    return "\n".join(lines) + "\n"


def junction_note(name="stscl_buf"):
    """Why the well junction is what it is, and what the conservative choice costs, on `name`'s
    load well (its area and perimeter as flow.extraction wrote them beside its CJW line)."""
    from sizing.replica_bias import sizing
    m = re.search(r"well ([0-9.]+) um2 / ([0-9.]+) um on (\S+)", open(extracted_netlist(name)).read())
    area, perim, net = float(m.group(1)), float(m.group(2)), m.group(3)
    k = junction_cap.kit_params()
    levels = (0.0, VDD - sizing()["V_SW"], VDD)
    by_v = junction_cap.kit_model_c(area, perim, levels, os.path.join(BUILD, "ddnwpsub"))
    c0 = k.c0(area, perim)
    return [f"The kit gives no NWell-to-substrate junction for a plain NWell: its process spec lists only source/drain "
            f"junctions, and the only NWell-to-substrate model in diodes.lib is `ddnwpsub`, the outer junction of the "
            f"`isolbox` (an NWell over nBuLay). flow.extraction takes it as the nearest model, at zero bias "
            f"(verify/junction_cap.py): area term cj {k.cj_area * 1e18:.2f} aF/um2, perimeter term cjsw "
            f"{k.cjsw_perim * 1e18:.1f} aF/um, and a fixed corner term of {k.c_corner * 1e15:.2f} fF per well "
            f"(doutcapcorner_mod, pj = 14.4 um whatever the well's size).",
            "",
            f"On {name}'s load well ({area:.4f} um2, {perim:.3f} um, on {net}): "
            f"area {k.cj_area * area * 1e15:.2f} + perimeter {k.cjsw_perim * perim * 1e15:.2f} + corner "
            f"{k.c_corner * 1e15:.2f} = {c0 * 1e15:.2f} fF at 0 V. The well sits at its output's level, reverse-biased "
            f"to the substrate: the same ddnwpsub in ngspice (dio_tt) gives "
            + ", ".join(f"{v:.2f} V {c * 1e15:.2f} fF" for v, c in by_v.items())
            + f". Zero bias is kept (the conservative choice: nothing in the kit measures a plain NWell); it costs "
            f"{(c0 - by_v[levels[1]]) * 1e15:.2f} fF per output against the low level at VDD {VDD} V, and the corner "
            f"term is {k.c_corner / c0 * 100:.0f} % of it: a smaller well saves only its area and perimeter terms."]


def run(names, jobs):
    for n in set(names) | {"stscl_bias"}:
        extracted_netlist(n)
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {n: ex.submit(measure, n) for n in names}
        res = {}
        for k, (n, f) in enumerate(futs.items(), 1):
            res[n] = f.result()
            print(f"[output C {k}/{len(futs)} {time.time() - t0:4.0f}s] {n}", flush=True)
    return res


def main(argv=None):
    ap = jobs_parser(__doc__)
    a = ap.parse_args(argv)
    res = run(cells(), a.jobs)
    rows = misses(res)
    write_atomic(REPORT, report(res))
    not_yet_met.replace(PREFIX, rows)
    print(f"wrote {REPORT}, {len(rows)} rows of {not_yet_met.PATH}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
