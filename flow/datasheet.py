"""Datasheets (issue 12): a page per logic cell, an index and "using the library", every figure read
from a measured or generated source, never typed.

  python -m flow.datasheet      (make datasheets)
      -> docs/datasheets/<cell>.md (every logic cell: each family at each drive), README.md (the index),
         using-the-library.md; build/datasheets/<cell>_delay.png, <cell>_swing_temp.png (not committed)

Sources (SOURCES; pages(load()) rebuilds every page from them alone, tests/test_datasheets.py):
- views/lib/nimble_tail_typ_0p70V_25C.lib, _typ_1p20V_25C.lib (make liberty): pins and their C, area,
  the supply current (cell_leakage_power / VDD: the mean over the input states), delay versus load;
- reports/toggle-rate.md (make toggle-rate): DC swing and maximum toggle rate at 0.7 and 1.2 V;
- reports/pvt.md (make pvt): swing versus temperature (tt; each entry is the smallest swing's margin over
  4 n U_T, so swing = entry + 4 n U_T of its corner, temperature and I_SS, both in the report);
- reports/tail-current.md (make tail-current): each tail's measured error; the stated value is I_SS per
  two tail units (flow.tail_current, units counted on the extracted netlist);
- reports/replica-bias.md (make replica-bias): VBN / VBP, the bias cell's fan-out;
- reports/cell-area.md (make reports): the cell's size; sizing/sizing.json (make sizing): I_SS, V_SW;
- views/verilog/<cell>.v (make verilog-models): the function (the model's header);
- spec/nimble_tail.toml (the specification): where the cell is specified ([[range]]), and so which
  Liberty corner lies inside that range and which is not specified for it.
Delay: from the Liberty tables, interpolated as STA does (bilinear) at the input transition a chain
of our cells gives: an STSCL input driven by stscl_buf on one stscl_buf input (the fixed point of its
transition table at that load), stscl_from_cmos's CMOS input driven by stscl_to_cmos on that pin.
"""
import functools
import json
import os
import re
import sys
import time

import numpy as np

from flow import liberty_bench as lb, liberty_char as lc, pvt, pvt_report, toggle_rate
from flow.runner import save_figure, write_atomic
from stscl import cell_registry, spec
from verify import verilog_sim

ROOT = cell_registry.ROOT
DOCS = os.path.join(ROOT, "docs", "datasheets")
BUILD = os.path.join(ROOT, "build", "datasheets")
VDDS = (0.7, 1.2)
LIBS = {0.7: "views/lib/nimble_tail_typ_0p70V_25C.lib", 1.2: "views/lib/nimble_tail_typ_1p20V_25C.lib"}
SOURCES = dict(lib_0p7=LIBS[0.7], lib_1p2=LIBS[1.2], toggle="reports/toggle-rate.md", pvt="reports/pvt.md",
               tail="reports/tail-current.md", bias="reports/replica-bias.md", area="reports/cell-area.md",
               sizing="sizing/sizing.json", verilog="views/verilog", spec="spec/nimble_tail.toml")
PVT_CORNER = "tt"
NS, FF = 1e-9, 1e-15
CHAIN_DRIVER, CMOS_DRIVER = "stscl_buf", "stscl_to_cmos"


def src(paths, key):
    p = paths[key]
    return p if os.path.isabs(p) else os.path.join(ROOT, p)


def read_text(paths, key):
    with open(src(paths, key)) as f:
        return f.read()


