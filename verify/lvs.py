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
    """(match, outcome) from the kit LVS log: a match only where the summary's Status is PASS, its
    Outcome says the netlists match, its Errors count is 0, the deck congratulated and no line
    was logged at ERROR; an error when the summary lacks its Outcome, Status or Errors row."""
    rows = {}
    for key in ("Outcome", "Status", "Errors"):
        m = re.search(rf"\|\s*{key}\s*\|\s*([^|]*?)\s*\|", text)
        if not m:
            raise ToolError(f"the kit LVS log's summary states no {key} (did it run?)")
        rows[key] = m.group(1)
    match = ("PASS (netlists match)" in rows["Outcome"] and rows["Status"] == "PASS" and rows["Errors"] == "0"
             and "Congratulations! Netlists match" in text and not re.search(r"\|\s*ERROR\s*\|", text))
    return match, rows["Outcome"]


@dataclass
class Finding:
    """One thing the kit LVS's cross-reference (its .lvsdb) does not match: a device, net or pin
    pair that is not matched, or a schematic top-level port whose matched layout net carries
    another name (what the kit deck's flag_missing_ports fails on). layout / schematic: names
    ("" if that side is missing); points: where its layout side lies (um; devices' origins)."""
    what: str
    layout: str
    schematic: str
    points: list

    def text(self):
        return f"{self.what} {self.layout or '-'} / {self.schematic or '-'}"


def _layout_points(net):
    pts = []
    for t in net.each_terminal():
        d = t.device()
        pts.append((d.trans.disp.x, d.trans.disp.y))
    return pts


def findings(lvsdb, ports):
    """[Finding] of the kit LVS database at lvsdb; ports: the schematic top circuit's port names."""
    import klayout.db as kdb
    X = kdb.NetlistCrossReference
    ok = (X.Match, X.MatchWithWarning)
    ports = {p.upper() for p in ports}
    lvs = kdb.LayoutVsSchematic()
    lvs.read(lvsdb)
    xref = lvs.xref()
    out = []
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.status() not in ok:
                a, b = dp.first(), dp.second()
                out.append(Finding("device", a.expanded_name() if a else "", b.expanded_name() if b else "",
                                   [(a.trans.disp.x, a.trans.disp.y)] if a else []))
        for np_ in xref.each_net_pair(cp):
            a, b = np_.first(), np_.second()
            la, sb = (a.expanded_name() if a else ""), (b.expanded_name() if b else "")
            pts = _layout_points(a) if a else []
            if np_.status() not in ok:
                out.append(Finding("net", la, sb, pts))
            elif b and sb.upper() in ports and {n.upper() for n in (a.name or "").split(",")} != {sb.upper()}:
                out.append(Finding("port named otherwise", la, sb, pts))
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in ok:
                a, b = pp.first(), pp.second()
                out.append(Finding("pin", a.name() if a else "", b.name() if b else "", []))
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() not in ok:
                a, b = sp.first(), sp.second()
                out.append(Finding("subcircuit", a.expanded_name() if a else "", b.expanded_name() if b else "", []))
    return out
