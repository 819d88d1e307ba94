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


def counts_of(root):
    """Violations per category of a parsed KLayout report database (its root element)."""
    counts = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip().strip("'")
        counts[cat] += 1
    return counts


# Threads of each kit deck run (run_drc.py's --density_thr sets them for every deck). One:
# KLayout 0.30.8 crashed (signal 11, in CompoundRegionProcessingOperationNode) and once hung
# in the multi-threaded deep-mode maximal deck on the abutment array; parallelism comes from
# running several layouts at once instead.
THREADS = 1


# The kit deck logs' last lines (ihp-sg13g2.drc, rule_decks/sg13g2_maximal.drc): a deck that
# stopped before it has checked only part of its rules.
DECK_DONE = {"_main.log": "KLayout DRC run for tables 'main' completed in",
             "_sg13g2_maximal.log": "KLayout DRC run for maximum ruleSet completed in"}
# run_drc.py's verdict lines (logged at ERROR when it found violations, INFO when not)
KIT_PASSED = "KLayout DRC Check Passed"
KIT_FAILED = ("KLayout DRC Check Failed", "Violated rules are", "=====")
ERROR_LINE = re.compile(r"\|\s*(ERROR|CRITICAL)\s*\|(.*)$")


def run_kit_drc(gds, topcell, run_dir):
    run_dir = os.path.abspath(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)  # no count is ever read from an old run
    cmd = [kit_python(), kit_script("drc"), f"--path={os.path.abspath(gds)}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={THREADS}"]
    proc = run_logged(cmd, run_dir, "kit_drc")
    return read_run(run_dir, proc.returncode)


def read_run(run_dir, returncode):
    """The DrcResult of a finished kit DRC run in run_dir (exit code returncode), or ToolError
    naming what is missing or wrong: not one merged full report, a deck log missing or without
    its completion line, a report that does not parse or lists no rule, an error line in the
    kit's log beyond its verdict, a verdict that disagrees with the report, an exit code that
    is neither 0 (clean) nor 1 (violations)."""
    see = f"see {run_dir}/kit_drc.log"
    reports = sorted(glob.glob(os.path.join(run_dir, "*_full.lyrdb")))
    if len(reports) != 1:
        raise ToolError(f"kit DRC wrote {len(reports)} merged full reports, not one (exit {returncode}); {see}")
    for suffix, done in DECK_DONE.items():
        logs = glob.glob(os.path.join(run_dir, "*" + suffix))
        if len(logs) != 1:
            raise ToolError(f"kit DRC left no {suffix[1:]} of its deck (exit {returncode}); {see}")
        with open(logs[0], errors="replace") as f:
            if done not in f.read():
                raise ToolError(f"kit DRC deck log {os.path.basename(logs[0])} lacks its completion line "
                                f"'{done}': the deck stopped part way; {see}")
    try:
        root = ET.parse(reports[0]).getroot()
    except ET.ParseError as e:
        raise ToolError(f"kit DRC report {reports[0]} does not parse ({e}); {see}") from None
    if root.find("categories/category") is None:
        raise ToolError(f"kit DRC report {reports[0]} lists no rule: an empty report is no run; {see}")
    result = DrcResult(counts=counts_of(root), reports=reports)
    passed = _kit_verdict(os.path.join(run_dir, "kit_drc.log"), see)
    if passed != (result.total == 0):
        raise ToolError(f"kit DRC says {'passed' if passed else 'failed'} but its report holds {result.total} "
                        f"violation(s); {see}")
    if returncode != (1 if result.total else 0):
        raise ToolError(f"kit DRC failed (exit {returncode} with {result.total} violation(s)); {see}")
    return result


def _kit_verdict(log, see):
    """True if run_drc.py's log says the check passed, False if it says it failed; ToolError on
    a log without a verdict or with an error line that is not part of it."""
    if not os.path.exists(log):
        raise ToolError(f"kit DRC left no log {log}")
    passed = failed = False
    with open(log, errors="replace") as f:
        for line in f:
            m = ERROR_LINE.search(line)
            if m and not any(k in m.group(2) for k in KIT_FAILED):
                raise ToolError(f"kit DRC logged an error: {m.group(2).strip()}; {see}")
            passed |= KIT_PASSED in line
            failed |= KIT_FAILED[0] in line
    if passed == failed:
        raise ToolError(f"kit DRC log holds {'both verdicts' if passed else 'no verdict'}; {see}")
    return passed
