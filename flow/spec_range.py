"""Where each cell is specified (spec/nimble_tail.toml [[range]]) against what make pvt measured
(reports/pvt.md at the specification's I_SS): every claimed supply and temperature must pass at every
process corner of the grid, and every logic cell and converter of the grid must be claimed somewhere.

  problems(ranges, entries, i_ss) -> [text]: a claimed point the grid fails or does not hold, a cell
  of the grid with no range, a range naming a cell the grid does not have
"""
from flow import pvt


def problems(ranges, entries, i_ss):
    """ranges: spec.ranges(); entries: flow.pvt_report.entries(reports/pvt.md)."""
    have = {k[0] for k in entries if abs(k[1] - i_ss) < 1e-15}
    out = [f"{c}: no [[range]] entry (the PVT grid has it)" for c in sorted(have - set(ranges))]
    out += [f"{c}: a [[range]] names it, the PVT grid does not have it" for c in sorted(set(ranges) - have)]
    for cell in sorted(set(ranges) & have):
        vdds, temps = ranges[cell]
        for v in vdds:
            for t in temps:
                for corner in pvt.CORNERS:
                    e = entries.get((cell, i_ss, corner, t, v))
                    if e is None:
                        out.append(f"{cell} {corner} {t} C {v:g} V: claimed, not a point of the PVT grid")
                    elif e.startswith("FAIL"):
                        out.append(f"{cell} {corner} {t} C {v:g} V: claimed, fails ({e})")
    return out
