"""A routed design (the block, the tiles) timed by OpenSTA at the specification's Liberty corners
(spec/nimble_tail.toml [[liberty_corner]]): our cells share the kit cells' VDD rails, so a corner is
timed where the kit's sg13g2_stdcell has a Liberty at the same supply and temperature (the platform's
lib folder, each file's nom_voltage / nom_temperature read). The routed netlist (6_final.v), its SDC
(6_final.sdc), OpenRCX's parasitics (6_final.spef: the corner's RC set, [rc], the platform's one),
our Liberty and the kit's at that corner; worst setup and hold slack, ns.

  pairs(kit_dir) -> [(spec corner, kit Liberty path or None)]
  timed(design, kit_dir, run_dir) -> {corner: OpenSTA's output}; read_slacks(text) -> (setup, hold);
  read_limits(text) -> {max slew, max capacitance, max fanout: [violating pin]} (the SDC's and the
  Liberty files' limits); read_latency(text) -> (min, max) rising clock network latency (the CMOS flip-flops'
  CLK, the STSCL flip-flops' CK: the hold race of CMOS logic launching into STSCL flip-flops)
  slacks(design, kit_dir, run_dir) -> {corner: (setup, hold)}; untimed(kit_dir) -> [(corner, why)]
  problems(slacks, limits) -> [(figure, what is missing)]: a negative setup or hold slack, or a limit
  violated, at a corner
A run that prints no slack, a Liberty with no nominal supply or temperature, or a missing result
file is an error (FlowError), never a figure.
"""
import os
import re
import subprocess

from flow.orfs_run import FlowError, flow_home
from stscl import cell_registry, spec

ROOT = cell_registry.ROOT
TIMEOUT = 600                   # s per OpenSTA run; one that outlasts it is an error
# decimals of the slacks OpenSTA prints (ns): at 3, a slack of -0.4 ps printed "-0.000", read as 0 and passed
DIGITS = 9


def kit_lib_dir():
    return os.path.join(flow_home(), "platforms", "ihp-sg13g2", "lib")


def nominal(lib_path):
    """(nom_voltage, nom_temperature) of a Liberty file (read from its head)."""
    with open(lib_path, errors="replace") as f:
        head = f.read(20000)
    v = re.search(r"nom_voltage\s*:\s*([-0-9.eE+]+)\s*;", head)
    t = re.search(r"nom_temperature\s*:\s*([-0-9.eE+]+)\s*;", head)
    if not v or not t:
        raise FlowError(f"{lib_path}: no nom_voltage / nom_temperature in its header")
    try:
        return float(v.group(1)), float(t.group(1))
    except ValueError:
        raise FlowError(f"{lib_path}: nom_voltage {v.group(1)!r} / nom_temperature {t.group(1)!r} "
                        "is not a number") from None


def pairs(kit_dir=None):
    kit_dir = kit_dir or kit_lib_dir()
    kits = [os.path.join(kit_dir, f) for f in sorted(os.listdir(kit_dir)) if f.startswith("sg13g2_stdcell_")
            and f.endswith(".lib")]
    if not kits:
        raise FlowError(f"no sg13g2_stdcell Liberty under {kit_dir}")
    at = {nominal(k): k for k in kits}
    out = []
    for c in spec.liberty_corners():
        match = [k for (v, t), k in at.items() if abs(v - c["vdd"]) < 1e-6 and abs(t - c["temp"]) < 1e-6]
        out.append((c, match[0] if match else None))
    return out


def untimed(kit_dir=None):
    return [(c["name"], f"the kit has no sg13g2_stdcell Liberty at {c['vdd']:.2f} V {c['temp']:g} C")
            for c, k in pairs(kit_dir) if k is None]


def script(design, ours, kit, signoff=None):
    """OpenSTA's script at one corner; signoff: an SDC read after the routed design's own (the derates and
    design limits of sign-off, block/nimble_block_signoff.sdc), or None."""
    r = design.results
    return "\n".join([f"read_liberty {kit}", f"read_liberty {ours}",
                      f"read_verilog {os.path.join(r, '6_final.v')}", f"link_design {design.top}",
                      f"read_sdc {os.path.join(r, '6_final.sdc')}", *([f"read_sdc {signoff}"] if signoff else []),
                      f"read_spef {os.path.join(r, '6_final.spef')}",
                      f'puts "slack_setup [sta::format_time [sta::worst_slack_cmd max] {DIGITS}]"',
                      f'puts "slack_hold [sta::format_time [sta::worst_slack_cmd min] {DIGITS}]"',
                      f'puts "{LIMITS_BEGIN}"', "report_check_types -max_slew -max_capacitance -max_fanout -violators",
                      f'puts "{LIMITS_END}"', f'puts "{LATENCY_BEGIN}"', "report_clock_latency",
                      f'puts "{LATENCY_END}"', ""])


LIMITS_BEGIN, LIMITS_END = "limits_begin", "limits_end"
LATENCY_BEGIN, LATENCY_END = "latency_begin", "latency_end"
LIMIT_KINDS = ("max slew", "max capacitance", "max fanout")


