"""The kit's layer names and GDS numbers (sg13g2 layer map) that this library draws."""

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "prBoundary": (189, 4),
}

# The kit's TEXT drawing layer: a refused PCell placement holds its error messages there
# (stscl/pcell.py), TEXT_LINE (nm) apart; no cell draws on it.
KIT_TEXT = (63, 0)
TEXT_LINE = 500

# What a wrapped kit device may keep; everything else it draws (HeatTrans, TEXT,
# Substrate, pin shapes, its own pSD/NWell) is dropped and redrawn by us.
KEEP_FROM_KIT = ("Activ", "GatPoly", "Cont", "Metal1")


def index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)


def metals():
    """The metal layers this library draws, bottom up (Metal1, Metal2, ...)."""
    return sorted((n for n in LAYERS if n.startswith("Metal") and n[5:].isdigit()), key=lambda n: int(n[5:]))


def cuts():
    """The via (cut) layers this library draws, bottom up (Via1, Via2, ...)."""
    return sorted((n for n in LAYERS if n.startswith("Via") and n[3:].isdigit()), key=lambda n: int(n[3:]))


def conductors():
    """What connects a net inside a cell, bottom up: GatPoly, Cont, Metal1, then each Via<n> with its Metal<n+1>."""
    out = ["GatPoly", "Cont"]
    for m in metals():
        k = int(m[5:])
        if k > 1:
            out.append(f"Via{k - 1}")
        out.append(m)
    return tuple(out)