# ---------------------------------------------------------------- Liberty
class Lib:
    """One typ Liberty file: tables in s / F, pin C in F, area, supply current."""

    def __init__(self, path, vdd):
        from flow import liberty_write as lw
        self.lib, self.vdd = lw.read(path), vdd
        self.w, self.f, self.s = 1 / lw.P, 1 / lw.C, 1 / lw.T     # the files' units (flow.liberty_write)

    def cell(self, name):
        return self.lib.get_group("cell", name)

    def pin(self, cell, pin):
        return next(g for g in self.cell(cell).get_groups("pin") if g.args[0] == pin)

    def pins(self, cell):
        return [g.args[0] for g in self.cell(cell).get_groups("pin")]

    def pin_c(self, cell, pin):
        c = self.pin(cell, pin).get("capacitance")
        return None if c is None else float(c) * self.f

    def max_c(self, cell, pin):
        c = self.pin(cell, pin).get("max_capacitance")
        return None if c is None else float(c) * self.f

    def area(self, cell):
        return float(self.cell(cell).get("area")) * 1e-12

    def current(self, cell):
        return float(self.cell(cell).get("cell_leakage_power")) * self.w / self.vdd

    def timing(self, cell, out, related):
        for t in self.pin(cell, out).get_groups("timing"):
            if str(t.get("related_pin")).strip('"') == related and t.get_groups("cell_rise"):
                return t
        return None

    def table(self, cell, out, related, what):
        """(input slews s, loads F, values s) of a timing table (cell_rise, rise_transition ...)."""
        tab = self.timing(cell, out, related).get_group(what)
        arr = lambda k: np.array([float(x) for x in str(tab[k][0]).strip('"').split(",")])
        vals = np.array([[float(x) for x in str(r).strip('"').split(",")] for r in tab["values"]])
        return arr("index_1") * self.s, arr("index_2") * self.f, vals * self.s

    def at(self, cell, out, related, what, slew, load):
        """The table interpolated as STA does inside it (bilinear)."""
        s, c, v = self.table(cell, out, related, what)
        along = np.array([np.interp(load, c, r) for r in v])
        return float(np.interp(slew, s, along))

    def chain_slew(self, driver, out, related, load, start=300e-9):
        """The transition `driver` gives on `load` when its own input has that transition (the fixed
        point, worse of rise and fall)."""
        s = start
        for _ in range(30):
            new = max(self.at(driver, out, related, f"{e}_transition", s, load) for e in ("rise", "fall"))
            if abs(new - s) < 1e-4 * s:
                return new
            s = new
        return s


def arcs(lib, cell):
    """[(related true input, true output)] of the cell's delay arcs (combinational, CK -> Q edges)."""
    names = lib.pins(cell)
    ins = [p for p in names if not p.endswith("_N") and p not in ("VBN", "VBP", "VREF")
           and str(lib.pin(cell, p).get("direction")) == "input"]
    outs = [p for p in names if not p.endswith("_N") and str(lib.pin(cell, p).get("direction")) == "output"]
    return [(i, o) for o in outs for i in ins if lib.timing(cell, o, i) is not None]


def input_slew(lib, cell, related):
    """The transition an input of `cell` sees in a chain of our cells (module docstring)."""
    stscl = lib.chain_slew(CHAIN_DRIVER, "Z", "A", lib.pin_c(CHAIN_DRIVER, "A"))
    if related in lb.CMOS_IN.get(cell, ()):
        load = lib.pin_c(cell, related)
        return max(lib.at(CMOS_DRIVER, "Y", "A", f"{e}_transition", stscl, load) for e in ("rise", "fall"))
    return stscl


def fanout_load(lib, cell, out):
    """The point load of the summary: one stscl_buf input (a CMOS output: C_Y, the converters' bench load)."""
    if out in lb.CMOS_OUT.get(cell, ()):
        from sizing.converters import C_Y
        return C_Y
    return lib.pin_c(CHAIN_DRIVER, "A")


# ---------------------------------------------------------------- the reports
def pvt_limits(text):
    """{(I_SS, corner, temp): 4 n U_T (V)} from reports/pvt.md's "4 n U_T (mV):" lines."""
    out, i_ss = {}, None
    for line in text.splitlines():
        m = re.match(r"^## I_SS = ([\d.]+) nA", line)
        if m:
            i_ss = min((g for g, _ in pvt.grids()), key=lambda g: abs(g - float(m.group(1)) * 1e-9))
        if line.startswith("4 n U_T (mV):") and i_ss is not None:
            for part in line.split(":", 1)[1].split(";"):
                corner = part.split()[0]
                for t, v in re.findall(r"(-?\d+) C ([\d.]+)", part):
                    out[(i_ss, corner, int(t))] = float(v) * 1e-3
    return out


@functools.lru_cache(maxsize=4)
def pvt_parsed(text):
    """(entries, 4 n U_T table) of reports/pvt.md's text (parsed once)."""
    return pvt_report.entries(text), pvt_limits(text)


def swing_vs_temp(text, cell):
    """{(I_SS, VDD): [(temp, swing V or None, failed)]} at PVT_CORNER: the smallest swing (entry + 4 n U_T);
    stscl_to_cmos: Y's worst distance from its rail (FULL x VDD - entry)."""
    from sizing.converters import FULL
    ent, lim = pvt_parsed(text)
    out = {}
    for (c, i_ss, corner, t, v), e in sorted(ent.items(), key=lambda kv: (kv[0][1], kv[0][4], kv[0][3])):
        if c != cell or corner != PVT_CORNER:
            continue
        m = re.search(r"([+-]\d+)", e)
        if m is None:
            val = None
        elif cell in lb.CMOS_OUT:
            val = FULL * v - float(m.group(1)) * 1e-3
        else:
            val = float(m.group(1)) * 1e-3 + lim[(i_ss, corner, t)]
        out.setdefault((i_ss, v), []).append((t, val, e.startswith("FAIL")))
    return out


