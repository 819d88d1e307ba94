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

# What a wrapped kit device may keep; everything else it draws (HeatTrans, TEXT,
# Substrate, pin shapes, its own pSD/NWell) is dropped and redrawn by us.
KEEP_FROM_KIT = ("Activ", "GatPoly", "Cont", "Metal1")


def index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.layer(layer, datatype)
