"""The KLayout library "nimble_tail": the primitives and every cell, as PCells.

In KLayout the macro pymacros/nimble_tail.lym registers it at start-up (see README); from a
script: `import stscl.library; stscl.library.register()`. Lengths are strings with units
('0.5u', '130n'), as for the kit's own PCells; defaults come from sizing/sizing.json.
"""
import klayout.db as db

from .library_cells import CELL_PCELLS
from .pcell import BOOL, INT, STRING, Param, ParameterErrors, StsclPCell, count_in, length_upto, um_string
from .primitives import diffpair, load_pair, sfb_pair, tail, taps
from .registry import primitives
from .rules import DBU_UM, RuleError, um
from .sizing_data import device, follower_units, series

LIBRARY = "nimble_tail"
TECHNOLOGY = "sg13g2"   # the <name> of the kit's tech/sg13g2.lyt

# The PCells' upper bounds (ours, not the kit's: what a subthreshold STSCL primitive needs; the lower
# bounds are the kit rules the drawing checks). tests/test_pcell_ranges.py walks each range.
W_MAX = 2e-6            # m: a finger's width
L_MAX = 2e-6            # m: a gate's length
TAP_MAX = 20e-6         # m: a tap strip (LU.b: the reach a tap serves)
NF_MAX = 16             # fingers per side of a pair
M_MAX = 16              # tail units in parallel
SERIES_MAX = 8          # gates in series in a tail unit
N_MAX = 16              # tail units per follower


def _sized(role):
    """Default strings of a role's (w, l), from sizing/sizing.json."""
    return tuple(um_string(v) for v in device(role))


def _signed_off_tap_length():
    """The strip length of the taps `make signoff` signs off (stscl.registry), as a string."""
    length_m = next(p.params.length for p in primitives() if p.module is taps)
    return um_string(length_m)


def _width(what, role):
    w = _sized(role)[0]
    return Param(f"w{what}", f"{role} finger width, {um('Act_a'):g}-{W_MAX * 1e6:g} um ('{w}')", w,
                 convert=length_upto(W_MAX))


def _length(what, role):
    l = _sized(role)[1]
    return Param(f"l{what}", f"{role} gate length, {um('Gat_a'):g}-{L_MAX * 1e6:g} um ('{l}')", l,
                 convert=length_upto(L_MAX))


class _Primitive(StsclPCell):
    """A primitive: its record (RECORD, fields named as the PARAMS) drawn by its MODULE."""
    RECORD = MODULE = None

    def drawing(self, values):
        return self.MODULE.draw(self.RECORD(**values))


class DiffPair(_Primitive):
    PARAMS = (_width("", "diffpair"), _length("", "diffpair"),
              Param("nf", f"fingers per side, even, 2-{NF_MAX}", 2, INT, convert=count_in(0, NF_MAX)),
              Param("dummies", "end dummies (gates on VSS)", True, BOOL))
    RECORD, MODULE = diffpair.DiffPair, diffpair


class LoadPair(_Primitive):
    PARAMS = (_width("", "load"), _length("", "load"))
    RECORD, MODULE = load_pair.LoadPair, load_pair


def _series():
    return Param("series", f"gates in series per tail unit, 1-{SERIES_MAX}", series("tail"), INT,
                 convert=count_in(0, SERIES_MAX))


class Tail(_Primitive):
    PARAMS = (_width("", "tail"), _length("", "tail"),
              Param("m", f"tail units in parallel, 1-{M_MAX}", 1, INT, convert=count_in(0, M_MAX)), _series())
    RECORD, MODULE = tail.Tail, tail


class SfbPair(_Primitive):
    PARAMS = (_width("_follower", "sfb_follower"), _length("_follower", "sfb_follower"),
              _width("_tail", "sfb_tail"), _length("_tail", "sfb_tail"),
              Param("n", f"tail units per follower, 1-{N_MAX} (gamma_I = 1 / n)", follower_units(sfb_pair.DRIVES[0]),
                    INT, convert=count_in(0, N_MAX)), _series())
    RECORD, MODULE = sfb_pair.SfbPair, sfb_pair


class Tap(_Primitive):
    PARAMS = (Param("kind", "ntap (VDD) or ptap (VSS)", "ptap", STRING, (("ptap", "ptap"), ("ntap", "ntap"))),
              Param("length", f"strip length, {taps.min_length() * DBU_UM:g}-{TAP_MAX * 1e6:g} um "
                    f"('{_signed_off_tap_length()}')", _signed_off_tap_length(), convert=length_upto(TAP_MAX)))
    RECORD, MODULE = taps.Tap, taps


PRIMITIVE_PCELLS = {"diffpair": DiffPair, "load_pair": LoadPair, "tail": Tail, "sfb_pair": SfbPair, "tap": Tap}
PCELLS = dict(PRIMITIVE_PCELLS, **CELL_PCELLS)


class NimbleTail(db.Library):
    def __init__(self):
        self.description = "nimble-tail STSCL primitives and cells for IHP SG13G2"
        self.technology = TECHNOLOGY
        for name, cls in PCELLS.items():
            self.layout().register_pcell(name, cls())
        self.register(LIBRARY)


def register():
    lib = db.Library.library_by_name(LIBRARY, TECHNOLOGY)
    return lib or NimbleTail()


__all__ = ["register", "RuleError", "ParameterErrors", "PCELLS", "LIBRARY", "TECHNOLOGY"]
