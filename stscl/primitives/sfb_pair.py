"""Source-follower buffer pair, each follower with its own NMOS tail of N fingers.

One row, mirror symmetric about the shared VDD strip:
  [tail N fingers] OUT  follower(G)  VDD  follower(G_N)  OUT_N [tail N fingers]
Pins: G / G_N (core outputs), D / D_N (buffered outputs), VDD, VBN, VSS.
"""
from dataclasses import dataclass

from ..mosrow import MosRow, Segment
from ..pins import D, D_N, G, G_N, VBN, VDD, VSS

DRIVES = (1, 2, 4)


@dataclass
class SfbPair:
    w_follower: float
    l_follower: float
    w_tail: float
    l_tail: float
    n: int = 1          # drive: tail fingers per side

    def check(self):
        if self.n not in DRIVES:
            raise ValueError(f"n={self.n}: drive must be one of {DRIVES}")


def _tail_strips(out, n):
    """Strips of an n-finger tail that starts at VSS or OUT so that it ends on `out`."""
    strips = [out if k % 2 == 0 else VSS for k in range(n + 1)]
    return strips[::-1]


def followers(p):
    """The two followers sharing their VDD drain strip: [D] G [VDD] G_N [D_N]."""
    return Segment(p.w_follower, p.l_follower, [G, G_N], [D, VDD, D_N])


def segments(p):
    left = _tail_strips(D, p.n)
    right = _tail_strips(D_N, p.n)[::-1]
    return [
        Segment(p.w_tail, p.l_tail, [VBN] * p.n, left),
        followers(p),
        Segment(p.w_tail, p.l_tail, [VBN] * p.n, right),
    ]


def draw(p):
    p.check()
    return MosRow("nmos", segments(p)).canvas
