"""Netgen LVS of a Magic LVS netlist against the hand-written CDL, with the kit's netgen setup.

The CDL's M lines become XM lines (Magic writes the kit's devices as subcircuit calls) in a
.spice copy (netgen refuses a .cdl name). The setup file sources the kit's
ihp-sg13g2_setup.tcl and adds `ignore class c`, so a netlist carrying parasitic C compares too.
The verdict is read from netgen's report, never from its exit code (0 on a mismatch too):
a match needs "Final result: Circuits match uniquely/correctly", no property error and no
**Mismatch** line.
"""
import os
import re
import shutil
import subprocess

from stscl.rules import kit_root
from .lvs import LvsResult
from .magic_extract import require_tool
from .subckt import cdl_to_spice
from .tools import ToolError

MATCH = ("Circuits match uniquely.", "Circuits match correctly.")


def kit_setup():
    path = os.path.join(kit_root(), "libs.tech", "netgen", "ihp-sg13g2_setup.tcl")
    if not os.path.exists(path):
        raise ToolError(f"the kit's netgen setup is missing at {path}")
    return path


def run_netgen(layout_spice, cdl_text, top, run_dir, timeout=300):
    netgen = require_tool("netgen")
    run_dir = os.path.abspath(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)  # no verdict is ever read from an old run
    os.makedirs(run_dir)
    if not os.path.isfile(layout_spice):
        raise ToolError(f"netgen: layout netlist {layout_spice} does not exist")
    ref = os.path.join(run_dir, f"{top}_cdl.spice")
    with open(ref, "w") as f:
        f.write(cdl_to_spice(cdl_text))
    setup = os.path.join(run_dir, "setup.tcl")
    with open(setup, "w") as f:
        f.write(f"source {kit_setup()}\nignore class c\n")
    report = os.path.join(run_dir, "netgen.out")
    cmd = [netgen, "-batch", "lvs", f"{os.path.abspath(layout_spice)} {top}", f"{ref} {top}", setup, report]
    proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True, timeout=timeout,
                          stdin=subprocess.DEVNULL)
    log = os.path.join(run_dir, "netgen.log")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + proc.stdout + proc.stderr)
    if not os.path.exists(report):
        raise ToolError(f"netgen wrote no report {report} (rc {proc.returncode}) - see {log}")
    return LvsResult(*verdict(open(report).read()), report)


def verdict(text):
    """(match, reason) from a netgen LVS report; an error when it states no final result."""
    finals = re.findall(r"Final result:\s*(.*)", text)
    if not finals:
        raise ToolError("the netgen report states no final result (did it run?)")
    final = finals[-1].strip()
    problems = []
    if re.search(r"property errors", text, re.I):
        problems.append("property errors")
    problems += [re.sub(r"\s+", " ", l.strip()) for l in text.splitlines() if "**Mismatch**" in l][:4]
    if final in MATCH and not problems:
        return True, final
    return False, "; ".join([final] + problems)
