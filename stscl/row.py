"""Row architecture constants, each derived from the kit (its stdcell LEF or its rules).

Double-height cells: VSS rails at y = 0 and 2*ROW_H, VDD rail at ROW_H; width on SITE_W.
See docs/row-architecture.md for the picture and the reasoning.
"""
import os
import re
from functools import lru_cache

from . import kit_edges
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


def kit_reach(layer):
    return kit_edges.reaches()[layer][0]


def side_keepouts():
    """What our cells may draw how close to their left/right edges (nm), so that any
    neighbour -- a kit cell, or one of ours in either orientation -- abuts DRC-clean.
    Each entry: (distance, the rule and the kit reach it comes from)."""
    return {
        "load NWell (not VDD)": (R.NW_b1 + kit_reach("NWell"), "NW.b1 + kit NWell reach"),
        "N+ Activ": (max(kit_reach("NWell") + R.NW_d, kit_reach("pSD") + R.pSD_d, R.Act_b // 2),
                     "kit NWell reach + NW.d; kit pSD reach + pSD.d"),
        "NMOS gate": (kit_reach("pSD") + R.pSD_j, "kit pSD reach + pSD.j"),
        "GatPoly": (max(R.Gat_b + kit_reach("GatPoly"), R.Gat_b // 2), "Gat.b, half to our own mirror"),
        "Metal1 (not rails)": (max(R.M1_b + kit_reach("Metal1"), R.M1_b // 2), "M1.b, half to our own mirror"),
        "Metal2/Metal3 (not bias pins)": (R.Mn_b // 2, "Mn.b, half to our own mirror"),
    }


def load_well_margin():
    return side_keepouts()["load NWell (not VDD)"][0]


def vss_keepout_for_wells():
    """A load well to the cell's top/bottom edge: the mirrored kit row's NWell is
    kit_edges.nwell_from_vss() past the shared VSS edge."""
    return max(0, R.NW_b1 - kit_edges.nwell_from_vss()[0])


def bias_track_y(net):
    """y (nm, cell frame) of the lower row's Metal3 bias pin track, on the tech LEF's Metal3
    grid and clear of the supply bands (a PDN via stack may land on any rail): VBN three Metal3
    tracks up from the bottom VSS rail, VBP on the free track nearest below the VDD rail, where
    the loads' gate comes out of the rail gap. Each has its mirror image in the upper row
    (2*ROW_H - y), so that a cell is the same under MX."""
    if net == "VBN":
        return 3 * metal3_pitch()
    return max(t for t in free_metal3_tracks() if t < row_h())


def bias_tracks():
    """(net, y) of every bias track of a logic cell: each lower track and its mirror image."""
    return [(net, y) for net in ("VBN", "VBP") for y in (bias_track_y(net), cell_h() - bias_track_y(net))]


def pin_tracks(y, toward=0, upper=None, floor=0):
    """The two Metal3 track centres a signal pin from a via at y spans: tracks of the tech LEF
    clear of the supply bands and no bias track, in the same row as y (or as `upper` says),
    at least `floor` from the nearer VSS edge (a track centre, nm), both at or below y
    (toward < 0), at or above it (toward > 0) or either (and either if that way has no pair);
    the pair that needs the shortest pin, neighbours first."""
    bias = {t for _, t in bias_tracks()}
    upper = y > row_h() if upper is None else upper
    tracks = [t for t in free_metal3_tracks() if (t > row_h()) == upper and t not in bias
              and min(t, cell_h() - t) >= floor]
    pairs = [(a, b) for i, a in enumerate(tracks) for b in tracks[i + 1:]]
    way = [(a, b) for a, b in pairs if (toward >= 0 or b <= y) and (toward <= 0 or a >= y)]
    return min(way or pairs, key=lambda p: (max(p[1], y) - min(p[0], y), p[1] - p[0]))


def vss_keepouts():
    """What our cells may draw how close to their top and bottom (VSS) edges, nm: a kit
    cell's ptap row (Activ, pSD) reaches past its VSS edge into ours, and so does our tap's."""
    psd = kit_edges.vss_reaches()["pSD"][0]
    return {
        "N+ Activ": (psd + R.pSD_d, "kit pSD reach past VSS + pSD.d"),
        "NMOS gate": (psd + R.pSD_j, "kit pSD reach past VSS + pSD.j"),
        "load NWell": (vss_keepout_for_wells(), "NW.b1 - kit NWell distance from VSS"),
    }


def tap_reach():
    """How far our tap's ptap row may reach past the VSS edge: as far as the kit's does."""
    return kit_edges.vss_reaches()["Activ"][0], kit_edges.vss_reaches()["pSD"][0]


def fill_well_reach():
    """How far our tap and fill cells' VDD well reaches past their side edges: as far as the
    kit filler's (kit_edges.fill_nwell_reach()), so that a lone one-site filler of ours is
    NW.a wide and wells of neighbouring tap, fill and kit cells overlap."""
    return kit_edges.fill_nwell_reach()


def vss_psd_strip():
    """pSD along each VSS edge of every cell of ours, nm: (reach past the side edges, reach past
    the VSS edge, reach into the cell), the kit filler's strip, so that a lone kit filler (or
    one of ours) between our cells merges with its neighbours' strips (pSD.k)."""
    return kit_edges.fill_vss_psd()


def well_psd():
    """The pSD band every VDD well of ours carries where it meets a side edge with the kit
    filler's profile (tap, fill, the converters' VDD zones), nm: (bottom, top from the VSS edge,
    reach past the edge); the kit filler's own, so that a kit cell's pSD beside it merges with
    it as with the kit's filler, never a pSD.b gap (a one-site fill between two kit cells)."""
    return kit_edges.fill_well_psd()


def vdd_well_edge_band():
    """Where a VDD well of ours that comes nearer than vdd_well_margin() to a side edge must
    reach that edge: (bottom, top) of the lower row's kit filler well profile, nm from the VSS
    edge; its mirror image in the upper row. Reaching the edge over a band that crosses the
    VDD rail line (inside both rows' profiles), NW.a high, a neighbour's well -- a kit cell's,
    or a fill cell's that has no tie -- overlaps it and is one well with it."""
    return kit_edges.fill_nwell_rows()


def vdd_well_margin():
    """A VDD well of ours that does not reach a side edge keeps this far from it: a fill
    cell's well beside it has no tie (another net): NW.b1 + the kit's NWell reach."""
    return R.NW_b1 + kit_reach("NWell")


def edge_rules():
    """The edge rules every cell of ours keeps (docs/row-architecture.md, 'Edges beside
    fillers'), nm: (what, value, where it comes from)."""
    side, below, above = vss_psd_strip()
    bottom, top = vdd_well_edge_band()
    return [
        ("VDD NWell of a tap / fill cell: reach past the side edges", fill_well_reach(),
         "kit filler sg13g2_fill_1 NWell reach; lone one-site well >= NW.a"),
        ("VDD NWell of a tap / fill cell: rows (lower row; mirrored above)", (bottom, top),
         "kit filler sg13g2_fill_1 NWell"),
        ("other VDD NWell: either reach the edge across the VDD rail line, NW.a high, or keep",
         vdd_well_margin(), "NW.b1 + kit NWell reach (a fill cell's well has no tie)"),
        ("VDD NWell at a side edge (tap, fill, converters): pSD band over it, rows (lower row; mirrored above)",
         well_psd()[:2], "kit filler sg13g2_fill_1 pSD over its well; kit pSD beside it merges (pSD.b)"),
        ("VDD NWell at a side edge: that pSD band's reach past the edge", well_psd()[2],
         "kit filler sg13g2_fill_1 pSD"),
        ("pSD strip along each VSS edge, every cell: reach past the side edges", side,
         "kit filler sg13g2_fill_1 pSD; lone strip merges (pSD.k)"),
        ("pSD strip along each VSS edge: past the VSS edge / into the cell", (below, above),
         "kit filler sg13g2_fill_1 pSD"),
    ]


# --- what the kit's PDN recipe drops on our rails, and the router's tracks (issue 12) ---

def tech_lef():
    return os.path.join(os.path.dirname(kit_lef()), "sg13g2_tech.lef")


@lru_cache(maxsize=None)
def _tech_layer(layer):
    text = open(tech_lef()).read()
    m = re.search(rf"LAYER {layer}\b(.*?)END {layer}\b", text, re.S)
    body = m.group(1)
    return (re.search(r"DIRECTION\s+(\w+)", body).group(1),
            to_nm(float(re.search(r"PITCH\s+([\d.]+)", body).group(1))),
            to_nm(float(re.search(r"OFFSET\s+([\d.]+)", body).group(1))))


def metal3_pitch():
    return _tech_layer("Metal3")[1]


def metal2_pitch():
    """The tech LEF's vertical Metal2 track pitch (0.48 um, offset 0): signal pins lie on it."""
    return _tech_layer("Metal2")[1]


def metal3_tracks():
    """y (nm) of the tech LEF's Metal3 track centres inside a cell (offset 0, pitch 0.42 um):
    7.56 um is a whole number of pitches, so a cell's tracks are tracks in every row, and MX
    maps each onto its mirror track."""
    _, pitch, offset = _tech_layer("Metal3")
    return [offset + k * pitch for k in range((cell_h() - offset) // pitch + 1)]


# the metal layers a PDN via stack (Via1..Via5 under a TopMetal1 strap on a Metal1 rail) pads
STACK_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")


def stack_spacing(metal):
    """The same-layer spacing a cell's shape keeps from a via stack's pad on `metal`: Mn.b
    (Metal2-Metal5 share the Mn rules in this kit)."""
    assert metal in STACK_METALS
    return R.Mn_b


def supply_bands(metal="Metal2"):
    """The bands (y1, y2, rail net), nm, where the kit PDN recipe may drop a via stack on our
    rails (a TopMetal1 strap at any x crossing a Metal1 followpin: Via1..Via5 with Metal2..Metal5
    pads the rail's width) widened by `metal`'s own spacing: no cell shape of that metal in them."""
    half, space = rail_w() // 2, stack_spacing(metal)
    return [(y - half - space, y + half + space, net)
            for y, net in ((0, "VSS"), (row_h(), "VDD"), (cell_h(), "VSS"))]


def in_band(y1, y2, metal="Metal2"):
    """Whether a shape spanning y1..y2 on `metal` reaches into a supply band."""
    return any(y1 < b2 and y2 > b1 for b1, b2, _ in supply_bands(metal))


def track_half_width():
    """Half of a Metal3 wire on a track (Mn.a)."""
    return R.Mn_a // 2


def free_metal3_tracks():
    """Metal3 track centres whose minimum-width wire keeps out of every supply band."""
    h = track_half_width()
    return [y for y in metal3_tracks() if not in_band(y - h, y + R.Mn_a - h, "Metal3")]
