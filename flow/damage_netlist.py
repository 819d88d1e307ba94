"""The damages of a cell's CDL that LVS alone must catch, on every cell that has one (the damage
suite's fixed list, flow/damage.py; the layout is the good cell's, so no other check can see them):

  <param>_<setup>_past     one device's W or L moved just past the setup's tolerance (1.2 x it)
  <param>_<setup>_inside   the same device moved just inside it (0.8 x it): must pass that setup
  port_swap                the first two ports of the .SUBCKT line exchanged (LVS binds the CDL by
                           position to the specification's port order: verify/lvs_reference.py)
setup: kit (the kit's KLayout deck) or netgen (Magic + netgen); each tolerance is read from the
setup (verify/lvs_tolerance.py). The side alternates over the cells (SIDES): W up and L down on
the first cell, W down and L up on the next, so each parameter is moved both ways over the library.
What each LVS setup must say of each form (FORMS): the kit deck's tolerance (1e-6) lies far inside
netgen's (1 %), so a copy past netgen's fails the kit LVS too, and one past the kit's passes netgen.

The device moved (device()): the first M line of the CDL with no parallel twin (same model, gate,
bulk and drain / source pair) and no series neighbour (a drain or source node that only it and one
other device touch and that is no port): both setups add up W of parallel devices (netgen adds L of
series ones), which would shrink the change below the tolerance.
"""
import re
from collections import Counter
from dataclasses import dataclass

from verify import lvs_tolerance, subckt

PAST, INSIDE = 1.2, 0.8         # x the tolerance
SIDES = ((("w", +1), ("l", -1)), (("w", -1), ("l", +1)))      # per cell, alternating
KIT, NETGEN = "kit LVS", "Magic + netgen"


@dataclass(frozen=True)
class Form:
    key: str
    what: str
    expect: tuple           # the checks that must fail; every other check must pass


def _forms():
    out = {}
    for p in ("w", "l"):
        out[f"{p}_kit_past"] = Form(f"{p}_kit_past", f"one device's {p.upper()} {PAST} x the kit deck's tolerance "
                                    "off its value", (KIT,))
        out[f"{p}_kit_inside"] = Form(f"{p}_kit_inside", f"one device's {p.upper()} {INSIDE} x the kit deck's "
                                      "tolerance off its value", ())
        out[f"{p}_netgen_past"] = Form(f"{p}_netgen_past", f"one device's {p.upper()} {PAST} x netgen's tolerance "
                                       "off its value", (KIT, NETGEN))
        out[f"{p}_netgen_inside"] = Form(f"{p}_netgen_inside", f"one device's {p.upper()} {INSIDE} x netgen's "
                                         "tolerance off its value", (KIT,))
    out["port_swap"] = Form("port_swap", "the first two ports of the .SUBCKT line exchanged", (KIT, NETGEN))
    return out


FORMS = _forms()


# --- the CDL ------------------------------------------------------------------------------------

M_LINE = re.compile(r"(?im)^(M\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\b(.*)$")


def devices(text):
    """[(name, d, g, s, b, model, rest)] of the CDL's M lines."""
    return [m.groups() for m in M_LINE.finditer(text)]


def device(text, cell):
    """The M line's name that a W or L change reaches unchanged (module docstring)."""
    devs = devices(text)
    ports = set(subckt.ports(text, cell))
    touches = Counter(n for _, d, _, s, _, _, _ in devs for n in {d, s})
    for name, d, g, s, b, model, _ in devs:
        twins = [x for x in devs if x[0] != name and x[5] == model and x[2] == g and x[4] == b
                 and {x[1], x[3]} == {d, s}]
        series = [n for n in {d, s} if n not in ports and touches[n] == 2]
        if not twins and not series:
            return name
    raise ValueError(f"{cell}: no device of its CDL stands alone (each has a parallel twin or a series neighbour)")


def scaled(text, name, param, factor):
    """text with device `name`'s w= or l= times factor (written with 10 significant digits)."""
    pat = re.compile(rf"(?im)^({re.escape(name)}\s[^\n]*?\b{param}=)([0-9.eE+-]+)(u?)(?=\s|$)")
    hits = pat.findall(text)
    if len(hits) != 1:
        raise ValueError(f"device {name}: {len(hits)} {param}= values (one expected)")
    return pat.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.10g}{m.group(3)}", text, count=1)


def value(text, name, param):
    m = re.search(rf"(?im)^{re.escape(name)}\s[^\n]*?\b{param}=([0-9.eE+-]+)u?(?=\s|$)", text)
    return float(m.group(1))


def swapped(text, cell, i=0, j=1):
    """text with ports i and j of `.SUBCKT cell` exchanged (on one line)."""
    have = subckt.ports(text, cell)
    order = list(have)
    order[i], order[j] = order[j], order[i]
    return subckt.reorder_ports(text, cell, order), f"{have[i]}<->{have[j]}"


# --- the damaged CDLs -----------------------------------------------------------------------------

def tolerances(models=lvs_tolerance.MODELS):
    """{setup: {model: Tolerance}}, each read from its setup (verify/lvs_tolerance.py)."""
    return {"kit": {m: lvs_tolerance.klayout_deck(m) for m in models},
            "netgen": {m: lvs_tolerance.netgen_setup(m) for m in models}}


def damaged(text, cell, index, tol):
    """[(form key, description, damaged CDL text)] of cell; `index` (its place among the cells that
    have a CDL) sets the sides; tol: tolerances()."""
    name = device(text, cell)
    model = next(d[5] for d in devices(text) if d[0] == name)
    out = []
    for param, sign in SIDES[index % 2]:
        base = value(text, name, param)
        for setup in ("kit", "netgen"):
            if model not in tol[setup]:
                raise ValueError(f"{cell}: no {setup} tolerance read for {name}'s model {model}")
            t = tol[setup][model].of(param)
            for where, k in (("past", PAST), ("inside", INSIDE)):
                factor = 1 + sign * k * t
                out.append((f"{param}_{setup}_{where}",
                            f"{name} {param.upper()} {base:g}u x (1 {'+' if sign > 0 else '-'} {k:g} x {t:.6g})",
                            scaled(text, name, param, factor)))
    text2, what = swapped(text, cell)
    out.append(("port_swap", f".SUBCKT ports {what}", text2))
    return out
