"""Each signal net's extracted capacitance to VBN and to VBP, per cell (issue 12's redraw must not
raise it: an input edge coupled into the bias nodes moves every cell on them).

Reads Magic's netlists with parasitic C, build/extract/<cell>/<cell>.spice (`make extract`), sums
the C lines between each net and VBN, VBP. Named nets (the cell's ports: A, Z_N, ...) are listed
one by one; the cell's internal nets (the tail node, the two-level nodes, ...) as their sum, since
Magic names them by position. With --before DIR (another build/extract, e.g. main's) each figure
is printed before -> after, and a row is marked where after exceeds before.

  python -m flow.bias_coupling [--before DIR] [--out reports/bias-coupling.md] [--not-yet-met] [cell ...]

`make bias-coupling` writes reports/bias-coupling.md against the baseline (tests/test_bias_coupling.py
keeps it equal to today's extraction).

The baseline (main's figures before the row redraw) is tests/cases/bias_coupling_main.json; with
--not-yet-met every cell with a net above it is a row of reports/not-yet-met.md (tests/
test_bias_coupling.py keeps the two equal).
"""
import argparse
import json
from decimal import Decimal
import os
import sys
from collections import defaultdict

from flow.extraction import BUILD
from flow.runner import write_atomic
from stscl import cell_registry

BIAS = ("VBN", "VBP")
SUPPLY = ("VDD", "VSS")
INTERNAL = "internal (sum)"


def _value(text):
    """A C line's value, exact (Decimal, F): sums of exact values do not depend on the order of the lines,
    which Magic writes differently in another checkout (a float sum of 3.7805 fF printed 3.780 in one and
    3.781 in another)."""
    scale = {"f": Decimal("1e-15"), "a": Decimal("1e-18"), "p": Decimal("1e-12"), "n": Decimal("1e-9")}
    text = text.strip()
    if text[-1] in scale:
        return Decimal(text[:-1]) * scale[text[-1]]
    return Decimal(text)


def coupling(spice):
    """{net: {VBN: F, VBP: F}} from one Magic netlist's C lines (internal nets under INTERNAL)."""
    out = defaultdict(lambda: {b: Decimal(0) for b in BIAS})
    ports = set()
    with open(spice) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if w[0].lower() == ".subckt":
                ports = set(w[2:])
            if not w[0].upper().startswith("C") or len(w) < 4:
                continue
            a, b, v = w[1], w[2], _value(w[3])
            for bias, other in ((a, b), (b, a)):
                if bias in BIAS and other not in BIAS + SUPPLY:
                    out[other if other in ports else INTERNAL][bias] += v
    return {net: {b: float(c[b]) for b in BIAS} for net, c in sorted(out.items())}


def table(root, names):
    return {n: coupling(os.path.join(root, n, f"{n}.spice")) for n in names
            if os.path.exists(os.path.join(root, n, f"{n}.spice"))}


BASELINE = os.path.join(cell_registry.ROOT, "tests", "cases", "bias_coupling_main.json")
SLACK = 5e-19   # F: what Magic's rounding moves a figure by (its C lines carry 0.00001 fF)
PREFIX = "bias coupling "


def load_baseline(path=BASELINE):
    """{cell: {net: {VBN: F, VBP: F}}} measured on main before the row redraw (issue 12), the
    figures no signal net may exceed."""
    with open(path) as f:
        return json.load(f)


def misses(after, before):
    """{cell: [(net, bias, before F, after F)]} where a net's C to a bias net grew past SLACK."""
    out = {}
    for cell, nets in after.items():
        for net, c in nets.items():
            for b in BIAS:
                was = before.get(cell, {}).get(net, {}).get(b)
                if was is not None and c[b] > was + SLACK:
                    out.setdefault(cell, []).append((net, b, was, c[b]))
    return out


def not_yet_met_rows(found):
    """One row of reports/not-yet-met.md per cell with a net whose C to VBN or VBP grew."""
    rows = []
    for cell, bad in found.items():
        what = "; ".join(f"{net} to {b} {was * 1e15:.3f} -> {now * 1e15:.3f} fF" for net, b, was, now in sorted(bad))
        rows.append((f"{PREFIX}{cell}", "make bias-coupling (flow/bias_coupling.py): reports/bias-coupling.md",
                     f"no signal net's C to VBN / VBP above main's (tests/cases/bias_coupling_main.json): {what}", 12))
    return rows


def report(after, before=None):
    lines = ["| cell | net | C to VBN, fF | C to VBP, fF |", "|---|---|---|---|"]
    worse = 0
    for cell, nets in after.items():
        for net in sorted(nets, key=lambda n: (n == INTERNAL, n)):
            cols = []
            for b in BIAS:
                a = nets[net][b] * 1e15
                if before is None:
                    cols.append(f"{a:.3f}")
                    continue
                was = before.get(cell, {}).get(net, {}).get(b)
                if was is None:
                    cols.append(f"(none) -> {a:.3f}")
                    continue
                up = a > was * 1e15 + 5e-4
                worse += up
                cols.append(f"{was * 1e15:.3f} -> {a:.3f}" + (" **up**" if up else ""))
            lines.append(f"| {cell} | {net} | {cols[0]} | {cols[1]} |")
    return "\n".join(lines) + "\n", worse


REPORT = os.path.join(cell_registry.ROOT, "reports", "bias-coupling.md")
BASELINE_NAME = "main at accb238 (tests/cases/bias_coupling_main.json)"


def document(after, before, before_name):
    """The text of reports/bias-coupling.md: the table of report(after, before) under its header."""
    text, worse = report(after, before)
    head = ("# Signal nets' extracted C to the bias nets\n\nWritten by `python -m flow.bias_coupling` (`make "
            "bias-coupling`) from Magic's netlists with parasitic C (build/extract/<cell>/<cell>.spice, `make "
            "extract`): each named net's C lines to VBN and to VBP summed, the cell's internal nets as one sum"
            f"; before: {before_name}, after: this tree, **up** where after exceeds before by more than 0.0005 fF "
            f"({worse} figures).\n\n")
    return head + text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--before", help="another build/extract folder (e.g. main's) to compare with (default: the "
                                     "baseline, tests/cases/bias_coupling_main.json)")
    ap.add_argument("--out", help="also write the report to this file (reports/bias-coupling.md: against the baseline)")
    ap.add_argument("--before-name", help="what --before is, for the written file's header")
    ap.add_argument("--save-baseline", help="write the --before figures to this JSON file (the baseline)")
    ap.add_argument("--not-yet-met", action="store_true",
                    help="rewrite the 'bias coupling' rows of reports/not-yet-met.md against the baseline")
    ap.add_argument("names", nargs="*")
    args = ap.parse_args(argv)
    names = args.names or [c.name for c in cell_registry.cells() if c.lvs]
    after = table(BUILD, names)
    before = table(args.before, names) if args.before else load_baseline()
    name = (args.before_name or args.before) if args.before else BASELINE_NAME
    if args.save_baseline:
        with open(args.save_baseline, "w") as f:
            json.dump(before, f, indent=1, sort_keys=True)
    if args.not_yet_met:
        from flow import not_yet_met
        not_yet_met.replace(PREFIX, not_yet_met_rows(misses(after, load_baseline())))
    text, worse = report(after, before)
    print(text)
    print(f"{worse} figure(s) larger than {name}")
    if args.out:
        write_atomic(args.out, document(after, before, name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
