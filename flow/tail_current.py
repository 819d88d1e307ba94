"""Tail currents as a user biases the cells: every tail of every extracted cell, on the extracted
replica bias fed one I_SS, over supply, corner and temperature, against its stated value.

  python -m flow.tail_current [--jobs N] [name ...]      (make tail-current)
      -> reports/tail-current.md, the "tail " rows of reports/not-yet-met.md (issue 11),
         build/tail_current/tail_vs_vdd.png; exit 1 on a tool failure

What a tail is: a stack of NMOS of the extracted netlist (flow.extraction) whose gates are VBN,
from VSS up through inner nodes (nodes of nothing else) to its drain; the stacks on one drain
node are one tail (the core tail's two units, a follower tail's units). Each stack gets a 0 V
probe in series with its VSS terminal, so its own current is measured, not the cell's total.
Stated value: a tail made of the tail unit (sizing.json "tail": a stack of `series` gates of its
width and length) draws I_SS per two units (the bias cell's VBN diode is two units fed I_SS):
stated = I_SS x units / 2. A tail of other devices has no stated value by count: it is listed
as such (a row of the list: its current is not what the datasheet can state).
Bench: DC operating point, inputs at the first vector of flow.postlayout's stimulus (STSCL
levels: 1 = VDD, 0 = VDD - V_SW), VREF = VDD - V_SW, every SPEC corner at 27 C over SPEC_VDDS
(the figure: within +-TOL of stated), and the same supplies at STATED_TEMPS (error stated only).
"""
import os
import re
import sys
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from flow import not_yet_met, postlayout as pl, static_bench
from flow.extraction import extracted_netlist
from flow.runner import jobs_parser, save_figure, write_atomic
from sizing.replica_bias import sizing
from stscl import spec
from stscl.sizing_data import tail_unit
from verify.ngspice_deck import run as ngspice
from verify.ngspice_run import one_folder_each

ROOT = pl.ROOT
BUILD = os.path.join(ROOT, "build", "tail_current")
REPORT = os.path.join(ROOT, "reports", "tail-current.md")
SPEC_CORNERS = ("tt", "ss", "ff")
SPEC_TEMP = 27
SPEC_VDDS = (0.5, 0.6, 0.7, 0.9, 1.2)
STATED_TEMPS = (-40, 125)          # the error is stated there, not required
TOL = spec.number("limits", "tail_tol")       # the specification's
PREFIX = "tail "                   # figures of reports/not-yet-met.md that this flow owns
ISSUE = 11
PROBE = "vtailprobe"
GAMMA_VDD_MIN = 0.6                # the SFB cells' lowest supply (the PVT grid's): gamma_I's figure from here up
_UNIT_TOL = 1e-3                   # relative: a finger is the unit finger within this


@dataclass
class Tail:
    """One tail of a cell: its drain node, its stacks [[(w, l) bottom to top]] and the probes
    measuring them; label: what it is named by in reports (flow.tail_current.label)."""
    drain: str
    label: str = ""
    stacks: list = field(default_factory=list)
    probes: list = field(default_factory=list)

    def units(self):
        """How many tail units it is made of, or None if any stack is not the unit."""
        w, l, k = tail_unit()
        same = lambda a, b: abs(a - b) <= _UNIT_TOL * b
        if all(len(st) == k and all(same(fw, w) and same(fl, l) for fw, fl in st) for st in self.stacks):
            return len(self.stacks)
        return None

    def stated(self, i_ss):
        n = self.units()
        return None if n is None else i_ss * n / 2

    def shape(self):
        """What it is made of, for a report: '2 x 5 x 0.15/0.15 um' (units x gates in series)."""
        kinds = sorted({tuple(st) for st in self.stacks})
        return ", ".join(f"{sum(1 for st in self.stacks if tuple(st) == kd)} x {len(kd)} x "
                         + "/".join(f"{v * 1e6:.2f}" for v in kd[0]) + " um" for kd in kinds)


def _x(node):
    """x of a Magic internal node a_<x>_<y># (a negative coordinate is written n<x>)."""
    x = node.split("_")[1]
    return -int(x[1:]) if x.startswith("n") else int(x)


