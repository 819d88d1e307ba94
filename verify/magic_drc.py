"""Magic's DRC with the kit's rule set (ihp-sg13g2.magicrc) on one cell's GDS, as users of the
Magic-based flows run it: `drc check`, then `drc list count total` and the rule texts Magic gives.

  run(gds, top, work_dir) -> MagicDrc(count, why {rule text: [boxes]})
  reading(text)           -> the same from Magic's printed output (run() reads its own run with it)

Magic exits 0 whatever happens: a run counts only when it printed its own count line; a GDS it
could not read or a missing top cell is an error, never a zero.
"""
import os
import re
import subprocess
from dataclasses import dataclass, field

from .magic_extract import MAGIC_ERRORS, check_gds, magicrc, require_tool
from .tools import ToolError

MARK = "NT_DRC_COUNT"


@dataclass
class MagicDrc:
    count: int
    why: dict = field(default_factory=dict)    # Magic's rule text -> its error boxes (um)

    def summary(self):
        return ", ".join(f"{w}: {len(b) // 4}" for w, b in sorted(self.why.items())) or "clean"


def script(gds, top):
    return "\n".join([
        "crashbackups stop",
        f"gds read {gds}",
        f"load {top}",
        "select top cell",
        "drc check",
        "drc catchup",
        f'puts "{MARK} [drc list count total]"',
        'puts "NT_DRC_WHY [drc listall why]"',
        "quit -noprompt", ""])


def run(gds, top, work_dir, timeout=300):
    gds, work_dir = os.path.abspath(gds), os.path.abspath(work_dir)
    magic = require_tool("magic")
    check_gds(gds, top)
    os.makedirs(work_dir, exist_ok=True)
    tcl = os.path.join(work_dir, "drc.tcl")
    with open(tcl, "w") as f:
        f.write(script(gds, top))
    proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", magicrc(), tcl], cwd=work_dir,
                          capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    text = proc.stdout + proc.stderr
    with open(os.path.join(work_dir, "magic_drc.log"), "w") as f:
        f.write(text)
    try:
        return reading(text)
    except ToolError as e:
        raise ToolError(f"Magic DRC did not run on {gds} ({top}): {e}; see {work_dir}/magic_drc.log") from None


def reading(text):
    """MagicDrc from what Magic printed on the script (script()): its count line and, when the count
    is not zero, each rule text with its error boxes. An error line (MAGIC_ERRORS) or no count line
    raises ToolError naming the first error lines or "no count printed"."""
    bad = [l for l in text.splitlines() if any(e in l for e in MAGIC_ERRORS)]
    m = re.search(rf"^{MARK} (\d+)\s*$", text, re.M)
    if bad or not m:
        raise ToolError("; ".join(bad[:3]) or "no count printed")
    why = {}
    w = re.search(r"^NT_DRC_WHY (.*)$", text, re.M)
    if w and int(m.group(1)):
        items = re.findall(r"\{([^{}]*)\} \{((?:\{[^{}]*\} ?)*)\}", w.group(1))
        why = {rule: [float(x) for x in re.findall(r"[-\d.]+", boxes)] for rule, boxes in items}
    return MagicDrc(int(m.group(1)), why)
