"""DC test of the replica bias (stscl_bias), from its hand-written CDL and the buffer's.

  python -m sizing.replica_bias     -> reports/replica-bias.md, sizing/replica_bias.json (write()),
                                       build/sizing/replica-bias.png

Bench: the bias cell fed I_SS at VBN and VREF = VDD - V_SW; a chain of three buffers on its
VBN / VBP, the first driven by ideal levels (VDD, VDD - V_SW); the third one's output swing
is what a cell deep in a block sees. Every corner, temperature and supply.
Fan-out: N buffers (one instance, m = N) switching in phase with 1 us edges into 10 fF
each, while a quiet buffer on the same bias holds its outputs: the largest N for which the
quiet swing stays within FANOUT_TOL of its static value, at that N and every smaller one.
The swing spec: within SWING_TOL of V_SW and above 4 n U_T of that corner and temperature.
SWING_TOL and FANOUT_TOL are the specification's (spec/nimble_tail.toml [limits]).
"""
import json
import sys
import time
from pathlib import Path

from stscl import spec

from . import spice
from .netlist import cells

ROOT = Path(__file__).resolve().parents[1]
JSON = ROOT / "sizing" / "replica_bias.json"
REPORT = ROOT / "reports" / "replica-bias.md"
VDDS = (0.7, 1.2)
SWING_TOL = spec.number("limits", "swing_tol")     # the specification's swing window
FANOUT_TOL = spec.number("limits", "bias_fanout_tol")     # the specification's fan-out tolerance
FANOUTS = (1, 2, 5, 10, 20, 50, 100)
C_EACH = 10e-15


def sizing():
    return json.loads((ROOT / "sizing" / "sizing.json").read_text())


def _bench(corner, bias_text, i_ss):
    return (spice.header(corner, "replica bias DC test") + bias_text + cells("stscl_buf")
            + f"vdd vdd 0 1.2\niref vdd vbn {i_ss}\nvref vref 0 1\nvi1 i1 0 1.2\nvi2 i2 0 1\n"
            "XB vbn vbp vref vdd 0 stscl_bias\n"
            "X1 i1 i2 o1 o1n vbn vbp vdd 0 stscl_buf\n"
            "X2 o1 o1n o2 o2n vbn vbp vdd 0 stscl_buf\n"
            "X3 o2 o2n o3 o3n vbn vbp vdd 0 stscl_buf\n")


def sweep(bias_text, i_ss, v_sw, probes, vdds=VDDS, tag="rbias"):
    """{(corner, temp, vdd): [value of each probe]}: the bias with three buffers (_bench) at every
    corner, temperature and supply in vdds, VREF = VDD - v_sw; probes are ngspice expressions."""
    echo = " ".join(f"$&{p}" for p in probes)
    jobs = []
    for c in spice.CORNERS:
        d = _bench(c, bias_text, i_ss) + ".control\n"
        for t in spice.TEMPS:
            for v in vdds:
                lo = v - v_sw
                d += (f"option temp={t}\nalter vdd dc={v}\nalter vi1 dc={v}\nalter vi2 dc={lo:.4f}\n"
                      f"alter vref dc={lo:.4f}\nop\necho RES {t} {v} {echo}\n")
        jobs.append((f"{tag}_{c}", d + ".endc\n.end\n"))
    out = {}
    for (name, _), text in zip(jobs, spice.run_many(jobs)):
        corner = name.rsplit("_", 1)[1]
        for line in text.splitlines():
            if line.startswith("RES"):
                _, t, v, *vals = line.split()
                out[(corner, int(t), float(v))] = [float(x) for x in vals]
    return out


def dc(bias_text=None, tag="rbias", probe_r=True):
    """{(corner, temp, vdd): {VBN, VBP, R, swing, I_DD}} over every corner, temperature, supply.
    probe_r: read the replica node R by its CDL name (an extracted netlist has its own names:
    then R is reported as VREF's value, unread)."""
    r_node = "xb.r" if probe_r else "vref"
    s = sizing()
    res = sweep(bias_text or cells("stscl_bias"), s["I_SS"], s["V_SW"],
                ("v(vbn)", "v(vbp)", f"v({r_node})", "v(o3)", "v(o3n)", "i(vdd)"), tag=tag)
    return {k: dict(VBN=vbn, VBP=vbp, R=r, swing=o3 - o3n, I_DD=-idd)
            for k, (vbn, vbp, r, o3, o3n, idd) in res.items()}