def _si(text):
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def probed(text, name):
    """(netlist text of subckt `name` with a 0 V probe in series with each tail stack's VSS
    terminal, [Tail]). Device lines: X<k> d g s b model w= l= ... (Magic may give d and s either
    way). A stack: VBN-gated NMOS from VSS through inner nodes (on two such devices' channels
    and nothing else) to its drain."""
    lines, inside, dev = text.splitlines(), False, {}
    for i, line in enumerate(lines):
        low = line.lower()
        if low.startswith(".subckt") and line.split()[1] == name:
            inside = True
            ports = set(line.split()[2:])
        elif low.startswith(".ends"):
            inside = False
        p = line.split()
        if inside and p and p[0][0] in "Xx" and len(p) > 5:
            dev[i] = p
    uses = defaultdict(list)            # node -> [(line, terminal index)]
    for i, p in dev.items():
        for t in (1, 2, 3):
            uses[p[t]].append((i, t))
    vbn = {i for i, p in dev.items() if p[5] == "sg13_lv_nmos" and p[2] == "VBN"}

    def inner(node):
        u = uses[node]
        return node not in ports and len(u) == 2 and all(i in vbn and t in (1, 3) for i, t in u)

    tails, k = {}, 0
    for i in sorted(vbn):
        p = dev[i]
        if "VSS" not in (p[1], p[3]):
            continue
        vss_at = 1 if p[1] == "VSS" else 3
        stack, cur, node = [i], i, p[4 - vss_at]
        while inner(node):
            cur = next(j for j, _ in uses[node] if j != cur)
            stack.append(cur)
            q = dev[cur]
            node = q[3] if q[1] == node else q[1]
        params = lambda q: dict(kv.split("=") for kv in q[6:] if "=" in kv)
        t = tails.setdefault(node, Tail(node))
        t.stacks.append([(_si(params(dev[j])["w"]), _si(params(dev[j])["l"])) for j in stack])
        t.probes.append(f"{PROBE}{k}")
        p[vss_at] = f"tailprobe{k}"
        lines[i] = " ".join(p) + f"\n{PROBE}{k} tailprobe{k} VSS 0"
        k += 1
    found = list(tails.values())
    label(found, [p for p in dev.values()])
    return "\n".join(lines) + "\n", found


def label(tails, devices):
    """Name each tail by what it feeds, so that a name holds across extractions (Magic's internal
    node names are the layout's coordinates): a tail on an output pin is "follower tail on <pin>";
    another by the gates of the devices on its drain, "tail (A A_N)" ("inner": a gate on a node
    inside the cell), numbered left to right
    (Magic's a_<x>_<y># order) where two share the gates (a DFF's master and slave)."""
    named = defaultdict(list)
    for t in tails:
        if not t.drain.startswith("a_"):
            t.label = f"follower tail on {t.drain}"
            continue
        gates = sorted({d[2] if not d[2].startswith("a_") else "inner" for d in devices
                        if t.drain in (d[1], d[3]) and d[2] != "VBN"})
        named[" ".join(gates)].append(t)
    for gates, ts in named.items():
        ts.sort(key=lambda t: _x(t.drain))
        for k, t in enumerate(ts, 1):
            t.label = f"tail ({gates})" + (f" #{k}" if len(ts) > 1 else "")


def deck(name, corner, temp, cell_text, bias_net, vdds=SPEC_VDDS):
    """One deck: the cell (probed) held at its first input vector on the extracted bias, an op
    per supply; prints each probe's current as `i_<vdd index>_<probe> = ...`."""
    d, sources, _ = static_bench.bench(name, corner, temp, cell_text, bias_net, vdds[0], title="tail currents")
    probes = re.findall(rf"^({PROBE}\d+)\s", cell_text, flags=re.M)
    ctl = [".control"]
    for i, v in enumerate(vdds):
        ctl += static_bench.at_supply(v, sources) + ["op"]
        ctl += [f"let i_{i}_{pr} = i(v.xdut.{pr})" for pr in probes]
        ctl += [f"print i_{i}_{pr}" for pr in probes]
    return "\n".join(d + ctl + [".endc", ".end", ""])


