"""The Liberty bench: one extracted cell in an open ngspice session at one corner, driven by ideal
ramps, and what is read off each transient.

  corners()                      -> {name: Corner}: the specification's Liberty corners, named as the kit names its files
  bias_point(corner)             -> (VBN, VBP): the extracted stscl_bias's operating point at the corner
  CellBench(cell, corner, bias, run_dir).run(events, loads, ...) -> Wave

Bench: build/extract/<cell>/<cell>_sim.spice (flow.extraction) at `.lib cornerMOSlv.lib mos_<corner>`,
its VBN / VBP held by ideal sources at the extracted bias cell's operating point (the bias fed
sizing.json's I_SS, VREF = VDD - V_SW: flow.static_bench's bias), its VDD through a 0 V source (the
cell's own supply current), each input pin driven by an ideal PWL ramp: STSCL pins between VDD - V_SW
and VDD, the complement pin the mirror of its true pin; a CMOS pin between 0 and VDD. Every output
carries the same load C to VSS. A ramp of slew s (20-80 %) lasts s / 0.6 (0-100 %).
The bias cell is left out of the transient: an edge kicks the real bias's VBN / VBP through the cell's C
by a few mV only (stscl_mux2 A -> Z at ff 125 C 0.7 V, 134 ns / 11 fF: VBN +2.7 / -0.9 mV, VBP -1.5 /
+0.9 mV; its delays 1-2 % shorter than with ideal sources); flow/liberty_resim.py (make liberty-resim,
tests/test_liberty.py) re-simulates one arc per cell with the extracted bias in the deck.

Read off a Wave (signals: the differential Z - Z_N of a pair, Y - VDD/2 of a CMOS output):
- delay: from the input's 50 % point (the zero crossing of A - A_N; VDD/2 of a CMOS pin) to the
  output's (zero crossing of Z - Z_N; Y at VDD/2); transition: 20-80 % of the output's settled swing;
- energy: VDD x the charge the cell's VDD pin draws from the event until the next, beyond its
  static current (the mean of the settled currents before and after);
- pin charge: the charge each input source delivers over that time (pin C = charge / level change).
"""
import json
import os
from dataclasses import dataclass

import numpy as np

from flow.extraction import extracted_netlist
from sizing.replica_bias import sizing
from stscl import spec
from verify import subckt
from verify.ngspice_deck import run as ngspice, value
from verify.ngspice_pipe import Session
from verify.tools import ToolError

RAMP = 0.6              # 20-80 % of a linear ramp
POINTS_PER_HOLD = 100   # ngspice's largest step: the shortest hold of a run / this
ABORTED = "simulation(s) aborted"
FALLBACK = (("trap", 1), ("gear", 1), ("trap", 10), ("gear", 10))
SETTLE = spec.number("limits", "liberty_settle")   # settled: the signal moves at most this share of its swing over a hold's last fifth
OUTPUTS = ("Z", "Q", "Y")
SUPPLIES = ("VBN", "VBP", "VREF", "VDD", "VSS")
CMOS_IN = {"stscl_from_cmos": ("A",)}
CMOS_OUT = {"stscl_to_cmos": ("Y",)}


@dataclass(frozen=True)
class Corner:
    name: str           # the file name's part: <process>_<V>V_<T>C as the kit names its files
    model: str          # cornerMOSlv.lib section: mos_<model>
    temp: float
    vdd: float


def corner_name(process, vdd, temp):
    t = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{vdd:.2f}".replace(".", "p") + f"V_{t}C"


def corners():
    """{name: Corner} of the specification's Liberty corners ([[liberty_corner]]: each named as the kit names
    its files, with its ngspice section, temperature and supply)."""
    out = {}
    for c in spec.liberty_corners():
        if c["name"] != corner_name(c["name"].split("_")[0], c["vdd"], c["temp"]):
            raise ToolError(f"{spec.PATH}: Liberty corner {c['name']} is not named <process>_<V>V_<T>C for "
                            f"{c['vdd']:g} V {c['temp']:g} C, as the kit names its files")
        out[c["name"]] = Corner(c["name"], c["model"], c["temp"], c["vdd"])
    return out