def limits():
    """(corner, temp) -> 4 n U_T from the sizing study; V_SW and the tolerance."""
    s = sizing()
    return {(e["corner"], e["temp"]): e["4nUT"] for e in s["slope"]}, s["V_SW"]


def failures(points):
    """Points whose swing misses the spec, each with its reason."""
    four_nut, v_sw = limits()
    bad = []
    for (c, t, v), p in sorted(points.items()):
        if abs(p["swing"] - v_sw) > SWING_TOL * v_sw:
            bad.append(f"{c} {t} C {v} V: swing {p['swing']*1e3:.1f} mV outside V_SW {v_sw*1e3:.0f} mV +-{SWING_TOL:.0%}")
        elif p["swing"] < four_nut[(c, t)]:
            bad.append(f"{c} {t} C {v} V: swing {p['swing']*1e3:.1f} mV below 4nU_T {four_nut[(c, t)]*1e3:.1f} mV")
    return bad


def _kick_deck(n, v, corner="tt", temp=27):
    s = sizing()
    lo = v - s["V_SW"]
    return (spice.header(corner, f"replica bias fan-out N={n}") + cells("stscl_bias", "stscl_buf")
            + f".option temp={temp}\nvdd vdd 0 {v}\niref vdd vbn {s['I_SS']}\nvref vref 0 {lo}\n"
            f"vi1 i1 0 {v}\nvi2 i2 0 {lo}\nXB vbn vbp vref vdd 0 stscl_bias\n"
            "X1 i1 i2 o1 o1n vbn vbp vdd 0 stscl_buf\nX2 o1 o1n o2 o2n vbn vbp vdd 0 stscl_buf\n"
            f"vp p 0 pulse({v} {lo} 20u 1u 1u 40u 80u)\nvpn pn 0 pulse({lo} {v} 20u 1u 1u 40u 80u)\n"
            f"XN p pn on onn vbn vbp vdd 0 stscl_buf m={n}\ncon on 0 {n * C_EACH}\nconn onn 0 {n * C_EACH}\n"
            ".control\ntran 0.2u 160u\nlet sw = v(o2)-v(o2n)\n"
            "meas tran sw0 avg sw from=12u to=18u\nmeas tran swmin min sw from=18u to=160u\n"
            "meas tran swmax max sw from=18u to=160u\n.endc\n.end\n")


def excursion(sw0, swmin, swmax):
    """The quiet swing's worst excursion from its static value sw0, below (swmin) or above (swmax),
    relative to sw0."""
    return max(sw0 - swmin, swmax - sw0) / sw0


def largest_fanout(dev):
    """The fan-out from dev ({N: worst relative excursion}): the largest N whose excursion, and that of
    every smaller N of dev, is within FANOUT_TOL (a smaller N that misses caps it); 0 if the smallest misses."""
    n_max = 0
    for n in sorted(dev):
        if dev[n] > FANOUT_TOL:
            break
        n_max = n
    return n_max


def fanout(v):
    """Largest N of FANOUTS whose in-phase switching, and that of every smaller N, keeps the quiet swing
    within FANOUT_TOL (largest_fanout); returns (N, {N: worst relative excursion})."""
    jobs = [(f"rbias_fan_{n}_{v}", _kick_deck(n, v)) for n in FANOUTS]
    dev = {}
    for (name, _), text in zip(jobs, spice.run_many(jobs)):
        n = int(name.split("_")[2])
        dev[n] = excursion(*(spice.meas(text, k) for k in ("sw0", "swmin", "swmax")))
    return largest_fanout(dev), dev


def json_text(points, fan):
    """sizing/replica_bias.json's text: every point's measures, the fan-out at each supply."""
    spice_json = {f"{c}_{t}_vdd{v}": p for (c, t, v), p in points.items()}
    return json.dumps({"source": "python -m sizing.replica_bias", "points": spice_json,
                       "fanout": {str(v): f[0] for v, f in fan.items()}}, indent=1) + "\n"


def write(points, fan, root=ROOT):
    """sizing/replica_bias.json and reports/replica-bias.md under root (the repository's by default)."""
    from .run import write_atomic
    write_atomic(Path(root) / JSON.relative_to(ROOT), json_text(points, fan))
    write_atomic(Path(root) / REPORT.relative_to(ROOT), report(points, fan))