def md_table(text, first_col="cell"):
    """Rows (lists of cells) of the first markdown table whose header starts with | first_col |."""
    rows, on = [], False
    for line in text.splitlines():
        if line.startswith(f"| {first_col} |"):
            on = True
            continue
        if on:
            if not line.startswith("|"):
                break
            if line.startswith("|---"):
                continue
            rows.append([x.strip() for x in line.strip().strip("|").split("|")])
    return rows


def tail_rows(text, cell):
    """[(tail label, tt 27 C range, ss, ff, -40 C, 125 C, within)] of reports/tail-current.md."""
    return [r[1:] for r in md_table(text) if r[0] == cell]


@functools.lru_cache(maxsize=None)
def tail_units(cell):
    """{tail label: tail units} counted on the extracted netlist (flow.tail_current's reading)."""
    from flow import tail_current
    from flow.extraction import extracted_netlist
    _, tails = tail_current.probed(open(extracted_netlist(cell)).read(), cell)
    return {t.label: t.units() for t in tails}


def verilog_function(path, cell):
    """The model's description: its header comment up to the pins / generated lines."""
    words = []
    for line in open(path):
        if not line.startswith("//"):
            break
        body = line[2:].strip()
        if re.match(r"^(Pins|The logic|Source-follower|VBN VBP|Generated|Each input|Delays|No logic)", body):
            break
        words.append(body)
    text = " ".join(words)
    return re.sub(rf"^{re.escape(cell)}:\s*", "", text)


# ---------------------------------------------------------------- data
class Data:
    def __init__(self, paths=None):
        self.paths = dict(SOURCES, **(paths or {}))
        self.libs = {v: Lib(src(self.paths, f"lib_{str(v).replace('.', 'p')}"), v) for v in VDDS}
        self.toggle_text = read_text(self.paths, "toggle")
        self.toggle = toggle_rate.entries(self.toggle_text)
        self.pvt_text = read_text(self.paths, "pvt")
        self.tail_text = read_text(self.paths, "tail")
        self.bias_text = read_text(self.paths, "bias")
        self.area_rows = {r[0]: r for r in md_table(read_text(self.paths, "area"))}
        with open(src(self.paths, "sizing")) as f:
            self.sizing = json.load(f)
        self.cells = lc.logic_cells()
        self.ranges = spec.ranges(src(self.paths, "spec"))
        self.corners = spec.liberty_corners(src(self.paths, "spec"))

    def function(self, cell):
        return verilog_function(os.path.join(src(self.paths, "verilog"), f"{cell}.v"), cell)


def load(paths=None):
    return Data(paths)


# ---------------------------------------------------------------- numbers as printed
def f_ns(t):
    return f"{t / NS:.1f}"


def f_ff(c):
    return f"{c / FF:.2f}"


def f_na(i):
    return f"{i * 1e9:.2f}"


def f_mv(v):
    return f"{v * 1e3:.1f}"


def f_khz(f):
    return toggle_rate.fmt_f(f)


def plot_path(cell, what):
    return f"../../build/datasheets/{cell}_{what}.png"


def source_line(d, keys):
    return ", ".join(f"`{SOURCES[k]}`" for k in keys)


# ---------------------------------------------------------------- where the cell is specified
def span(xs, between):
    return f"{min(xs):g}" if min(xs) == max(xs) else f"{min(xs):g}{between}{max(xs):g}"


def specified_lines(d, cell):
    if cell not in d.ranges:
        raise KeyError(f"{cell}: no [[range]] entry in {SOURCES['spec']}")
    vdds, temps = d.ranges[cell]
    rows = [f"| `nimble_tail_{c['name']}.lib` | {c['vdd']:.2f} V | {c['temp']:g} C | "
            + ("inside" if spec.inside(d.ranges[cell], c["vdd"], c["temp"]) else "**not specified**") + " |"
            for c in d.corners]
    return ["## Specified range", "",
            f"VDD {span(vdds, '-')} V, {span(temps, ' to ')} C at I_SS "
            f"{d.sizing['I_SS'] * 1e9:g} nA (`{SOURCES['spec']}`: make pvt passes it at every process corner at "
            f"VDD {', '.join(f'{v:g}' for v in vdds)} V and {', '.join(f'{t:g}' for t in temps)} C; nothing beyond is "
            "claimed). The Liberty corners:", "", "| file | VDD | T | |", "|---|---|---|---|"] + rows + [""]


