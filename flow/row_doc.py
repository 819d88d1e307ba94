"""The tables of docs/row-architecture.md, generated from code (stscl/row.py, stscl/kit_edges.py,
stscl/rules.py): each sits between `<!-- table:NAME -->` and `<!-- /table -->` in the doc.

  python -m flow.row_doc docs/row-architecture.md     (rewrites the tables in place)

tests/test_views.py checks that the committed doc holds exactly these tables.
"""
import os
import re
import sys

from stscl import kit_edges, row
from stscl.rules import R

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


def band():
    """The band along a VSS rail where every tail unit lies (stscl/cells/core.py)."""
    from stscl.cells.core import above_tail, tail_row
    from stscl.cells.sfb import row_lift
    from stscl.sizing_data import tail_unit
    w, l, k = tail_unit()
    one, two = tail_row(), tail_row(units=2)
    lift = row_lift(one)
    return _table(("band geometry (lower row; mirrored above)", "value", "from"), [
        ("tail unit", f"{k} x {_um(round(w * 1e9))} / {_um(round(l * 1e9))} in series", "sizing/sizing.json \"tail\" (make sizing)"),
        ("a unit's row: drain strip, stack, VSS strip (Activ length)", _um(one.active.width()), "the kit's strips, Gat.b between the gates"),
        ("each further unit sharing a strip", _um(two.active.width() - one.active.width()), ""),
        ("unit Activ (bottom / top)", _um((one.active.bottom + lift, one.active.top + lift)),
         "M1.e over the VSS rail; N+ Activ and NMOS gate VSS keep-outs"),
        ("comb bar over the gates (top)", _um(one.poly[1] + R.Gat_a + lift), "Gat.c end caps, Gat.a bar"),
        ("VBN pad, Via1 + Via2 onto the VBN track", _um(row.bias_track_y("VBN")), "the VBN Metal3 track"),
        ("lowest Activ of a column above a unit", _um(above_tail()), "Act.b over the unit, Gat.d over its comb"),
    ])


def pdn():
    """The supply bands a PDN via stack may take, the router's tracks, the bias and pin tracks."""
    from stscl.cells.frame import jumper_y
    bands = row.supply_bands("Metal2")
    bias = dict()
    for net, y in row.bias_tracks():
        bias.setdefault(net, []).append(y)
    pins = [t for t in row.free_metal3_tracks() if t not in {y for ys in bias.values() for y in ys}]

    def ys(values):
        return ", ".join(_um(v).replace(" um", "") for v in values) + " um"
    return _table(("row geometry (cell frame)", "value", "from"), [
        ("rails (Metal1), centred on y = 0, 3.78, 7.56", _um(row.rail_w()), "kit sg13g2_inv_1 VDD port"),
        ("supply bands: no Metal2-Metal5 (bottom VSS, VDD, top VSS)",
         " ; ".join(f"{_um(a)} to {_um(b)}" for a, b, _ in bands),
         "the rail widened by Mn.b (Metal2-Metal5 share the Mn rules): a PDN via stack's pads"),
        ("Metal3 tracks", f"pitch {_um(row.metal3_pitch())}, offset 0", "tech LEF sg13g2_tech.lef"),
        ("Metal3 tracks clear of the bands", ys(row.free_metal3_tracks()), "a minimum-width wire outside every band"),
        ("VBN tracks", ys(sorted(bias["VBN"])), "three pitches up from the bottom rail; its mirror image"),
        ("VBP tracks", ys(sorted(bias["VBP"])), "the free track nearest under the VDD rail; its mirror image"),
        ("signal pin tracks (a pin spans two)", ys(pins), "free tracks no bias track uses"),
        ("Metal2 tracks (signal pins on them)", f"x = k * {_um(row.metal2_pitch())}", "tech LEF sg13g2_tech.lef"),
        ("GatPoly jumper contacts under the VDD rail", ys(jumper_y()), "M1.e from the rail; their Via1's Metal2 then clear of the band"),
    ])


TABLES = {"kit-reach": kit_reach, "side": side, "vss": vss, "edges": edges, "band": band, "pdn": pdn}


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
