"""The KLayout library "nimble_tail": every primitive as a PCell, parameters as strings.

In KLayout (GUI or `klayout -zz -r`):  import stscl.library; stscl.library.register()
Parameters are strings with units ('0.5u', '130n', '2'), as for the kit's own PCells.
"""
import re

import klayout.db as db

from .primitives import diffpair, load_pair, sfb_pair, tail, taps
from .rules import RuleError
from .sizing_data import device

LIBRARY = "nimble_tail"
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def length(text, name):
    """'0.5u' -> 5e-07 metres; a bare number is taken as micrometres."""
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)\s*([munp]?)m?\s*", str(text))
    if not m:
        raise ValueError(f"{name}={text!r} is not a length such as '0.5u' or '130n'")
    return float(m.group(1)) * (_SCALE[m.group(2)] if m.group(2) else 1e-6)


def count(text, name):
    try:
        return int(str(text).strip())
    except ValueError:
        raise ValueError(f"{name}={text!r} is not a whole number") from None


class _StsclPCell(db.PCellDeclarationHelper):
    """Shared body: declare string parameters, build the record, draw through the Canvas."""
    PARAMS = ()   # (name, description, default string, converter)
    RECORD = None
    MODULE = None

    def __init__(self):
        super().__init__()
        for name, desc, default, _ in self.PARAMS:
            self.param(name, self.TypeString, desc, default=default)

    def display_text_impl(self):
        values = ", ".join(f"{n}={getattr(self, n)}" for n, *_ in self.PARAMS)
        return f"{type(self).__name__}({values})"

    def record(self):
        return self.RECORD(*[conv(getattr(self, n), n) for n, _, _, conv in self.PARAMS])

    def produce_impl(self):
        # errors propagate: KLayout shows them on the PCell instead of a silent empty cell
        self.MODULE.draw(self.record()).write(self.cell)


def _boolean(text, name):
    if str(text).strip().lower() in ("1", "true", "yes"):
        return True
    if str(text).strip().lower() in ("0", "false", "no"):
        return False
    raise ValueError(f"{name}={text!r} is not true/false")


def _sized(role):
    """Default strings of a role's (w, l), from sizing/sizing.json."""
    return tuple(f"{v * 1e6:g}u" for v in device(role))


class DiffPair(_StsclPCell):
    PARAMS = (("w", "finger width", _sized("diffpair")[0], length), ("l", "gate length", _sized("diffpair")[1], length),
              ("nf", "fingers per side (even)", "2", count), ("dummies", "end dummies", "true", _boolean))
    RECORD, MODULE = diffpair.DiffPair, diffpair


class LoadPair(_StsclPCell):
    PARAMS = (("w", "load width", _sized("load")[0], length), ("l", "load length", _sized("load")[1], length))
    RECORD, MODULE = load_pair.LoadPair, load_pair


class Tail(_StsclPCell):
    PARAMS = (("w", "finger width", _sized("tail")[0], length), ("l", "gate length", _sized("tail")[1], length),
              ("m", "fingers in parallel", "1", count))
    RECORD, MODULE = tail.Tail, tail


class SfbPair(_StsclPCell):
    PARAMS = (("w_follower", "follower width", _sized("sfb_follower")[0], length),
              ("l_follower", "follower length", _sized("sfb_follower")[1], length),
              ("w_tail", "tail finger width", _sized("sfb_tail")[0], length),
              ("l_tail", "tail length", _sized("sfb_tail")[1], length),
              ("n", "drive: tail fingers (1, 2, 4)", "1", count))
    RECORD, MODULE = sfb_pair.SfbPair, sfb_pair


class Tap(_StsclPCell):
    PARAMS = (("kind", "ntap or ptap", "ptap", lambda t, n: str(t).strip()),
              ("length", "strip length", "2u", length))
    RECORD, MODULE = taps.Tap, taps


PCELLS = {"diffpair": DiffPair, "load_pair": LoadPair, "tail": Tail, "sfb_pair": SfbPair, "tap": Tap}


class NimbleTail(db.Library):
    def __init__(self):
        self.description = "nimble-tail STSCL primitives for IHP SG13G2"
        for name, cls in PCELLS.items():
            self.layout().register_pcell(name, cls())
        self.register(LIBRARY)


def register():
    lib = db.Library.library_by_name(LIBRARY)
    return lib or NimbleTail()


__all__ = ["register", "RuleError", "PCELLS", "LIBRARY"]