# ---------------------------------------------------------------- a cell's page
def cell_page(d, cell):
    lib7, lib12 = d.libs[0.7], d.libs[1.2]
    v_sw, i_ss = d.sizing["V_SW"], d.sizing["I_SS"]
    ins, outs, inouts = verilog_sim.ports(cell, src(d.paths, "verilog"))
    lines = [f"# {cell}", "",
             "Generated by `python -m flow.datasheet` (`make datasheets`) from " +
             source_line(d, ["lib_0p7", "lib_1p2", "toggle", "pvt", "tail", "area", "sizing", "verilog", "spec"]) +
             "; do not edit by hand (tests/test_datasheets.py regenerates it). Plots: under `build/datasheets/`, "
             "made by `make datasheets`, not committed.", "",
             "## Function", "", d.function(cell), ""]
    funcs = [(o, str(lib7.pin(cell, o).get("function")).strip('"')) for o in outs if lib7.pin(cell, o).get("function")]
    if funcs:
        lines += ["Liberty function: " + ", ".join(f"{o} = `{f}`" for o, f in funcs) + ".", ""]
    lines += specified_lines(d, cell)
    # pins
    lines += ["## Pins", "", "| pin | direction | C at 0.7 V (fF) | C at 1.2 V (fF) | max load (fF) |", "|---|---|---|---|---|"]
    lib_pins = set(lib7.pins(cell))
    for p in ins + outs + inouts:
        kind = "input" if p in ins else "output" if p in outs else \
            ("supply" if p in ("VDD", "VSS") else "bias input")
        c7 = lib7.pin_c(cell, p) if p in lib_pins else None
        c12 = lib12.pin_c(cell, p) if p in lib_pins else None
        mc = lib7.max_c(cell, p) if p in lib_pins else None
        lines.append(f"| {p} | {kind} | {'' if c7 is None else f_ff(c7)} | {'' if c12 is None else f_ff(c12)} | "
                     f"{'' if mc is None else f'{mc / FF:g}'} |")
    lines += ["", "C: the Liberty `capacitance` (the charge of an edge at STSCL levels; VBN / VBP: AC). "
              "Pair `X` / `X_N`: complementary legs of one differential signal.", ""]
    # summary figures
    tg = {v: d.toggle[(cell, v)] for v in VDDS}
    area = lib7.area(cell)
    size = d.area_rows.get(cell, [cell, ""])[1]
    rows = [("DC output swing, one stscl_buf on the output" if cell not in lb.CMOS_OUT else
             "DC output swing of Y around VDD/2 (C_Y on Y)",
             [f"{f_mv(tg[v]['dc'])} mV" for v in VDDS], "toggle"),
            ("maximum toggle rate (swing at 90 % of DC, or the last f before the output skips a toggle or does not settle)",
             [f"{f_khz(tg[v]['f_toggle'])} kHz (set by {tg[v]['limit']})" for v in VDDS], "toggle"),
            ("supply current (mean over input states)", [f"{f_na(d.libs[v].current(cell))} nA" for v in VDDS],
             "lib_0p7")]
    for rel, out in arcs(lib7, cell):
        vals = []
        for v in VDDS:
            lib = d.libs[v]
            s, c = input_slew(lib, cell, rel), fanout_load(lib, cell, out)
            r, f = (lib.at(cell, out, rel, f"cell_{e}", s, c) for e in ("rise", "fall"))
            vals.append(f"{f_ns(r)} / {f_ns(f)} ns")
        rows.append((f"delay {rel} -> {out}, rise / fall, fan-out 1", vals, "lib_0p7"))
    lines += ["## Figures (tt, 25-27 C)", "",
              "| figure | 0.7 V | 1.2 V | source |", "|---|---|---|---|"]
    for what, vals, key in rows:
        lines.append(f"| {what} | {' | '.join(vals)} | `{SOURCES[key]}`{' and 1.2 V' if key == 'lib_0p7' else ''} |")
    lines += [f"| area | {area * 1e12:.2f} um2 ({size} um) | | `{SOURCES['lib_0p7']}`, `{SOURCES['area']}` |",
              f"| designed swing V_SW (plain output; SFB core: V_SW_sfb_core {f_mv(d.sizing['V_SW_sfb_core'])} mV) | "
              f"{f_mv(v_sw)} mV | | `{SOURCES['sizing']}` |", ""]
    stim = tg[0.7]
    held = {"-": "nothing held", "D on Q_N": "in toggle connection, D on Q_N: Q toggles at half this rate"}.get(
        stim["held"], "held: " + stim["held"])
    lines += [f"Toggle rate: `{stim['toggled']}` toggled ({held}), "
              f"bracket {f_khz(tg[0.7]['f_pass'])} .. {f_khz(tg[0.7]['f_fail'])} kHz at 0.7 V, "
              f"{f_khz(tg[1.2]['f_pass'])} .. {f_khz(tg[1.2]['f_fail'])} kHz at 1.2 V (the bench: "
              f"`{SOURCES['toggle']}`). Delay: Liberty typ 25 C, interpolated at the input transition of a chain "
              f"of our cells ({input_note(d, cell)}) on one stscl_buf input"
              f"{cmos_load_note(cell)}.", ""]
    # tail current
    units = tail_units(cell)
    lines += ["## Tail current", "",
              f"Stated: I_SS = {f_na(i_ss)} nA (`{SOURCES['sizing']}`) per two tail units; measured error "
              f"(current / stated - 1) on the extracted cell fed by the extracted bias (`{SOURCES['tail']}`).", "",
              "| tail | units | stated (nA) | tt 27 C, VDD 0.5-1.2 V | ss 27 C | ff 27 C | -40 C | 125 C | within +-10 % at 27 C |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in tail_rows(d.tail_text, cell):
        n = units.get(r[0])
        lines.append(f"| {r[0]} | {'' if n is None else n} | {'' if n is None else f_na(i_ss * n / 2)} | "
                     + " | ".join(r[1:]) + " |")
    lines += [""]
    # delay versus load
    lines += ["## Delay versus load", "",
              f"Liberty typ 25 C (`{SOURCES['lib_0p7']}`, `{SOURCES['lib_1p2']}`), rise / fall in ns at the table's "
              "loads, the input transition as above.", ""]
    for rel, out in arcs(lib7, cell):
        loads = lib7.table(cell, out, rel, "cell_rise")[1]
        lines += [f"| {rel} -> {out} | " + " | ".join(f"{c / FF:g} fF" for c in loads) + " |",
                  "|---|" + "---|" * len(loads)]
        for v in VDDS:
            lib = d.libs[v]
            s = input_slew(lib, cell, rel)
            cells_ = [f"{f_ns(lib.at(cell, out, rel, 'cell_rise', s, c))} / {f_ns(lib.at(cell, out, rel, 'cell_fall', s, c))}"
                      for c in loads]
            lines.append(f"| {v} V (input {f_ns(s)} ns) | " + " | ".join(cells_) + " |")
        lines.append("")
    lines += [f"![delay versus load]({plot_path(cell, 'delay')})", "",
              f"Plot: `{plot_path(cell, 'delay')}` (relative to this page).", ""]
    # swing versus temperature
    st = swing_vs_temp(d.pvt_text, cell)
    temps = sorted({t for pts in st.values() for t, _, _ in pts})
    what = "Y's worst distance from its rail (mV)" if cell in lb.CMOS_OUT else "smallest swing (mV)"
    if cell in lb.CMOS_OUT:
        from sizing.converters import FULL
        how = f"Y's distance = {FULL * 100:g} % of VDD (its rail spec) - the report's margin"
    else:
        how = ("the smaller of its own output's and the stscl_buf's it drives; " if "_sfb" in cell else "") + \
            "swing = the report's margin + its 4 n U_T"
    lines += ["## Swing versus temperature", "",
              f"From the PVT grid (`{SOURCES['pvt']}`, {PVT_CORNER}): {what} over the grid's vectors, the cell loaded as "
              f"in flow.postlayout ({how}; 1 mV steps). FAIL: the point fails a check there (its reason: "
              f"`{SOURCES['pvt']}`).", "",
              "| I_SS, VDD | " + " | ".join(f"{t} C" for t in temps) + " |", "|---|" + "---|" * len(temps)]
    for (i, v), pts in st.items():
        by = {t: (val, bad) for t, val, bad in pts}
        row = []
        for t in temps:
            if t not in by:
                row.append("")
                continue
            val, bad = by[t]
            row.append(("FAIL " if bad else "") + ("" if val is None else str(int(round(val * 1e3)))))
        lines.append(f"| {i * 1e9:g} nA, {v:g} V | " + " | ".join(row) + " |")
    lines += ["", f"![swing versus temperature]({plot_path(cell, 'swing_temp')})", "",
              f"Plot: `{plot_path(cell, 'swing_temp')}` (relative to this page).", ""]
    return "\n".join(lines)


def cmos_load_note(cell):
    if cell not in lb.CMOS_OUT:
        return ""
    from sizing.converters import C_Y
    return f" (Y: C_Y = {C_Y / FF:g} fF, sizing/converters.py)"


def input_note(d, cell):
    lib = d.libs[0.7]
    s = lib.chain_slew(CHAIN_DRIVER, "Z", "A", lib.pin_c(CHAIN_DRIVER, "A"))
    note = f"an STSCL input: {CHAIN_DRIVER} on one {CHAIN_DRIVER} input, {f_ns(s)} ns at 0.7 V"
    if lb.CMOS_IN.get(cell):
        p = lb.CMOS_IN[cell][0]
        note += f"; the CMOS {p}: {CMOS_DRIVER}'s Y on it, {f_ns(input_slew(lib, cell, p))} ns at 0.7 V"
    return note


# ---------------------------------------------------------------- index, using the library
def index_page(d):
    lines = ["# Datasheets", "",
             "Generated by `python -m flow.datasheet` (`make datasheets`); do not edit by hand. One page per logic "
             "cell (every family at every drive) and [using the library](using-the-library.md). Figures at tt, "
             "25-27 C (sources on each page).", "",
             "| cell | function | area (um2) | toggle rate 0.7 V (kHz) | toggle rate 1.2 V (kHz) | supply current 0.7 V (nA) |",
             "|---|---|---|---|---|---|"]
    for c in d.cells:
        fn = d.function(c).split(" (")[0]
        lines.append(f"| [{c}]({c}.md) | {fn} | {d.libs[0.7].area(c) * 1e12:.2f} | {f_khz(d.toggle[(c, 0.7)]['f_toggle'])} | "
                     f"{f_khz(d.toggle[(c, 1.2)]['f_toggle'])} | {f_na(d.libs[0.7].current(c))} |")
    return "\n".join(lines) + "\n"


def bias_rows(text):
    """{(corner, T, VDD): row} of reports/replica-bias.md's DC table."""
    return {(r[0], int(r[1]), float(r[2])): r for r in md_table(text, "corner")}


def fanout(text):
    """[(VDD, fan-out)] of reports/replica-bias.md's fan-out table, and its largest N tried."""
    rows = md_table(text, "VDD (V)")
    head = next(l for l in text.splitlines() if l.startswith("| VDD (V) |"))
    ns = [int(x) for x in re.findall(r"N=(\d+)", head)]
    return [(float(r[0]), r[-1].strip("*")) for r in rows], max(ns)


def using_page(d):
    s = d.sizing
    v_sw, i_ss = s["V_SW"], s["I_SS"]
    br = bias_rows(d.bias_text)
    fo, n_max = fanout(d.bias_text)
    held = next((l for l in d.bias_text.splitlines() if l.startswith("Swing held:")), "")
    lines = ["# Using the library", "",
             "Generated by `python -m flow.datasheet` (`make datasheets`) from " +
             source_line(d, ["sizing", "bias", "pvt", "lib_0p7", "lib_1p2", "toggle"]) +
             " and the folder `views/`; do not edit by hand.", "",
             "## Bias", "",
             "Every STSCL cell takes its tail current and load from two bias nets, VBN and VBP, made by one "
             "`stscl_bias` (replica bias): feed the reference current I_SS into its VBN pin and hold its VREF pin at "
             "VDD - V_SW; it sets VBP so that a replica load drops V_SW.", "",
             "| figure | value | source |", "|---|---|---|",
             f"| I_SS (into VBN; each core's tail: two tail units) | {f_na(i_ss)} nA | `{SOURCES['sizing']}` |",
             f"| V_SW (plain outputs) | {f_mv(v_sw)} mV | `{SOURCES['sizing']}` |",
             f"| V_SW of an SFB cell's core | {f_mv(s['V_SW_sfb_core'])} mV | `{SOURCES['sizing']}` |"]
    for v in VDDS:
        lines.append(f"| VREF at VDD {v:g} V | {(v - v_sw) * 1e3:.0f} mV | VDD - V_SW |")
    for v in VDDS:
        r = br[("tt", 27, v)]
        lines.append(f"| VBN / VBP at tt 27 C, VDD {v:g} V | {r[3]} / {r[4]} mV | `{SOURCES['bias']}` |")
    for v in VDDS:
        lines.append(f"| stscl_bias's own current (its reference I_SS included), {v:g} V | "
                     f"{f_na(d.libs[v].current('stscl_bias'))} nA | `{SOURCES['lib_' + str(v).replace('.', 'p')]}` |")
    for v, n in fo:
        lines.append(f"| cells one bias cell drives, switching in phase, VDD {v:g} V | {n} (the most tried: {n_max}) | "
                     f"`{SOURCES['bias']}` (fan-out) |")
    lines += ["", held.replace("Swing held:", "Replica swing held (the bias cell's DC test, every corner, -40 .. 125 C, "
                                               "0.7 / 1.2 V):"), ""]
    lines += ["Each logic cell draws I_SS per core (an SFB cell also its followers' tails: its page); its supply "
              "current does not change when it switches (Liberty internal energy about zero).", ""]
    # range
    ent = pvt_parsed(d.pvt_text)[0]
    grids = pvt.grids()
    lines += ["## VDD and temperature range", "",
              f"The PVT grid (`{SOURCES['pvt']}`): every logic cell and both converters, extracted, on the extracted "
              f"bias, corners {'/'.join(pvt.CORNERS)}, VDD {'/'.join(f'{v:g}' for v in pvt.VDDS)} V, at I_SS "
              + " and ".join(f"{pvt.label(i)} ({'/'.join(str(t) for t in ts)} C)" for i, ts in grids)
              + ". Nothing outside these points is claimed. Entries below: how many cells fail at the point "
              "(0: every cell passes).", ""]
    n_cells = len({k[0] for k in ent})
    for i, temps in grids:
        pts = {k: e for k, e in ent.items() if abs(k[1] - i) < 1e-15}
        ok = sum(not e.startswith("FAIL") for e in pts.values())
        lines += [f"### {pvt.label(i)}: {ok} of {len(pts)} points pass ({n_cells} cells)", "",
                  "| corner | " + " | ".join(f"{t} C {v:g} V" for t in temps for v in pvt.VDDS) + " |",
                  "|---|" + "---|" * (len(temps) * len(pvt.VDDS))]
        for c in pvt.CORNERS:
            row = [str(sum(e.startswith("FAIL") for k, e in pts.items() if k[2] == c and k[3] == t and k[4] == v))
                   for t in temps for v in pvt.VDDS]
            lines.append(f"| {c} | " + " | ".join(row) + " |")
        fails = lambda corners, t, v: sum(e.startswith("FAIL") for k, e in pts.items()
                                          if k[2] in corners and k[3] == t and k[4] == v)
        for what, corners in (("every corner", pvt.CORNERS), (PVT_CORNER, (PVT_CORNER,))):
            clean = [f"{t} C {v:g} V" for t in temps for v in pvt.VDDS if fails(corners, t, v) == 0]
            lines += ["", f"Every cell passes at {what} at {pvt.label(i)}: " + (", ".join(clean) or "none") + "."]
        lines.append("")
    hp = next((l for l in d.pvt_text.replace("\ntemperature)", " temperature)").splitlines()
               if l.startswith("Highest temperature")), None)
    if hp:
        lines += [hp, ""]
    lines += ["The failing points, each with its reason, are listed in `reports/pvt.md` and `reports/not-yet-met.md`.", ""]
    # corners
    lines += ["## Corners", "", "The Liberty files (`views/lib/`, `make liberty`):", "",
              "| file | ngspice corner | VDD (V) | T (C) |", "|---|---|---|---|"]
    from flow import liberty_write as lw
    for name, c in lb.corners().items():
        lines.append(f"| `{os.path.relpath(lw.path_of(name), ROOT)}` | mos_{c.model} | {c.vdd:.2f} | {c.temp:g} |")
    lines += ["", f"The PVT grid adds {'/'.join(pvt.CORNERS)} (`.lib cornerMOSlv.lib mos_<corner>`) over its supplies "
              "and temperatures (above).", ""]
    # views
    lines += ["## Which view does what", "", "| view | files | what it is for |", "|---|---|---|"]
    for folder, ext, what in VIEWS:
        p = os.path.join(ROOT, folder)
        n = len([f for f in os.listdir(p) if f.endswith(ext)]) if os.path.isdir(p) else 0
        lines.append(f"| `{folder}/*{ext}` | {n} | {what} |")
    lines += ["", "Layout (GDS) and the extracted netlists are built, not committed: `make` writes "
              "`build/library/nimble_tail.gds`, `make extract` `build/extract/<cell>/<cell>_sim.spice`; "
              "`pymacros/nimble_tail.lym` registers the KLayout library `nimble_tail` (README).", ""]
    return "\n".join(lines)


VIEWS = (("views/lib", ".lib", "timing and power for static timing analysis and synthesis (NLDM tables, "
                                "setup / hold, leakage), one file per corner"),
         ("views/verilog", ".v", "behavioural models with specify delays (`stscl_delays.vh`) for logic "
                                 "simulation (Icarus: `-I views/verilog -gspecify`)"),
         ("views/lef", ".lef", "the placement SITE of the row"),
         ("cdl/cells", ".cdl", "the hand-written schematics, LVS reference of each cell"))


def pages(d):
    """{path relative to docs/datasheets: text} of every page."""
    out = {f"{c}.md": cell_page(d, c) for c in d.cells}
    out["README.md"] = index_page(d)
    out["using-the-library.md"] = using_page(d)
    return out


# ---------------------------------------------------------------- plots
def worse_delays(lib, cell, out, rel, slew, loads):
    """The arc's delay (s) at each load, the worse of its rise and fall, at input transition `slew`."""
    return [max(lib.at(cell, out, rel, f"cell_{e}", slew, c) for e in ("rise", "fall")) for c in loads]


def plot_delay(d, cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6))
    for v, ls in zip(VDDS, ("-", "--")):
        lib = d.libs[v]
        for rel, out in arcs(lib, cell):
            s = input_slew(lib, cell, rel)
            loads = lib.table(cell, out, rel, "cell_rise")[1]
            ys = [y / NS for y in worse_delays(lib, cell, out, rel, s, loads)]
            ax.plot(loads / FF, ys, "o" + ls, ms=3, label=f"{rel} -> {out}, {v:g} V")
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("load per output leg (fF)")
    ax.set_ylabel("delay, worse of rise / fall (ns)")
    ax.set_title(f"{cell}: delay vs load (Liberty typ 25 C)", fontsize=9)
    ax.legend(fontsize=7)
    return save_figure(fig, path)