def measure(name, corner, temp, vdds=SPEC_VDDS, cell_net=None, bias_net=None, run_dir=None):
    """{vdd: {tail label: current (A)}} and the [Tail] of one cell at one corner and temperature."""
    cell_net = cell_net or extracted_netlist(name)
    bias_net = bias_net or extracted_netlist("stscl_bias")
    text, tails = probed(open(cell_net).read(), name)
    if not tails:
        raise ValueError(f"{name}: no tail (an NMOS with its gate on VBN and a terminal on VSS) in {cell_net}")
    out = ngspice(deck(name, corner, temp, text, bias_net, vdds),
                  run_dir or run_dir_of(name, corner, temp), f"{name}_{corner}_{temp}")
    cur = {}
    for i, v in enumerate(vdds):
        cur[v] = {t.label: sum(_printed(out, f"i_{i}_{p}") for p in t.probes) for t in tails}
    return cur, tails


def _printed(out, key):
    for line in out.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == key.lower():
            return float(parts[1])
    raise KeyError(f"ngspice printed no {key}")


def cells():
    """Every cell with a tail: the logic cells at every drive and both converters."""
    return pl.logic_cells()


def points(names):
    """[(cell, corner, temp)]: the spec and stated points (each deck steps every supply)."""
    return [(n, c, t) for n in names for c in SPEC_CORNERS for t in (SPEC_TEMP,) + STATED_TEMPS]


def run_dir_of(name, corner, temp):
    """build/tail_current/<cell>/<corner>_<temp>: a folder per point (ngspice_deck.run claims it)."""
    return os.path.join(BUILD, name, f"{corner}_{temp}")


def run(names, jobs):
    """{(cell, corner, temp): (currents, tails)} over the spec and stated points."""
    pts = points(names)
    one_folder_each([(p, run_dir_of(*p)) for p in pts])
    for n in set(names) | {"stscl_bias"}:
        extracted_netlist(n)
    res, t0 = {}, time.time()
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {p: ex.submit(measure, *p) for p in pts}
        for k, (p, f) in enumerate(futs.items(), 1):
            res[p] = f.result()
            print(f"[tail {k}/{len(pts)} {time.time() - t0:5.0f}s] {' '.join(map(str, p))}", flush=True)
    return res


def errors(res, i_ss):
    """{(cell, drain): {(corner, temp, vdd): current / stated - 1}} of tails with a stated value,
    and [(cell, drain, shape)] of those without."""
    err, unstated = defaultdict(dict), set()
    for (name, corner, temp), (cur, tails) in res.items():
        for t in tails:
            st = t.stated(i_ss)
            if st is None:
                unstated.add((name, t.label, t.shape()))
                continue
            for v, by in cur.items():
                err[(name, t.label)][(corner, temp, v)] = by[t.label] / st - 1
    return err, sorted(unstated)


def gamma(res):
    """{cell: {(corner, temp, vdd): gamma_I}} of each SFB cell: its core tail's current over twice
    a follower tail's (their mean), gamma_I = I_SS,C / (2 I_B) (the core feeding the followers: a
    DFF's slave, the rightmost core tail)."""
    out = defaultdict(dict)
    for (name, corner, temp), (cur, tails) in res.items():
        fol = [t.label for t in tails if t.label.startswith("follower tail")]
        core = [t.label for t in tails if not t.label.startswith("follower tail")]
        if not fol or not core:
            continue
        for v, by in cur.items():
            out[name][(corner, temp, v)] = by[core[-1]] / (2 * sum(by[f] for f in fol) / len(fol))
    return out


def drawn_gamma(name):
    """gamma_I as sized and drawn for an SFB cell (1 / units of its drive)."""
    from stscl.sizing_data import follower_units
    return 1 / follower_units(int(re.search(r"_sfb(\d+)", name).group(1)))


def gamma_range(e):
    """(lowest, highest) gamma_I over the spec corners at SPEC_TEMP and the SFB cells' supplies
    (GAMMA_VDD_MIN up: below it an SFB output's low level leaves its follower tail no V_DS, which
    the follower tails' own rows state)."""
    vals = [x for (c, t, v), x in e.items() if t == SPEC_TEMP and c in SPEC_CORNERS and v >= GAMMA_VDD_MIN]
    return min(vals), max(vals)


