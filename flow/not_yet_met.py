"""The one list of figures not yet met: reports/not-yet-met.md, a markdown table
(figure | where measured | what is missing | issue). `make test` prints it at its end
(conftest.py); nothing else is skipped or xfailed. A flow that owns some of its rows (flow.pvt:
figures starting "pvt ") rewrites only those; every other row is kept as it is.
"""
import os
import re

from flow.runner import write_atomic
from stscl import cell_registry

PATH = os.path.join(cell_registry.ROOT, "reports", "not-yet-met.md")
HEADER = ["# Figures not yet met", "",
          "The one list (project rule): every figure not met is a row here, and `make test` prints this",
          "file at its end; no test is skipped or xfailed instead. A check that measures one of these",
          "figures fails on a point missing here and on a listed point that now passes.", "",
          "| figure | where measured | what is missing | issue |", "|---|---|---|---|"]


def _cell(text):
    return re.sub(r"(?<!\\)\|", r"\\|", text).strip()      # a pipe inside a cell escaped: \|


def rows(path=PATH):
    """[(figure, where, missing, issue)] in file order."""
    if not os.path.exists(path):
        return []
    out = []
    for line in open(path):
        line = line.strip()
        if not line.startswith("|") or line.startswith("|---"):
            continue
        parts = [p.strip().replace("\\|", "|") for p in re.split(r"(?<!\\)\|", line[1:-1])]
        if parts[0] == "figure" or len(parts) != 4:
            continue
        out.append(tuple(parts))
    return out


def figures(prefix="", path=PATH):
    return [r[0] for r in rows(path) if r[0].startswith(prefix)]


def render(all_rows):
    body = [f"| {_cell(f)} | {_cell(w)} | {_cell(m)} | {_cell(str(i))} |" for f, w, m, i in all_rows]
    return "\n".join(HEADER + (body or ["| (none) | | | |"])) + "\n"


def replace(prefix, new_rows, path=PATH):
    """Rewrite the rows whose figure starts with prefix (the others kept, in their order)."""
    kept = [r for r in rows(path) if not r[0].startswith(prefix) and r[0] != "(none)"]
    write_atomic(path, render(kept + list(new_rows)))


def summary(path=PATH):
    """What `make test` prints at its end."""
    if not os.path.exists(path):
        return f"{os.path.relpath(path, cell_registry.ROOT)} is missing: the list of figures not yet met must exist"
    listed = [r for r in rows(path) if r[0] != "(none)"]
    head = f"Figures not yet met ({len(listed)}, from {os.path.relpath(path, cell_registry.ROOT)}):"
    table = [l.rstrip() for l in open(path) if l.startswith("|")]
    return "\n".join([head] + table)


SPEC_PREFIX = "spec "           # a part of the specification not built yet (spec/nimble_tail.toml [not_built])


def spec_problems(parts, path=PATH):
    """[text]: a part of the specification's [not_built] with no row "spec <part>", a "spec " row that
    names no such part."""
    listed = {f[len(SPEC_PREFIX):] for f in figures(SPEC_PREFIX, path)}
    return ([f"spec part not built and not listed: {p}" for p in sorted(set(parts) - listed)]
            + [f"listed as not built, not a part of the specification: {p}" for p in sorted(listed - set(parts))])