def plot_swing(d, cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6))
    st = swing_vs_temp(d.pvt_text, cell)
    for (i, v), pts in st.items():
        ok = [(t, val * 1e3) for t, val, bad in pts if val is not None]
        line, = ax.plot([t for t, _ in ok], [y for _, y in ok], "o-", ms=3, label=f"{i * 1e9:g} nA, {v:g} V")
        bad = [(t, val * 1e3) for t, val, b in pts if b and val is not None]
        if bad:
            ax.plot([t for t, _ in bad], [y for _, y in bad], "x", color="r", ms=8)
    if cell not in lb.CMOS_OUT:
        v_sw = d.sizing["V_SW"] * 1e3
        ax.axhspan(0.9 * v_sw, 1.1 * v_sw, color="g", alpha=0.1, label="V_SW +-10 %")
        lim = pvt_parsed(d.pvt_text)[1]
        for i, temps in pvt.grids():
            ts = sorted(t for (ii, c, t) in lim if ii == i and c == PVT_CORNER)
            ax.plot(ts, [lim[(i, PVT_CORNER, t)] * 1e3 for t in ts], ":", color="k", lw=0.8)
        ax.set_ylabel("smallest swing (mV); dotted: 4 n U_T")
    else:
        ax.set_ylabel("Y's worst distance from its rail (mV)")
    ax.set_xlabel("temperature (C)")
    ax.set_title(f"{cell}: swing vs temperature ({PVT_CORNER}, PVT grid; x: failing point)", fontsize=9)
    ax.legend(fontsize=7)
    return save_figure(fig, path)