def gamma_misses(g):
    rows = []
    for name, e in g.items():
        lo, hi = gamma_range(e)
        want = drawn_gamma(name)
        if lo < want * (1 - TOL) or hi > want * (1 + TOL):
            rows.append((f"{PREFIX}gamma_I {name}", "make tail-current (flow/tail_current.py): reports/tail-current.md",
                         f"follower-to-core ratio gamma_I {lo:.3f} .. {hi:.3f} over VDD {GAMMA_VDD_MIN}-{SPEC_VDDS[-1]} V "
                         f"at {'/'.join(SPEC_CORNERS)} {SPEC_TEMP} C, not within +-{TOL * 100:.0f} % of the sized "
                         f"{want:.3f}", ISSUE))
    return rows


def spec_range(e):
    """(lowest, highest) error over the spec points (SPEC_CORNERS at SPEC_TEMP)."""
    vals = [x for (c, t, v), x in e.items() if t == SPEC_TEMP and c in SPEC_CORNERS]
    return min(vals), max(vals)


def misses(err, unstated):
    """Rows of the list: one per tail out of +-TOL at a spec point, one per tail with no stated value."""
    rows = []
    for (name, drain), e in err.items():
        lo, hi = spec_range(e)
        if lo < -TOL or hi > TOL:
            worst = min(((k, x) for k, x in e.items() if k[1] == SPEC_TEMP), key=lambda kx: -abs(kx[1]))
            (c, t, v), x = worst
            rows.append((f"{PREFIX}{name} {drain}", "make tail-current (flow/tail_current.py): reports/tail-current.md",
                         f"tail current {lo * 100:+.1f} .. {hi * 100:+.1f} % of stated over VDD "
                         f"{SPEC_VDDS[0]}-{SPEC_VDDS[-1]} V at {'/'.join(SPEC_CORNERS)} {SPEC_TEMP} C "
                         f"(worst {c} {v} V {x * 100:+.1f} %), not within +-{TOL * 100:.0f} %", ISSUE))
    by_cell = defaultdict(list)
    for name, drain, shape in unstated:
        by_cell[name].append((drain, shape))
    for name, tails in by_cell.items():
        sizes = ", ".join(sorted({sh for _, sh in tails}))
        rows.append((f"{PREFIX}{name} " + ", ".join(d for d, _ in tails), "make tail-current (flow/tail_current.py): "
                     "reports/tail-current.md", f"stacks of {sizes}, not the tail unit: no stated current", ISSUE))
    return rows


