"""The kit's LVS. Its exit code is 0 on a mismatch too: the verdict is read from its log."""
import os
import re
import shutil
from dataclasses import dataclass

from .tools import ToolError, kit_python, kit_script, run_logged


@dataclass
class LvsResult:
    match: bool
    verdict: str
    log: str


def run_kit_lvs(gds, netlist_text, topcell, run_dir, mode="deep"):
    """mode: the deck's run mode: "deep" (cells compared as cells) or "flat" (a block whose cells
    meet their neighbours' rails only through the power grid above them, e.g. two VSS rails)."""
    run_dir = os.path.abspath(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)  # no verdict is ever read from an old run
    os.makedirs(run_dir, exist_ok=True)
    cdl = os.path.join(run_dir, f"{topcell}.cdl")
    with open(cdl, "w") as f:
        f.write(netlist_text)
    cmd = [kit_python(), kit_script("lvs"), f"--layout={os.path.abspath(gds)}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", f"--run_mode={mode}"]
    proc = run_logged(cmd, run_dir, "kit_lvs")
    text = proc.stdout + proc.stderr
    return LvsResult(*verdict(text), os.path.join(run_dir, "kit_lvs.log"))


def verdict(text):
    """(match, outcome) from the kit LVS summary; an error when the log states no outcome."""
    m = re.search(r"Outcome\s*\|\s*([^|]*?)\s*\|", text)
    if not m:
        raise ToolError("the kit LVS log states no outcome (did it run?)")
    outcome = m.group(1)
    if "PASS (netlists match)" in outcome and "Congratulations! Netlists match" in text:
        return True, outcome
    return False, outcome
