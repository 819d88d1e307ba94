"""ntap1 / ptap1 strips drawn by us (the kit's ntap1 PCell brings nBuLay).

A horizontal Activ strip with a row of contacts under Metal1. ptap: pSD around it;
ntap: NWell around it (NW.e). Pin on Metal1 carrying the strip's net.
"""
from dataclasses import dataclass

import klayout.db as db

from ..canvas import Canvas
from ..pins import VDD, VSS
from ..rules import R, RuleError, snap_up, to_nm, um


@dataclass
class Tap:
    kind: str          # "ntap" or "ptap"
    length: float      # Activ length along the strip, m
    net: str = ""

    def __post_init__(self):
        self.net = self.net or (VDD if self.kind == "ntap" else VSS)

    def check(self):
        if self.kind not in ("ntap", "ptap"):
            raise ValueError(f"tap kind must be 'ntap' or 'ptap', not {self.kind!r}")
        length = to_nm(round(self.length * 1e6, 3))
        height = activ_height()
        if length * height < um("Act_d") * 1e6:
            raise RuleError("Act.d", f"a {self.length*1e6:.3f} um tap has Activ area below "
                            f"{um('Act_d')} um^2 (minimum length {min_length()/1000:.3f} um)")
        return length


def activ_height():
    return R.Cnt_a + 2 * R.Cnt_c


def min_length():
    """Shortest strip whose Activ meets Act.d (area), in nm on the kit grid."""
    h = activ_height()
    return max(snap_up(-(-int(round(um("Act_d") * 1e6)) // h)), h)


def contacts(length):
    pitch = R.Cnt_a + R.Cnt_b
    return max(1, (length - 2 * R.Cnt_c + R.Cnt_b) // pitch)


def draw(p):
    length = p.check()
    c = Canvas()
    h = activ_height()
    c.box("Activ", 0, 0, length, h)
    n = contacts(length)
    pitch = R.Cnt_a + R.Cnt_b
    x0 = (length - (n * pitch - R.Cnt_b)) // 2
    for k in range(n):
        c.box("Cont", x0 + k * pitch, R.Cnt_c, x0 + k * pitch + R.Cnt_a, R.Cnt_c + R.Cnt_a)
    m1 = db.Box(0, 0, length, h)
    c.box("Metal1", m1.left, m1.bottom, m1.right, m1.top)
    c.pin("Metal1", p.net, m1)
    if p.kind == "ptap":
        e = R.pSD_c
        c.box("pSD", -e, -e, length + e, h + e)
    else:
        e = R.NW_e
        c.box("NWell", -e, -e, length + e, h + e)
    return c
