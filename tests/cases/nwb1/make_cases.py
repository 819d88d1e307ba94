#!/usr/bin/env python3
"""Generate the NW.b1 (gate-aware) test layouts into a build directory.

Usage:  python tests/cases/nwb1/make_cases.py build/nwb1_cases

Cases (well edge to well edge, in um):
  a  kit sg13g2_inv_1 (VDD well) beside a bulk-drain PMOS load, gap 1.79 -> our check must flag
  b  same, gap 1.80                                                      -> must pass
  c  two bulk-drain loads on different drain nets, gap 1.79              -> must flag
  d  two bulk-drain loads, wells strapped in Metal1, gap 1.00            -> must pass
     (same net: only the kit's NW.b = 0.62 applies)
  e  control: as (a) but the load source is NOT on VDD               -> kit deck itself flags NW.b1

In every case the load sources are strapped in Metal1 to a VDD rail (the kit
cell's VDD rail in a/b), so the kit deck -- which shorts source and drain
through the channel -- sees every load well as a VDD well.

The PMOS load is drawn here with klayout.db; rule values come from the kit's
sg13g2_tech_default.json.  The kit cell is copied from the kit's stdcell GDS
(read in place from $PDK_ROOT) into the generated test layout at build time.
"""
import json
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
RULES_JSON = KIT / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
STDCELL_GDS = KIT / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
KIT_CELL = "sg13g2_inv_1"

L_ACTIV = (1, 0)
L_GATPOLY = (5, 0)
L_CONT = (6, 0)
L_NSD = (7, 0)
L_METAL1 = (8, 0)
L_PSD = (14, 0)
L_NWELL = (31, 0)

# design parameters (not rule values)
LOAD_W = 0.50      # PMOS width
LOAD_L = 0.50      # PMOS length (long-channel load)
VDD_RAIL = (3.56, 4.00)  # y-span of the sg13g2 stdcell VDD Metal1 rail
LOAD_Y0 = 2.00     # bottom of the load NWell (inside the kit cell's NWell y-span)


def rules():
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    return json.loads(RULES_JSON.read_text())["drc_rules"]


def _box(um_l, um_b, um_r, um_t):
    return db.DBox(um_l, um_b, um_r, um_t)


def draw_load(layout, r):
    """Bulk-drain PMOS load in its own NWell.

    Left to right: source contact | gate | drain contact | ntap.
    Drain and ntap are strapped in Metal1; the source Metal1 runs up to
    y = VDD_RAIL[1] so that it joins a VDD rail drawn by the caller.
    Cell origin = lower-left corner of the NWell.
    Returns (cell, nwell_width, (source_m1_x0, source_m1_x1)).
    """
    cell = layout.create_cell("nt_pmos_bd_load")
    li = {k: layout.layer(*k) for k in (L_ACTIV, L_GATPOLY, L_CONT, L_NSD,
                                        L_METAL1, L_PSD, L_NWELL)}

    def add(lay, box):
        cell.shapes(li[lay]).insert(box)

    cnt, cnt_enc, cnt_gat = r["Cnt_a"], r["Cnt_c"], r["Cnt_f"]
    m1_end = r["M1_c1"]
    sd_len = cnt_enc + cnt + cnt_gat            # diffusion length each side of the gate
    ax0, ay0 = r["NW_c"], r["NW_c"]             # P+ Activ inside NWell by NW.c
    ax1, ay1 = ax0 + 2 * sd_len + LOAD_L, ay0 + LOAD_W
    gx0 = ax0 + sd_len
    cy0 = ay0 + (LOAD_W - cnt) / 2              # contact row

    # PMOS
    add(L_ACTIV, _box(ax0, ay0, ax1, ay1))
    add(L_GATPOLY, _box(gx0, ay0 - r["Gat_c"], gx0 + LOAD_L, ay1 + r["Gat_c"]))
    psd_enc = r["pSD_i"]                        # >= pSD.c, encloses the gate by pSD.i
    add(L_PSD, _box(ax0 - psd_enc, ay0 - psd_enc, ax1 + psd_enc, ay1 + psd_enc))
    sx = ax0 + cnt_enc
    dx = gx0 + LOAD_L + cnt_gat
    add(L_CONT, _box(sx, cy0, sx + cnt, cy0 + cnt))
    add(L_CONT, _box(dx, cy0, dx + cnt, cy0 + cnt))

    # ntap: N+ Activ (no pSD), kept clear of the pSD by pSD.d
    tx0 = ax1 + psd_enc + r["pSD_d"]
    tx1 = tx0 + 2 * cnt_enc + cnt
    add(L_ACTIV, _box(tx0, ay0, tx1, ay1))
    add(L_NSD, _box(tx0, ay0, tx1, ay1))
    tcx = tx0 + cnt_enc
    add(L_CONT, _box(tcx, cy0, tcx + cnt, cy0 + cnt))

    # Metal1: drain-ntap strap (bulk = drain), source up to the VDD rail
    add(L_METAL1, _box(dx - m1_end, cy0 - m1_end, tcx + cnt + m1_end, cy0 + cnt + m1_end))
    s_m1 = (sx - m1_end, sx + cnt + m1_end)
    add(L_METAL1, _box(s_m1[0], cy0 - m1_end, s_m1[1], VDD_RAIL[1] - LOAD_Y0))

    # NWell: NW.c around P+ Activ, NW.e around the ntap
    nw_w = tx1 + r["NW_e"]
    add(L_NWELL, _box(0, 0, nw_w, ay1 + r["NW_c"]))
    return cell, nw_w, s_m1