def plots(d, out=BUILD):
    import matplotlib.pyplot as plt
    done = []
    for c in d.cells:
        done.append(plot_delay(d, c, os.path.join(out, f"{c}_delay.png")))
        done.append(plot_swing(d, c, os.path.join(out, f"{c}_swing_temp.png")))
        plt.close("all")
    return done


def stale(pages_, folder=DOCS):
    """What differs between the pages regenerated and those in folder: [message] (empty: equal)."""
    have = {f for f in os.listdir(folder) if f.endswith(".md")} if os.path.isdir(folder) else set()
    out = [f"{f}: missing (run make datasheets)" for f in sorted(set(pages_) - have)]
    out += [f"{f}: not generated by flow.datasheet" for f in sorted(have - set(pages_))]
    for f in sorted(set(pages_) & have):
        with open(os.path.join(folder, f)) as fh:
            old = fh.read()
        if old != pages_[f]:
            a, b = old.splitlines(), pages_[f].splitlines()
            k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
            out.append(f"{f}: line {k + 1} differs: committed {a[k] if k < len(a) else '(end)'!r}, "
                       f"regenerated {b[k] if k < len(b) else '(end)'!r}")
    return out


def write(pages_, out=DOCS):
    os.makedirs(out, exist_ok=True)
    for name, text in pages_.items():
        write_atomic(os.path.join(out, name), text)


def main(argv=None):
    t0 = time.time()
    d = load()
    ps = pages(d)
    write(ps)
    t1 = time.time()
    pl = plots(d)
    print(f"wrote {len(ps)} pages under {os.path.relpath(DOCS, ROOT)} ({t1 - t0:.1f} s) and {len(pl)} plots under "
          f"{os.path.relpath(BUILD, ROOT)} ({time.time() - t1:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