def report(res, err, unstated, i_ss, g=None):
    lines = ["# Tail currents on the extracted cells, as a user biases them", "",
             "Written by `python -m flow.tail_current` (`make tail-current`). Each tail of each extracted cell "
             "(Magic, flow.extraction) on the extracted stscl_bias fed one I_SS = "
             f"{i_ss * 1e9:g} nA, its own current through a 0 V probe in series with its VSS terminal, at a DC "
             "operating point (first input vector, STSCL levels, VREF = VDD - V_SW). Stated value: I_SS per two "
             "tail units. The figure: within "
             f"+-{TOL * 100:.0f} % at {'/'.join(SPEC_CORNERS)} {SPEC_TEMP} C over VDD "
             f"{', '.join(map(str, SPEC_VDDS))} V; at {' and '.join(f'{t} C' for t in STATED_TEMPS)} the error "
             f"is stated. {len(res)} operating-point decks.", "",
             f"| cell | tail | {' | '.join(f'{c} {SPEC_TEMP} C' for c in SPEC_CORNERS)} | "
             f"{' | '.join(f'{t} C (stated)' for t in STATED_TEMPS)} | within +-{TOL * 100:.0f} % |",
             "|---|---|" + "---|" * (len(SPEC_CORNERS) + len(STATED_TEMPS) + 1)]

    def rng(e, pick):
        vals = [x for k, x in e.items() if pick(k)]
        return f"{min(vals) * 100:+.1f} .. {max(vals) * 100:+.1f} %"

    for (name, drain), e in err.items():
        lo, hi = spec_range(e)
        cols = [rng(e, lambda k, c=c: k[0] == c and k[1] == SPEC_TEMP) for c in SPEC_CORNERS]
        cols += [rng(e, lambda k, t=t: k[1] == t) for t in STATED_TEMPS]
        ok = "yes" if -TOL <= lo and hi <= TOL else "**no**"
        lines.append(f"| {name} | {drain} | {' | '.join(cols)} | {ok} |")
    lines += ["", "Each range is the lowest and highest error (current / stated - 1) over the supplies "
              "(and, in the stated columns, over the corners)."]
    if g:
        lines += ["", "## gamma_I: follower-to-core current ratio", "",
                  "gamma_I = I_SS,C / (2 I_B): each SFB cell's core tail current over twice its followers' "
                  "(mean of the two), against the value `make sizing` chose and drew (1 / tail units per "
                  f"follower); the figure: within +-{TOL * 100:.0f} % of it at {'/'.join(SPEC_CORNERS)} "
                  f"{SPEC_TEMP} C over VDD {GAMMA_VDD_MIN}-{SPEC_VDDS[-1]} V, the SFB cells' supplies (at "
                  f"{SPEC_VDDS[0]} V an SFB output's low level leaves its follower tail no V_DS: the follower "
                  "tails' rows above). The spec columns give the whole range.", "",
                  f"| cell | sized | {' | '.join(f'{c} {SPEC_TEMP} C' for c in SPEC_CORNERS)} | "
                  f"{' | '.join(f'{t} C (stated)' for t in STATED_TEMPS)} | within +-{TOL * 100:.0f} % |",
                  "|---|---|" + "---|" * (len(SPEC_CORNERS) + len(STATED_TEMPS) + 1)]
        for name, e in g.items():
            want, (lo, hi) = drawn_gamma(name), gamma_range(e)
            span = lambda pick: (lambda v: f"{min(v):.3f} .. {max(v):.3f}")([x for k, x in e.items() if pick(k)])
            cols = [span(lambda k, c=c: k[0] == c and k[1] == SPEC_TEMP) for c in SPEC_CORNERS]
            cols += [span(lambda k, t=t: k[1] == t) for t in STATED_TEMPS]
            ok = "yes" if want * (1 - TOL) <= lo and hi <= want * (1 + TOL) else "**no**"
            lines.append(f"| {name} | {want:.3f} | {' | '.join(cols)} | {ok} |")
    if unstated:
        lines += ["", "Tails not made of the tail unit (no stated value by count):", ""]
        by_cell = defaultdict(list)
        for name, drain, shape in unstated:
            by_cell[name].append(f"{drain} ({shape})")
        lines += [f"- {n}: {', '.join(v)}" for n, v in by_cell.items()]
    return "\n".join(lines) + "\n"


def plot(res, err, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, len(SPEC_CORNERS), figsize=(4 * len(SPEC_CORNERS), 3.6), sharey=True)
    for ax, c in zip(axes, SPEC_CORNERS):
        for (name, drain), e in err.items():
            ax.plot(SPEC_VDDS, [e[(c, SPEC_TEMP, v)] * 100 for v in SPEC_VDDS], lw=0.8, alpha=0.6)
        ax.axhspan(-TOL * 100, TOL * 100, color="g", alpha=0.1)
        ax.set_title(f"{c} {SPEC_TEMP} C")
        ax.set_xlabel("VDD (V)")
    axes[0].set_ylabel("tail current / stated - 1 (%)")
    return save_figure(fig, path)


def main(argv=None):
    ap = jobs_parser(__doc__)
    ap.add_argument("names", nargs="*")
    a = ap.parse_args(argv)
    names = a.names or cells()
    t0 = time.time()
    res = run(names, a.jobs)
    i_ss = sizing()["I_SS"]
    err, unstated = errors(res, i_ss)
    g = gamma(res)
    rows = misses(err, unstated) + gamma_misses(g)
    for r in rows:
        print(f"not met: {r[0]}: {r[2]}")
    if not a.names:
        write_atomic(REPORT, report(res, err, unstated, i_ss, g))
        not_yet_met.replace(PREFIX, rows)
        print(f"wrote {REPORT}, {len(rows)} rows of {not_yet_met.PATH}, {plot(res, err, os.path.join(BUILD, 'tail_vs_vdd.png'))}")
    print(f"{len(res)} decks, {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
