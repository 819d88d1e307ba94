#!/usr/bin/env python3
"""Gate-aware NW.b1 check (verify/nwb1.drc) -- Python wrapper.

Runs BESIDE the kit's run_drc.py, never instead of it; see the header of
nwb1.drc for why the kit deck misses NW.b1 on bulk-drain PMOS loads.

API:   run_nwb1(gds, topcell, run_dir) -> int   (number of violations)
CLI:   python verify/nwb1.py LAYOUT.gds TOPCELL [RUN_DIR]
       prints "NW.b1 gate-aware: N errors", exit 1 if N > 0 (2 on tool failure)
"""
import argparse
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

DRC_SCRIPT = Path(__file__).resolve().with_name("nwb1.drc")
CATEGORY = "NW.b1 (gate-aware)"


class Nwb1Error(RuntimeError):
    """klayout failed or produced no usable report."""


def count_items(lyrdb):
    """Number of <item> entries in the NW.b1 report database; Nwb1Error when it does not parse, or
    lacks the check's category or its items section (a report cut short or written by something else)."""
    try:
        root = ET.parse(lyrdb).getroot()
    except ET.ParseError as e:
        raise Nwb1Error(f"cannot parse report {lyrdb}: {e}") from e
    names = [c.findtext("name", "").strip().strip("'") for c in root.iter("category")]
    items = root.find("items")
    if CATEGORY not in names or items is None:
        raise Nwb1Error(f"report {lyrdb} lists no '{CATEGORY}' category or no items section: the check did not "
                        "run to its end")
    return len(items.findall("item"))


def run_nwb1(gds, topcell, run_dir, klayout=None):
    """Run verify/nwb1.drc on gds/topcell; report and log go to run_dir. The rule value is the
    kit's (NW_b1 of $PDK_ROOT's sg13g2_tech_default.json).

    Returns the number of NW.b1 (gate-aware) violations.
    Raises Nwb1Error if klayout fails (the rule file missing or garbled among the causes) or the
    report is missing.
    """
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise Nwb1Error(f"layout not found: {gds}")
    exe = klayout or os.environ.get("KLAYOUT", "klayout")
    if shutil.which(exe) is None:
        raise Nwb1Error(f"klayout executable not found: {exe!r}")
    report = run_dir / f"{topcell}_nwb1.lyrdb"
    log = run_dir / f"{topcell}_nwb1.log"
    if report.exists():
        report.unlink()
    cmd = [exe, "-b", "-r", str(DRC_SCRIPT),
           "-rd", f"in_gds={gds}", "-rd", f"topcell={topcell}",
           "-rd", f"report={report}"]
    with open(log, "w") as fh:
        fh.write(" ".join(cmd) + "\n")
        fh.flush()
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    # klayout -b can print a Ruby error and still exit 0; treat "ERROR:" as failure too
    if proc.returncode != 0 or "ERROR:" in log_text:
        tail = "\n".join(log_text.splitlines()[-15:])
        raise Nwb1Error(f"klayout failed (rc={proc.returncode}) on {gds} "
                        f"[{topcell}], log {log}:\n{tail}")
    if not report.is_file():
        raise Nwb1Error(f"klayout produced no report {report}; log {log}")
    return count_items(report)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("run_dir", nargs="?", default="build/nwb1",
                    help="report/log directory (default: build/nwb1)")
    a = ap.parse_args(argv)
    try:
        n = run_nwb1(a.gds, a.topcell, a.run_dir)
    except Nwb1Error as e:
        print(f"NW.b1 gate-aware: ERROR: {e}", file=sys.stderr)
        return 2
    print(f"NW.b1 gate-aware: {n} errors")
    return 1 if n else 0


if __name__ == "__main__":
    sys.exit(main())
