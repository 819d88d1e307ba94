"""Transient test of the level converters, from their hand-written CDL, beside a kit cell.

  python -m sizing.converters     -> reports/converters.md

The report records a sha256 of its inputs (inputs(): the netlists simulated, the kit files read,
sizing.json, the limits and grid read here, this module's source); stale() says why a report's
recorded hash is not today's (sizing/test_converters.py checks the committed one).

Chain: an STSCL buffer (driven at STSCL levels) -> stscl_to_cmos -> sg13g2_inv_1 (the kit's
own netlist, read where it lies) -> stscl_from_cmos -> an STSCL buffer as its load; all on
one replica bias cell. Every corner, temperature and supply. Checks:
- stscl_to_cmos: Y within FULL of each rail, following A; the kit inverter's output too;
- stscl_to_cmos at VDD 1.2 V: Y's 20-80 % edge at most the kit Liberty's default_max_transition
  (sg13g2_stdcell_typ_1p20V_25C.lib) on C_NET and the kit inverter's input (a kit input and a short
  routed net); at 0.7 V (no kit library there) it is reported. Its own VDD source gives the
  supply current it draws: static (its tails) and the peak while Y switches (the inverters' crowbar
  and the load's charge). The edge lasts about a ns inside a run of 160 us: the run is repeated
  with time points forced over each Y edge (REFINE: ever finer, around the edge the run before found);
- stscl_from_cmos: Z follows its CMOS input with at least V_SW (1 - SWING_TOL) and 4 n U_T
  of swing. Its pair sees full CMOS levels, so its off side leaks less than a cell's and
  its swing may exceed V_SW: more noise margin, so only the lower bound is a spec; the
  STSCL buffer it drives must then give a swing within the replica-bias spec.
"""
import hashlib
import os
import re
import sys
import time
from pathlib import Path

from stscl import spec

from . import spice
from .netlist import cells, instance
from .replica_bias import SWING_TOL, limits, sizing

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "converters.md"
HASH_LINE = ("Inputs (sha256 of the netlists simulated, the kit's sg13g2_stdcell netlist and Liberty file read, "
             "sizing.json, the limits and grid, sizing/converters.py): ")
CELLS = ("stscl_bias", "stscl_buf", "stscl_to_cmos", "stscl_from_cmos")
VDDS = (0.7, 1.2)
FULL = spec.number("limits", "cmos_full")     # the specification's: a CMOS level within this share of VDD of its rail
PERIOD = 80e-6
C_Y = 5e-15         # Y's load in the other benches (flow.postlayout, flow.pvt, flow.toggle_bench)
C_NET = 20e-15      # Y's load here: a short routed net (about 100 um) beside the kit inverter's input
LIMIT_VDD = 1.2     # the kit's Liberty limit on Y's edge holds at this supply
# forced time points around each Y edge, pass by pass: (half window, spacing) in s; the first run has
# none (its largest step is the output step, 0.1 us); ngspice drops points nearer than 5e-5 x tmax
REFINE = ((200e-9, 1e-9), (6e-9, 0.02e-9))
# Backward Euler (gear, order 1) with a charge tolerance 100x tighter than the default: with the
# stacked tail units, gear of order 2 and trap stalled ("timestep too small", at VBN) on some
# corners as the kit inverter switched, a different few each way; this setting ran every corner
INTEGRATION = "method=gear maxord=1 chgtol=1e-16"


