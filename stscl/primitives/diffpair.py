"""Interdigitated NMOS differential pair, common-centroid (ABBA), optional end dummies.

Pins: G / G_N gates, D / D_N drains, S common source, VSS (dummy gates; bulk).
"""
from dataclasses import dataclass

from ..mosrow import MosRow, Segment
from ..pins import D, D_N, G, G_N, S, VSS


@dataclass
class DiffPair:
    w: float            # finger width, m
    l: float            # gate length, m
    nf: int = 2         # fingers per side
    dummies: bool = True

    def check(self):
        if self.nf < 2 or self.nf % 2:
            raise ValueError(f"nf={self.nf}: fingers per side must be even (common-centroid ABBA)")


def finger_order(nf):
    """ABBA repeated: both sides share one centroid, and both row ends are A's drain D."""
    return "ABBA" * (nf // 2)


def segment(p):
    gate = {"A": G, "B": G_N}
    drain = {"A": D, "B": D_N}
    order = finger_order(p.nf)
    strips, gates = [drain[order[0]]], []
    for k, side in enumerate(order):
        gates.append(gate[side])
        # the strip after a finger: source between A|B pairs, else that side's drain
        strips.append(S if strips[-1] != S else drain[side])
    if p.dummies:
        strips = [strips[0]] + strips + [strips[-1]]
        gates = [VSS] + gates + [VSS]
    return Segment(p.w, p.l, gates, strips)


def draw(p):
    p.check()
    return MosRow("nmos", [segment(p)]).canvas