def _new_layout():
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def _copy_kit_cell(ly):
    src = db.Layout()
    src.read(str(STDCELL_GDS))
    kit = ly.create_cell(KIT_CELL)
    kit.copy_tree(src.cell(KIT_CELL))
    nw = db.Region(kit.begin_shapes_rec(ly.layer(*L_NWELL))).bbox()
    return kit, nw.right * ly.dbu


def _rail(ly, top, x0, x1):
    top.shapes(ly.layer(*L_METAL1)).insert(_box(x0, VDD_RAIL[0], x1, VDD_RAIL[1]))


def case_kitcell(gap, name, vdd_strap=True):
    """(a)/(b): kit inv beside a load; sources on the inv's VDD rail.

    vdd_strap=False (control case e): the load source is left off the rail, so
    even the kit deck sees two nets and must report NW.b1.
    """
    r = rules()
    ly = _new_layout()
    top = ly.create_cell(name)
    kit, kit_nw_right = _copy_kit_cell(ly)
    top.insert(db.DCellInstArray(kit.cell_index(), db.DTrans(0, 0)))
    load, _, s_m1 = draw_load(ly, r)
    x = kit_nw_right + gap
    top.insert(db.DCellInstArray(load.cell_index(), db.DTrans(x, LOAD_Y0)))
    if vdd_strap:
        _rail(ly, top, 1.44 - 0.1, x + s_m1[1])  # overlap the kit rail (x 0..1.44)
    return ly


def case_two_loads(gap, strap, name):
    """(c)/(d): two loads, the second mirrored so the ntaps face each other."""
    r = rules()
    ly = _new_layout()
    top = ly.create_cell(name)
    load, nw_w, s_m1 = draw_load(ly, r)
    x2 = 2 * nw_w + gap                       # mirror axis of the second load
    top.insert(db.DCellInstArray(load.cell_index(), db.DTrans(0, LOAD_Y0)))
    top.insert(db.DCellInstArray(load.cell_index(), db.DTrans(db.DTrans.M90, x2, LOAD_Y0)))
    _rail(ly, top, s_m1[0], x2 - s_m1[0])
    if strap:
        # Metal1 strap ntap(1) <-> ntap(2): the two drains/wells become one net
        cnt, m1_end = r["Cnt_a"], r["M1_c1"]
        cy0 = LOAD_Y0 + r["NW_c"] + (LOAD_W - cnt) / 2
        top.shapes(ly.layer(*L_METAL1)).insert(
            _box(nw_w - r["NW_e"] - 0.1, cy0 - m1_end, nw_w + gap + r["NW_e"] + 0.1, cy0 + cnt + m1_end))
    return ly


# name -> (builder, topcell, expected gate-aware NW.b1 result)
CASES = {
    "a": (lambda n: case_kitcell(1.79, n), "nwb1_a_kit_179", "fail"),
    "b": (lambda n: case_kitcell(1.80, n), "nwb1_b_kit_180", "pass"),
    "c": (lambda n: case_two_loads(1.79, False, n), "nwb1_c_loads_179", "fail"),
    "d": (lambda n: case_two_loads(1.00, True, n), "nwb1_d_strapped_100", "pass"),
    # control for the kit deck: as (a) but the load source is not on VDD
    "e": (lambda n: case_kitcell(1.79, n, vdd_strap=False), "nwb1_e_kit_179_nostrap", "fail"),
}


def make_cases(out_dir):
    """Write all case GDS files into out_dir; return {case: (gds_path, topcell)}."""
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    result = {}
    for key, (build, topcell, _) in CASES.items():
        ly = build(topcell)
        path = out / f"{topcell}.gds"
        ly.write(str(path))
        result[key] = (path, topcell)
    return result


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: {sys.argv[0]} <out_dir>")
    for k, (p, t) in make_cases(sys.argv[1]).items():
        print(k, t, p)