def bias_deck(corner, bias_net):
    s = sizing()
    return "\n".join([f"* bias point {corner.name}", f".lib cornerMOSlv.lib mos_{corner.model}",
                      f".include {bias_net}", f".option temp={corner.temp}", f"vdd vdd 0 {corner.vdd}",
                      f"iref vdd vbn {s['I_SS']}", f"vref vref 0 dc {corner.vdd - s['V_SW']:.6f} ac 1",
                      "vvssb vssb 0 0", "XBIAS vbn vbp vref vdd vssb stscl_bias",
                      ".control", "op", "print v(vbn) v(vbp) i(vvssb) i(vdd)", "ac lin 1 1k 1k",
                      "print imag(i(vref))", ".endc", ".end", ""])


def bias_point(corner, run_root):
    """{VBN, VBP, I_VSS, I_VDD, C_VREF} of the extracted stscl_bias at the corner (I_VSS: its whole
    current, the reference I_SS included; I_VDD: what its VDD pin and the reference draw from VDD;
    C_VREF: its VREF pin's C, AC at 1 kHz)."""
    out = ngspice(bias_deck(corner, extracted_netlist("stscl_bias")), os.path.join(run_root, "bias", corner.name),
                  "bias")
    return {"VBN": value(out, "v(vbn)"), "VBP": value(out, "v(vbp)"), "I_VSS": value(out, "i(vvssb)"),
            "I_VDD": -value(out, "i(vdd)"), "C_VREF": abs(value(out, "imag(i(vref))")) / (2 * np.pi * 1e3)}


class Pins:
    """A cell's pins from its extracted netlist: true inputs (a pair's true pin or a CMOS pin), their
    complements, output pairs (Z, Z_N) or CMOS outputs (Y)."""

    def __init__(self, cell, text):
        self.cell = cell
        self.ports = subckt.ports(text, cell)
        ins = [p for p in self.ports if p not in SUPPLIES and not p.startswith(OUTPUTS)]
        self.inputs = [p for p in ins if not (p.endswith("_N") and p[:-2] in ins)]
        self.pair = {p: f"{p}_N" for p in self.inputs if f"{p}_N" in ins}
        outs = [p for p in self.ports if p.startswith(OUTPUTS)]
        self.outputs = [p for p in outs if not (p.endswith("_N") and p[:-2] in outs)]
        self.out_pair = {p: f"{p}_N" for p in self.outputs if f"{p}_N" in outs}
        self.cmos_in = CMOS_IN.get(cell, ())
        self.cmos_out = CMOS_OUT.get(cell, ())

    def nodes(self):
        n = {p: p.lower() for p in self.ports}
        n.update(VDD="vdddut", VSS="0", VBN="vbn", VBP="vbp")
        return n

    def all_inputs(self):
        return [q for p in self.inputs for q in ([p, self.pair[p]] if p in self.pair else [p])]

    def all_outputs(self):
        return [q for p in self.outputs for q in ([p, self.out_pair[p]] if p in self.out_pair else [p])]


def levels(corner, cmos=False):
    """(low, high) of an input pin."""
    return (0.0, corner.vdd) if cmos else (corner.vdd - sizing()["V_SW"], corner.vdd)


def ramp_time(slew):
    return slew / RAMP


@dataclass
class Event:
    """Input `pin` (a true pin) ramps to `bit` starting at t, 20-80 % slew `slew`."""
    t: float
    pin: str
    bit: int
    slew: float
    fine: bool = True       # resolve its response finely (a measured event); False: a set-up step

    @property
    def cross(self):
        """Its 50 % point."""
        return self.t + ramp_time(self.slew) / 2

    @property
    def end(self):
        return self.t + ramp_time(self.slew)