def _between(text, begin, end):
    """The lines OpenSTA printed between two of the script's markers; FlowError when either is missing
    (the run stopped before them, or its output was cut)."""
    lines = text.splitlines()
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise FlowError(f"OpenSTA's output lacks its '{begin}' / '{end}' section (cut short?)")
    return lines[lines.index(begin) + 1:lines.index(end)]


def read_limits(text):
    """{max slew, max capacitance, max fanout: [pin or port, ...]} of report_check_types -violators
    between the script's markers: each row marked (VIOLATED) under its kind's heading; a VIOLATED row
    under no heading of these kinds is an error."""
    found, kind = {k: [] for k in LIMIT_KINDS}, None
    for line in _between(text, LIMITS_BEGIN, LIMITS_END):
        head = line.strip().lower()
        if head in LIMIT_KINDS:
            kind = head
        elif "(VIOLATED)" in line:
            if kind is None:
                raise FlowError(f"OpenSTA printed a violation under no limit heading: {line.strip()!r}")
            found[kind].append(line.split()[0])
    return found


def read_latency(text):
    """(min, max) network latency (ns) of the rising clock edge at the clock pins it reaches (rise -> rise
    of report_clock_latency): a kit flip-flop's CLK, an STSCL flip-flop's CK; None when the clock
    reaches no rising-edge pin. A section whose latency line is missing or not two numbers is an error."""
    lines = _between(text, LATENCY_BEGIN, LATENCY_END)
    if "rise -> rise" not in [l.strip() for l in lines]:
        return None
    part = lines[[l.strip() for l in lines].index("rise -> rise") + 1:]
    for line in part:
        m = re.fullmatch(r"\s*(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?) latency\s*", line)
        if m:
            return float(m.group(1)), float(m.group(2))
        if "->" in line:
            break
    raise FlowError("OpenSTA's rise -> rise clock latency has no 'min max latency' line")


def read_slacks(text):
    """(setup, hold) worst slack, ns, of OpenSTA's output of script(): one line of each, a decimal number;
    any other line starting slack_setup / slack_hold (cut short, INF, garbled) is an error."""
    got = {}
    for key in ("setup", "hold"):
        lines = re.findall(rf"^slack_{key}\b.*$", text, re.M)
        m = [x for x in lines if re.fullmatch(rf"slack_{key} -?\d+(\.\d+)?\s*", x)]
        if len(lines) != 1 or len(m) != 1:
            raise FlowError(f"OpenSTA printed {len(m)} {key} slacks (one expected) in {len(lines)} "
                            f"slack_{key} lines: {lines}")
        got[key] = float(m[0].split()[1])
    return got["setup"], got["hold"]


def slacks(design, kit_dir=None, run_dir=None, signoff=None):
    """{corner name: (setup ns, hold ns)} at every corner with a kit Liberty."""
    return {c: read_slacks(t) for c, t in timed(design, kit_dir, run_dir, signoff).items()}


def timed(design, kit_dir=None, run_dir=None, signoff=None):
    """{corner name: OpenSTA's output of script()} at every corner with a kit Liberty (read_slacks,
    read_limits, read_latency read it)."""
    run_dir = run_dir or os.path.join(design.build, "timing")
    os.makedirs(run_dir, exist_ok=True)
    for f in ("6_final.v", "6_final.sdc", "6_final.spef"):
        if not os.path.exists(os.path.join(design.results, f)):
            raise FlowError(f"no {f} in {design.results}: the flow did not finish")
    out = {}
    for c, kit in pairs(kit_dir):
        if kit is None:
            continue
        ours = os.path.join(ROOT, "views", "lib", f"nimble_tail_{c['name']}.lib")
        if not os.path.exists(ours):
            raise FlowError(f"our Liberty {ours} is missing")
        tcl = os.path.join(run_dir, f"{c['name']}.tcl")
        with open(tcl, "w") as f:
            f.write(script(design, ours, kit, signoff))
        try:
            proc = subprocess.run(["sta", "-no_init", "-exit", tcl], capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"time-out: OpenSTA at {c['name']} ran longer than {TIMEOUT} s") from None
        with open(os.path.join(run_dir, f"{c['name']}.log"), "w") as f:
            f.write(proc.stdout + proc.stderr)
        if proc.returncode:
            raise FlowError(f"OpenSTA at {c['name']} failed (exit {proc.returncode}); see {run_dir}/{c['name']}.log")
        out[c["name"]] = proc.stdout
    if not out:
        raise FlowError("no corner of the specification has a kit Liberty: nothing timed")
    return out


def problems(sl, limits=None):
    """A row per corner whose setup or hold slack is negative (the slacks as read: a femtosecond short
    reads as such, not as -0.00), and one per corner with a max slew, capacitance or fanout violation
    (limits: {corner: read_limits()})."""
    out = [(f"timing {name}", f"OpenSTA worst slack setup {s:.6g} ns, hold {h:.6g} ns")
           for name, (s, h) in sl.items() if s < 0 or h < 0]
    out += [(f"limits {name}", "OpenSTA: " + ", ".join(f"{k} at {', '.join(pins)}" for k, pins in got.items() if pins)
             + " (the sign-off SDC's design limits, spec/nimble_tail.toml [block], and the Liberty files' pin limits)")
            for name, got in (limits or {}).items() if any(got.values())]
    return out