def report(points, fan):
    four_nut, v_sw = limits()
    lines = ["# Replica bias (stscl_bias): DC test", "",
             "`python -m sizing.replica_bias` (ngspice on the hand-written CDL of stscl_bias and",
             "stscl_buf). The bias is fed I_SS at VBN and VREF = VDD - V_SW. A chain of three",
             "buffers uses its VBN / VBP; the swing is the third buffer's. Spec: within",
             f"+-{SWING_TOL:.0%} of V_SW = {v_sw*1e3:.0f} mV and above 4 n U_T. Plot: build/sizing/replica-bias.png.", "",
             "| corner | T (C) | VDD (V) | VBN (mV) | VBP (mV) | R - VREF (mV) | swing (mV) | 4nU_T (mV) | I_DD, bias + 3 buffers (nA) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (c, t, v), p in sorted(points.items()):
        lines.append(f"| {c} | {t} | {v} | {p['VBN']*1e3:.1f} | {p['VBP']*1e3:.1f} | "
                     f"{(p['R'] - (v - v_sw))*1e3:+.1f} | {p['swing']*1e3:.1f} | {four_nut[(c, t)]*1e3:.1f} | {p['I_DD']*1e9:.1f} |")
    sw = [p["swing"] for p in points.values()]
    lines += ["", f"Swing held: {min(sw)*1e3:.1f} to {max(sw)*1e3:.1f} mV over every corner, temperature and supply.",
              "Failures: " + ("; ".join(failures(points)) or "none"), "",
              "## Fan-out", "",
              f"N buffers on one bias cell switch in phase (1 us edges, {C_EACH*1e15:.0f} fF each) while a",
              f"quiet buffer on the same VBN / VBP holds its output (tt, 27 C). Limit: the quiet swing within",
              f"+-{FANOUT_TOL:.0%} of its static value. VBN / VBP carry no DC current, so DC loading is not the limit:",
              "coupling through the loads' and tails' gate capacitance is.", "",
              "| VDD (V) | " + " | ".join(f"N={n}" for n in FANOUTS) + " | fan-out |",
              "|---|" + "---|" * (len(FANOUTS) + 1)]
    for v, (n_max, dev) in fan.items():
        lines.append(f"| {v} | " + " | ".join(f"{dev[n]:.1%}" for n in FANOUTS) + f" | **{n_max}** |")
    lines += ["", f"One bias cell may drive {min(n for n, _ in fan.values())} cells switching in phase; cells that "
              "switch at random times disturb the bias less.", ""]
    return "\n".join(lines)


def four_nut_line(four_nut):
    """The plot's 4 n U_T line: (temperatures in order, the highest 4 n U_T of spice.CORNERS at each)."""
    ts = sorted({t for _, t in four_nut})
    return ts, [max(four_nut[(c, t)] for c in spice.CORNERS) for t in ts]


def plot(points, path):
    """Swing against temperature, one line per corner and supply, with the spec band."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    four_nut, v_sw = limits()
    fig, ax = plt.subplots(figsize=(6, 4))
    for c in spice.CORNERS:
        for v, style in zip(VDDS, ("--", "-")):
            ts = sorted(t for (cc, t, vv) in points if cc == c and vv == v)
            ax.plot(ts, [points[(c, t, v)]["swing"] * 1e3 for t in ts], style, marker="o", label=f"{c} {v} V")
    ax.axhspan((1 - SWING_TOL) * v_sw * 1e3, (1 + SWING_TOL) * v_sw * 1e3, alpha=0.15, label="spec")
    ts, floor = four_nut_line(four_nut)
    ax.plot(ts, [f * 1e3 for f in floor], "k:", label="4 n U_T")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("buffer swing on the replica bias (mV)")
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main():
    t0 = time.time()
    print("replica bias: DC over corners ...", flush=True)
    points = dc()
    print(f"  {len(points)} points ({time.time() - t0:.0f} s); fan-out ...", flush=True)
    fan = {v: fanout(v) for v in VDDS}
    write(points, fan)
    plot(points, spice.BUILD / "replica-bias.png")
    bad = failures(points)
    print(f"done in {time.time() - t0:.0f} s; " + ("; ".join(bad) if bad else "every point meets the spec"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