class Wave:
    """One transient: time, differential signals of inputs and outputs, currents."""

    def __init__(self, cols, pins, corner, events, tstop):
        self.t = cols["time"]
        self.pins, self.corner, self.events, self.tstop = pins, corner, sorted(events, key=lambda e: e.t), tstop
        self.sig = {}
        for o in pins.outputs:
            if o in pins.out_pair:
                self.sig[o] = cols[f"v({o.lower()})"] - cols[f"v({pins.out_pair[o].lower()})"]
            else:
                self.sig[o] = cols[f"v({o.lower()})"] - corner.vdd / 2
        self.i_vdd = cols["i(vvdddut)"]
        self.i_pin = {p: cols[f"i(v_{p.lower()})"] for p in pins.all_inputs()}

    def at(self, sig, t):
        return float(np.interp(t, self.t, self.sig[sig]))

    def crossing(self, v, t0, t1, level, rising):
        """First time in [t0, t1] at which v crosses level in the given direction (linear)."""
        k = np.nonzero((self.t >= t0) & (self.t <= t1))[0]
        if len(k) < 2:
            return None
        k = np.concatenate(([max(k[0] - 1, 0)], k))
        a, b = v[k[:-1]] - level, v[k[1:]] - level
        hit = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
        for j in hit:
            i0, i1 = k[j], k[j + 1]
            tc = self._cubic(v, i0, i1, level)
            if tc is None:
                tc = self.t[i0] + (self.t[i1] - self.t[i0]) * (-a[j]) / (b[j] - a[j])
            if t0 <= tc <= t1:
                return float(tc)
        return None

    def _cubic(self, v, i0, i1, level):
        """The crossing of level between samples i0 and i1 on the cubic through the four samples
        around them (the solver's steps are coarse away from its breakpoints); None if it leaves."""
        lo, hi = max(i0 - 1, 0), min(i1 + 2, len(self.t))
        if hi - lo < 4:
            return None
        ts, ys = self.t[lo:hi], v[lo:hi] - level
        t_a, t_b = self.t[i0], self.t[i1]
        scale = t_b - t_a
        if scale <= 0:
            return None
        p = np.polyfit((ts - t_a) / scale, ys, 3)
        f0, f1 = np.polyval(p, 0.0), np.polyval(p, 1.0)
        if f0 * f1 > 0:
            return None
        a, b = 0.0, 1.0
        for _ in range(40):
            m = 0.5 * (a + b)
            if np.polyval(p, m) * f0 > 0:
                a = m
            else:
                b = m
        return t_a + scale * 0.5 * (a + b)

    def window(self, e):
        """[start, end) of event e: until the next event (or the end of the run)."""
        later = [x.t for x in self.events if x.t > e.t]
        return e.t, (min(later) if later else self.tstop)

    def settled(self, sig, t_end, span, swing):
        return abs(self.at(sig, t_end) - self.at(sig, t_end - span / 5)) <= SETTLE * abs(swing)

    def response(self, e, out):
        """What output `out` does after event e: None if it does not switch, else {rise, delay,
        transition} (ToolError if it has not settled before the next event)."""
        t0, t1 = self.window(e)
        v = self.sig[out]
        before, after = self.at(out, t0), self.at(out, t1)
        swing = after - before
        if not self.settled(out, t1, t1 - t0, swing if abs(swing) > 1e-3 else max(abs(before), 1e-3)):
            raise ToolError(f"{self.pins.cell} {self.corner.name}: {out} not settled before {t1:.4g} s "
                            f"(event {e.pin} -> {e.bit} at {e.t:.4g} s)")
        if np.sign(before) == np.sign(after):
            return None
        rise = after > before
        tc = self.crossing(v, t0, t1, 0.0, rise)
        lo, hi = (before, after) if rise else (after, before)
        t20 = self.crossing(v, t0, t1, lo + 0.2 * (hi - lo), rise)
        t80 = self.crossing(v, t0, t1, lo + 0.8 * (hi - lo), rise)
        if tc is None or t20 is None or t80 is None:
            raise ToolError(f"{self.pins.cell} {self.corner.name}: {out} switched but no clean crossing")
        return {"rise": bool(rise), "delay": tc - e.cross, "transition": abs(t80 - t20), "swing": float(hi - lo)}

    def coarse_edges(self, events, samples):
        """Spans [t0, t1] that hold a measured output edge (an output switching after one of `events`)
        with a step between its 20 % and 80 % crossings longer than a `samples`-th of their distance: from
        the last sample before the edge's 20 % level to the first past its 80 % level, where the edge
        must lie. (A count of points would pass an edge that has moved partly out of the points forced
        around it in the run before: a few ns of difference in a slow node's integration.)"""
        spans = []
        for e in events:
            t0, t1 = self.window(e)
            for out in self.pins.outputs:
                v = self.sig[out]
                before, after = self.at(out, t0), self.at(out, t1)
                if np.sign(before) == np.sign(after):
                    continue
                s = 1 if after > before else -1
                lo, hi = before + 0.2 * (after - before), before + 0.8 * (after - before)
                k = np.nonzero((self.t >= t0) & (self.t <= t1))[0]
                past_hi = k[s * (v[k] - hi) >= 0]
                if not len(past_hi):
                    continue
                i1 = past_hi[0]
                below_lo = k[(k < i1) & (s * (v[k] - lo) <= 0)]
                i0 = below_lo[-1] if len(below_lo) else k[0]
                t20 = self.crossing(v, t0, t1, lo, s > 0)
                t80 = self.crossing(v, t0, t1, hi, s > 0)
                step = float(np.max(np.diff(self.t[i0:i1 + 1])))
                if t20 is None or t80 is None or step * samples > abs(t80 - t20):
                    spans.append((float(self.t[i0]), float(self.t[i1])))
        return spans

    def _integral(self, y, t0, t1):
        k = (self.t >= t0) & (self.t <= t1)
        return float(np.trapezoid(y[k], self.t[k]))

    def _mean(self, y, t0, t1):
        k = (self.t >= t0) & (self.t <= t1)
        return float(np.mean(y[k])) if k.any() else float(np.interp(t1, self.t, y))

    def energy(self, e):
        """VDD x the charge drawn from VDD from e until the next event, beyond the static current."""
        t0, t1 = self.window(e)
        prev = [x.t for x in self.events if x.t < e.t]
        p0 = max(prev) if prev else 0.0
        span = t1 - t0
        i_before = self._mean(self.i_vdd, t0 - min(t0 - p0, span) / 5, t0)
        i_after = self._mean(self.i_vdd, t1 - span / 5, t1)
        q = self._integral(self.i_vdd, t0, t1) - 0.5 * (i_before + i_after) * span
        return self.corner.vdd * q

    def static_current(self):
        """The cell's VDD current at the end of the run (settled)."""
        return self._mean(self.i_vdd, self.tstop * 0.95, self.tstop)

    def pin_charge(self, e):
        """{pin: charge delivered into it from e until the next event} for e's pin (and complement)."""
        t0, t1 = self.window(e)
        pins = [e.pin] + ([self.pins.pair[e.pin]] if e.pin in self.pins.pair else [])
        return {p: -self._integral(self.i_pin[p], t0, t1) for p in pins}


