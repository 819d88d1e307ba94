"""The kit's DRC, full run (main and maximal decks), never --table: violations by rule."""
import glob
import os
import re
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field

from .tools import ToolError, kit_python, kit_script, run_logged


@dataclass
class DrcResult:
    counts: Counter = field(default_factory=Counter)   # rule -> violations
    reports: list = field(default_factory=list)

    @property
    def total(self):
        return sum(self.counts.values())

    def summary(self):
        return ", ".join(f"{r}:{n}" for r, n in sorted(self.counts.items())) or "clean"


def items_lyrdb(path):
    """[(category, [(x, y) um, ...])] of every violation in a KLayout report database: the
    points of its marker (polygon, box or edge pair), for mapping a violation to a place."""
    out = []
    root = ET.parse(path).getroot()
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip().strip("'")
        text = " ".join(v.text or "" for v in item.iter("value"))
        pts = [(float(x), float(y)) for x, y in re.findall(r"(-?\d+(?:\.\d*)?),(-?\d+(?:\.\d*)?)", text)]
        out.append((cat, pts))
    return out


def count_lyrdb(path):
    """Violations per category in a KLayout report database."""
    counts = Counter()
    root = ET.parse(path).getroot()
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip().strip("'")
        counts[cat] += 1
    return counts


# Threads of each kit deck run (run_drc.py's --density_thr sets them for every deck). One:
# KLayout 0.30.8 crashed (signal 11, in CompoundRegionProcessingOperationNode) and once hung
# in the multi-threaded deep-mode maximal deck on the abutment array; parallelism comes from
# running several layouts at once instead.
THREADS = 1


def run_kit_drc(gds, topcell, run_dir):
    run_dir = os.path.abspath(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)  # no count is ever read from an old run
    cmd = [kit_python(), kit_script("drc"), f"--path={os.path.abspath(gds)}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={THREADS}"]
    proc = run_logged(cmd, run_dir, "kit_drc")
    reports = sorted(glob.glob(os.path.join(run_dir, "*_full.lyrdb")))
    logs = {os.path.basename(p) for p in glob.glob(os.path.join(run_dir, "*.log"))}
    if len(reports) != 1 or not any(l.endswith("_main.log") for l in logs) \
            or not any(l.endswith("_sg13g2_maximal.log") for l in logs):
        raise ToolError(f"kit DRC did not run both its main and maximal decks (exit {proc.returncode}); "
                        f"see {run_dir}/kit_drc.log")
    result = DrcResult(counts=count_lyrdb(reports[0]), reports=reports)
    if proc.returncode not in (0, 1) or (proc.returncode == 1 and not result.total):
        raise ToolError(f"kit DRC failed (exit {proc.returncode}); see {run_dir}/kit_drc.log")
    return result
