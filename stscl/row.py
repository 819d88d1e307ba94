"""Row architecture constants, each derived from the kit (its stdcell LEF or its rules).

Double-height cells: VSS rails at y = 0 and 2*ROW_H, VDD rail at ROW_H; width on SITE_W.
See docs/row-architecture.md for the picture and the reasoning.
"""
import os
import re
from functools import lru_cache

from .rules import R, kit_root, to_nm


def kit_lef():
    return os.path.join(kit_root(), "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")


@lru_cache(maxsize=1)
def _kit_row():
    text = open(kit_lef()).read()
    site = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    inv = re.search(r"MACRO sg13g2_inv_1\b.*?PIN VDD.*?RECT\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)", text, re.S)
    y1, y2 = float(inv.group(2)), float(inv.group(4))
    return to_nm(float(site.group(1))), to_nm(float(site.group(2))), to_nm(y2 - y1)


def site_w():
    return _kit_row()[0]


def row_h():
    return _kit_row()[1]


def rail_w():
    """Metal1 rail width of the kit's cells (0.44 um), centred on the row edges."""
    return _kit_row()[2]


def cell_h():
    return 2 * row_h()


def load_well_gap():
    """Two load wells on different nets across the VDD rail: NW.b1 apart."""
    return R.NW_b1
