"""The tables of docs/row-architecture.md, generated from code (stscl/row.py, stscl/kit_edges.py,
stscl/rules.py): each sits between `<!-- table:NAME -->` and `<!-- /table -->` in the doc.

  python -m flow.row_doc docs/row-architecture.md     (rewrites the tables in place)

tests/test_views.py checks that the committed doc holds exactly these tables.
"""
import os
import re
import sys

from stscl import kit_edges, row

DOC = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "docs", "row-architecture.md")


def _um(nm):
    if isinstance(nm, tuple):
        return " / ".join(_um(v) for v in nm)
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + " um" if nm % 10 else f"{nm / 1000:.2f} um"


def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(lines)


def kit_reach():
    reach = kit_edges.reaches()
    return _table(("kit layer", "reach past its cell edge", "cell"),
                  [(k, ("+" if reach[k][0] >= 0 else "-") + _um(abs(reach[k][0])), reach[k][1])
                   for k in ("NWell", "pSD", "Activ", "GatPoly", "Metal1")])


def side():
    return _table(("our shape", "keep-out from a side edge", "rule"),
                  [(k, _um(v), why) for k, (v, why) in row.side_keepouts().items()])


def vss():
    return _table(("our shape", "keep-out from a VSS edge", "rule"),
                  [(k, _um(v), why) for k, (v, why) in row.vss_keepouts().items()])


def edges():
    return _table(("edge rule", "value", "from"), [(k, _um(v), why) for k, v, why in row.edge_rules()])


TABLES = {"kit-reach": kit_reach, "side": side, "vss": vss, "edges": edges}


def render(text):
    """The doc with every marked table regenerated; raises if a marker is missing."""
    for name, make in TABLES.items():
        pat = re.compile(rf"(<!-- table:{name} -->\n)(?:.*?\n)??(<!-- /table -->)", re.S)
        if not pat.search(text):
            raise ValueError(f"docs/row-architecture.md has no table marker {name!r}")
        text = pat.sub(lambda m: m.group(1) + make() + "\n" + m.group(2), text)
    return text


def main(path=DOC):
    with open(path) as f:
        text = f.read()
    new = render(text)
    with open(path + ".part", "w") as f:
        f.write(new)
    os.replace(path + ".part", path)


if __name__ == "__main__":
    main(*sys.argv[1:])