def kit_spice():
    return os.path.join(str(spice.pdk_root()), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")


def kit_lib():
    return os.path.join(str(spice.pdk_root()), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                        "sg13g2_stdcell_typ_1p20V_25C.lib")


def kit_max_transition():
    """default_max_transition (s) of the kit's typical 1.2 V Liberty: what a kit input accepts."""
    text = open(kit_lib()).read()
    unit = re.search(r'time_unit\s*:\s*"1(\w+)"', text).group(1)
    scale = {"ns": 1e-9, "ps": 1e-12}[unit]
    return float(re.search(r"default_max_transition\s*:\s*([0-9.eE+-]+)", text).group(1)) * scale


def breakpoints(edges, half, step):
    """A PWL source whose corners force ngspice to take a step every `step` over edge +- half."""
    pts = sorted({round(tc + k * step, 14) for tc in edges for k in range(-int(half / step), int(half / step) + 1)})
    return ("vbrk brk 0 pwl(0 0 " + " ".join(f"{x:.12g} 0" for x in pts if x > 0) + f" {3 * PERIOD:.6g} 0)\n"
            "rbrk brk 0 1k\n")


def deck(corner, temp, v, to_cmos="stscl_to_cmos", from_cmos="stscl_from_cmos", text=None, around=None):
    s = sizing()
    lo, half = v - s["V_SW"], PERIOD / 2
    d = spice.header(corner, f"converters {corner} {temp} {v}")
    d += text or cells("stscl_bias", "stscl_buf", to_cmos, from_cmos)
    d += f".include {kit_spice()}\n.option temp={temp} {INTEGRATION}\n"
    d += f"vdd vdd 0 {v}\nvddc vddc 0 {v}\niref vdd vbn {s['I_SS']}\nvref vref 0 {lo}\n"
    if around:
        d += breakpoints(*around)
    d += instance("B", "stscl_bias", VBN="vbn", VBP="vbp", VREF="vref")
    d += f"va a 0 pulse({v} {lo} {half/2} 1u 1u {half} {PERIOD})\n"
    d += f"van an 0 pulse({lo} {v} {half/2} 1u 1u {half} {PERIOD})\n"
    d += instance("S", "stscl_buf", A="a", A_N="an", Z="s", Z_N="sn", VBN="vbn", VBP="vbp")
    d += instance("TC", to_cmos, A="s", A_N="sn", Y="y", VBN="vbn", VBP="vbp", VDD="vddc")
    d += f"cy y 0 {C_NET}\nXK yk y vdd 0 sg13g2_inv_1\n"
    d += instance("FC", from_cmos, A="yk", Z="z", Z_N="zn", VBN="vbn", VBP="vbp")
    d += instance("L", "stscl_buf", A="z", A_N="zn", Z="l", Z_N="ln", VBN="vbn", VBP="vbp")
    d += f".control\ntran 0.1u {2 * PERIOD}\n"
    # samples at the end of each phase: A high (t1), A low (t2)
    for tag, t in (("hi", PERIOD - 1e-6), ("lo", PERIOD + half - 1e-6)):
        d += f"meas tran y_{tag} find v(y) at={t}\nmeas tran yk_{tag} find v(yk) at={t}\n"
        for node in ("z", "zn", "l", "ln"):
            d += f"meas tran {node}_{tag} find v({node}) at={t}\n"
    d += (f"meas tran t_y trig v(s) val={v - s['V_SW']/2} fall=2 targ v(y) val={v/2} fall=2\n"
          f"meas tran ipk max i(vdd) from={PERIOD + 1e-6} to={2 * PERIOD}\n"
          f"meas tran imin min i(vdd) from={PERIOD + 1e-6} to={2 * PERIOD}\n"
          # the second period's Y edges: where they cross VDD / 2, their 20-80 % times, the converter's own current
          f"meas tran c_f when v(y)={v/2} fall=2\nmeas tran c_r when v(y)={v/2} rise=2\n"
          f"meas tran y_tf trig v(y) val={0.8 * v} fall=2 targ v(y) val={0.2 * v} fall=2\n"
          f"meas tran y_tr trig v(y) val={0.2 * v} rise=2 targ v(y) val={0.8 * v} rise=2\n"
          f"meas tran ic_static avg i(vddc) from={PERIOD - 5e-6} to={PERIOD - 1e-6}\n"
          f"meas tran ic_min min i(vddc) from={PERIOD + 1e-6} to={2 * PERIOD}\n"
          ".endc\n.end\n")
    return d


KEYS = [f"{a}_{b}" for a in ("y", "yk", "z", "zn", "l", "ln") for b in ("hi", "lo")] + \
    ["t_y", "ipk", "imin", "y_tf", "y_tr", "ic_static", "ic_min"]


def _points(points):
    return points or [(c, t, v) for c in spice.CORNERS for t in spice.TEMPS for v in VDDS]


def _name(tag, p, k):
    return f"{tag}_{p[0]}_{p[1]}_{p[2]}" + (f"_r{k}" if k else "")


def _measures(points, outs):
    return {p: {k: spice.meas(stdout, k) for k in KEYS} for p, stdout in zip(points, outs)}


def coarse(text=None, tag="conv", points=None):
    """{(corner, temp, vdd): measures} of the first run alone (no time points forced over Y's edges: its
    levels as run() has them, its edge times as coarse as the output step)."""
    points = _points(points)
    return _measures(points, _first(text, tag, points))


def _first(text, tag, points):
    return spice.run_many([(_name(tag, p, 0), deck(*p, text=text)) for p in points])


def _refined(text, tag, points, outs):
    """The runs after `outs` (the points' first runs) with time points forced over Y's edges, ever more
    finely around the edge the run before found (REFINE); the last runs' outputs."""
    for k, (half, step) in enumerate(REFINE, 1):
        edges = [(spice.meas(o, "c_f"), spice.meas(o, "c_r")) for o in outs]
        outs = spice.run_many([(_name(tag, p, k), deck(*p, text=text, around=(e, half, step)))
                               for p, e in zip(points, edges)])
    return outs


def run(text=None, tag="conv", points=None):
    """{(corner, temp, vdd): measures} at every point (or at `points`), Y's edges resolved at each (the
    report's figures); `text`: the cells' netlists."""
    points = _points(points)
    return _measures(points, _refined(text, tag, points, _first(text, tag, points)))


def checked(text=None, tag="conv", points=None):
    """What failures() reads at every point (or at `points`): each point's first run (the levels), and
    where the edge check applies (VDD = LIMIT_VDD) Y's edges resolved as run() resolves them; at the
    other supplies the edges stay as coarse as the first run's (reported by run(), checked by none)."""
    points = _points(points)
    outs = _first(text, tag, points)
    at = [k for k, p in enumerate(points) if p[2] == LIMIT_VDD]
    for k, o in zip(at, _refined(text, tag, [points[k] for k in at], [outs[k] for k in at])):
        outs[k] = o
    return _measures(points, outs)


def failures(points):
    four_nut, v_sw = limits()
    bad = []
    for (c, t, v), p in sorted(points.items()):
        at = f"{c} {t} C {v} V"
        if not (p["y_hi"] >= (1 - FULL) * v and p["y_lo"] <= FULL * v):
            bad.append(f"{at}: stscl_to_cmos Y {p['y_hi']:.3f} / {p['y_lo']:.3f} V is not full swing following A")
        edge = max(p["y_tr"], p["y_tf"])
        if v == LIMIT_VDD and edge > kit_max_transition():
            bad.append(f"{at}: stscl_to_cmos Y's edge {edge * 1e9:.2f} ns is over the kit's max_transition "
                       f"{kit_max_transition() * 1e9:.4g} ns")
        if not (p["yk_hi"] <= FULL * v and p["yk_lo"] >= (1 - FULL) * v):
            bad.append(f"{at}: the kit inverter after Y gives {p['yk_hi']:.3f} / {p['yk_lo']:.3f} V")
        for tag, sign in (("hi", -1), ("lo", +1)):     # Z follows the kit inverter's output
            sw, rx = (sign * (p[f"{a}_{tag}"] - p[f"{a}n_{tag}"]) for a in ("z", "l"))
            floor = max((1 - SWING_TOL) * v_sw, four_nut[(c, t)])
            state = "low" if tag == "hi" else "high"
            if sw < floor:
                bad.append(f"{at}: stscl_from_cmos Z - Z_N = {sign * sw * 1e3:+.1f} mV with its input {state}")
            if abs(rx - v_sw) > SWING_TOL * v_sw:
                bad.append(f"{at}: the buffer after stscl_from_cmos gives {sign * rx * 1e3:+.1f} mV with its input {state}")
    return bad


def report(points, digest):
    """reports/converters.md's text: the points' table and failures; digest: inputs_hash() of the run."""
    lines = ["# Level converters: transient test", "",
             "`python -m sizing.converters` (ngspice on the hand-written CDL, the kit's sg13g2_inv_1",
             "netlist as the CMOS cell between them). STSCL buffer -> stscl_to_cmos -> sg13g2_inv_1 ->",
             f"stscl_from_cmos -> STSCL buffer, one replica bias; {PERIOD*1e6:.0f} us period, {C_NET*1e15:.0f} fF on Y",
             "(a short routed net) beside the kit inverter's input.",
             f"Full swing: within {FULL:.0%} of VDD of each rail. STSCL swing: the replica-bias spec.",
             f"Y's edge (20-80 %): at most the kit's max_transition ({kit_max_transition() * 1e9:.4g} ns, "
             f"sg13g2_stdcell_typ_1p20V_25C.lib) at {LIMIT_VDD} V;",
             "stscl_to_cmos I_DD: its own VDD source, static (before the edge) and peak (while Y switches).", "",
             HASH_LINE + f"`{digest}`", "",
             "| corner | T (C) | VDD (V) | Y high / low (V) | kit inv out (V) | Z - Z_N (mV) | A -> Y delay (us) "
             "| Y rise / fall (ns) | stscl_to_cmos I_DD static (nA) / peak (uA) | I_DD peak, all (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (c, t, v), p in sorted(points.items()):
        lines.append(f"| {c} | {t} | {v} | {p['y_hi']:.3f} / {p['y_lo']:.3f} | {p['yk_lo']:.3f} / {p['yk_hi']:.3f} | "
                     f"{(p['z_lo'] - p['zn_lo'])*1e3:+.0f} / {(p['z_hi'] - p['zn_hi'])*1e3:+.0f} | "
                     f"{p['t_y']*1e6:.2f} | {p['y_tr']*1e9:.2f} / {p['y_tf']*1e9:.2f} | "
                     f"{-p['ic_static']*1e9:.1f} / {-p['ic_min']*1e6:.2f} | {max(abs(p['ipk']), abs(p['imin']))*1e6:.2f} |")
    bad = failures(points)
    lines += ["", "Failures: " + ("; ".join(bad) or "none"), "",
              "stscl_to_cmos's supply peak is its CMOS side: its three inverters (YB -> Y1 -> Y2 -> Y)",
              "cross and charge Y's load as Y switches; the first, long-L and small on the slow node YB, keeps",
              "the crowbar current of the slow part of the edge small. The STSCL side draws its constant tail",
              "currents. 'I_DD peak, all': the bench's other supply (bias, buffers, stscl_from_cmos, the kit",
              "inverter) over the second period.",
              f"Integration: {INTEGRATION} at the default step (a bench that runs at every corner;",
              "gear of order 2 and trap stalled on some), repeated with time points forced over each of Y's",
              "edges in the second period: " + ", then ".join(f"every {s * 1e12:g} ps over +-{h * 1e9:g} ns"
                                                            for h, s in REFINE) + ".", ""]
    return "\n".join(lines)


def inputs():
    """[(name, bytes)] the report is made from: the netlists of CELLS as the decks have them, the kit's
    sg13g2_stdcell netlist (sg13g2_inv_1) and Liberty file (max_transition) named under $PDK_ROOT,
    sizing.json (I_SS, V_SW, 4 n U_T), the limits and grid (cmos_full, swing_tol, corners, temperatures)
    and this module's source."""
    pdk = str(spice.pdk_root())
    kit = [(os.path.relpath(f, pdk), open(f, "rb").read()) for f in (kit_spice(), kit_lib())]
    grid = repr(dict(full=FULL, swing_tol=SWING_TOL, corners=spice.CORNERS, temps=spice.TEMPS))
    return [("netlists of " + ", ".join(CELLS), cells(*CELLS).encode())] + kit + [
        ("sizing/sizing.json", (ROOT / "sizing" / "sizing.json").read_bytes()),
        ("limits and grid", grid.encode()),
        ("sizing/converters.py", Path(__file__).read_bytes())]


def inputs_hash(items=None):
    """sha256 over inputs() (or items): each name and its bytes."""
    h = hashlib.sha256()
    for name, data in items or inputs():
        h.update(name.encode() + b"\0" + data + b"\0")
    return h.hexdigest()


def digest(text):
    """The inputs hash a report's text records (None: no such line)."""
    m = re.search(re.escape(HASH_LINE) + r"`([0-9a-f]{64})`", text)
    return m.group(1) if m else None


def stale(text, items=None):
    """Why a report's text is not of today's inputs (inputs(), or items), or None: it records their hash."""
    items, have = items or inputs(), digest(text)
    if have is None:
        return f"reports/converters.md records no inputs hash ('{HASH_LINE.strip()}'): run make converters"
    want = inputs_hash(items)
    if have != want:
        names = "; ".join(name for name, _ in items)
        return (f"reports/converters.md was made from other inputs ({have}) than today's ({want}: {names}): "
                "run make converters")
    return None


def main():
    t0 = time.time()
    digest_now = inputs_hash()
    points = run()
    from .run import write_atomic
    write_atomic(REPORT, report(points, digest_now))
    bad = failures(points)
    print(f"converters: {len(points)} points in {time.time() - t0:.0f} s; " + ("; ".join(bad) or "all pass"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