class CellBench:
    """One extracted cell in an open ngspice session at one corner (see the module docstring)."""

    def __init__(self, cell, corner, bias, run_dir, netlist=None):
        self.cell, self.corner, self.bias, self.run_dir = cell, corner, bias, run_dir
        net = netlist or extracted_netlist(cell)
        self.pins = Pins(cell, open(net).read())
        nodes = self.pins.nodes()
        d = [f"* Liberty bench {cell} {corner.name}", f".lib cornerMOSlv.lib mos_{corner.model}", f".include {net}",
             f".option temp={corner.temp}", f"vdd vdd 0 {corner.vdd}", f"vvbn vbn 0 {bias['VBN']:.6f}",
             f"vvbp vbp 0 {bias['VBP']:.6f}", "vvdddut vdd vdddut 0"]
        for p in self.pins.all_inputs():
            lo = levels(corner, p in self.pins.cmos_in)[0]
            d.append(f"v_{p.lower()} {nodes[p]} 0 pwl(0 {lo:.6f} 1 {lo:.6f})")
        d += ["vbreak nbreak 0 pwl(0 0 1 0)", "rbreak nbreak 0 1k"]
        d.append(f"XDUT {' '.join(nodes[p] for p in self.pins.ports)} {cell}")
        for o in self.pins.all_outputs():
            d.append(f"c_{o.lower()} {nodes[o]} 0 1f")
        self.session = Session("\n".join(d) + "\n", run_dir, "bench")
        self.runs = 0

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def pwl(self, pin, start_bit, events):
        """PWL points of a true pin (and of its complement) for its events."""
        cmos = pin in self.pins.cmos_in
        lo, hi = levels(self.corner, cmos)
        lvl = lambda b: hi if b else lo
        true, comp, bit = [(0.0, lvl(start_bit))], [(0.0, lvl(1 - start_bit))], start_bit
        for e in sorted(events, key=lambda e: e.t):
            if e.bit == bit:
                continue
            true += [(e.t, lvl(bit)), (e.end, lvl(e.bit))]
            comp += [(e.t, lvl(1 - bit)), (e.end, lvl(1 - e.bit))]
            bit = e.bit
        return true, comp

    @staticmethod
    def _pts(pts):
        out, last = [], -1.0
        for t, v in pts:
            t = max(t, last + 1e-13)
            out.append(f"{t:.9g} {v:.6f}")
            last = t
        return " ".join(out)

    def run(self, start, events, load, tstop, tmax):
        """One transient: inputs at `start` ({true pin: bit}) at t = 0, then `events`; every output
        loaded with `load` F. Returns a Wave."""
        lines = []
        for p in self.pins.inputs:
            true, comp = self.pwl(p, start[p], [e for e in events if e.pin == p])
            lines.append(f"alter @v_{p.lower()}[pwl] = [ {self._pts(true)} ]")
            if p in self.pins.pair:
                lines.append(f"alter @v_{self.pins.pair[p].lower()}[pwl] = [ {self._pts(comp)} ]")
        for o in self.pins.all_outputs():
            lines.append(f"alter c_{o.lower()} = {load:.6g}")
        vecs = [f"v({p.lower()})" for p in self.pins.all_outputs()] + ["i(vvdddut)"] + \
               [f"i(v_{p.lower()})" for p in self.pins.all_inputs()]
        self.runs += 1
        name = "wave.txt"
        self.session.cmd(*lines)
        # trapezoidal integration; where it loses the step ("Timestep too small", a stack's inner node at
        # -40 C): Gear, then both with a tenth of the largest step
        for method, div in FALLBACK:
            if method != "trap":
                self.session.cmd(f"option method={method}")
            try:
                out = self.session.cmd(f"tran {tmax / div / 4:.6g} {tstop:.9g} 0 {tmax / div:.6g}",
                                       f"wrdata {name} {' '.join(vecs)}", "destroy all")
            finally:
                if method != "trap":
                    self.session.cmd("option method=trap")
            if ABORTED not in out:
                break
        else:
            raise ToolError(f"{self.cell} {self.corner.name}: the transient stopped (timestep too small) however "
                            f"integrated; see {self.session.deck[:-4]}.log")
        wave = Wave(self.session.table(name), self.pins, self.corner, events, tstop)
        if wave.t[-1] < tstop * (1 - 1e-6):
            raise ToolError(f"{self.cell} {self.corner.name}: the transient ended at {wave.t[-1]:.4g} s of {tstop:.4g} s")
        return wave

    def op_current(self, state):
        """The cell's VDD current (A) at DC with its inputs at `state` ({true pin: bit})."""
        lines = []
        for p in self.pins.inputs:
            true, comp = self.pwl(p, state[p], [])
            lines.append(f"alter @v_{p.lower()}[pwl] = [ {self._pts(true)} ]")
            if p in self.pins.pair:
                lines.append(f"alter @v_{self.pins.pair[p].lower()}[pwl] = [ {self._pts(comp)} ]")
        out = self.session.cmd(*lines, "op", "print i(vvdddut)", "destroy all")
        return value(out, "i(vvdddut)")

    def pin_caps_ac(self, pins, state, freq=1e3):
        """{pin: C} of static pins (VBN, VBP) by a 1 V AC source in series with each, one at a time."""
        out = {}
        for p in pins:
            node = self.pins.nodes()[p]
            src = {"vbn": "vvbn", "vbp": "vvbp"}[node]
            self.session.cmd(f"alter {src} ac = 1")
            txt = self.session.cmd(f"ac lin 1 {freq} {freq}", f"print imag(i({src}))", "destroy all",
                                   f"alter {src} ac = 0")
            out[p] = abs(value(txt, f"imag(i({src}))")) / (2 * np.pi * freq)
        return out


def save_json(path, data):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".part", "w") as f:
        json.dump(data, f, indent=1, sort_keys=True)
    os.replace(path + ".part", path)
