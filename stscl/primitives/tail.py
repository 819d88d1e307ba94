"""NMOS tail current source: m fingers in parallel, gate VBN, sources on VSS.

Pins: D (the tail node), VBN, VSS.
"""
from dataclasses import dataclass

from ..mosrow import MosRow, Segment
from ..pins import D, VBN, VSS


@dataclass
class Tail:
    w: float        # finger width, m
    l: float        # gate length, m
    m: int = 1      # multiplier: fingers in parallel

    def check(self):
        if self.m < 1:
            raise ValueError(f"m={self.m}: a tail needs at least one finger")


def segment(p):
    strips = [VSS if k % 2 == 0 else D for k in range(p.m + 1)]
    return Segment(p.w, p.l, [VBN] * p.m, strips)


def draw(p):
    p.check()
    return MosRow("nmos", [segment(p)]).canvas
