# Row architecture

![double-height row](row-architecture.png)

*Drawn by `make docs` (flow/row_picture.py) from real geometry: our load pair (the cell's
widest-spaced part) in a 14-site frame, and the kit cell whose NWell reaches furthest past
its edge, sg13g2_dlhq_1, abutting on both sides in both rows, the upper row mirrored.*

Every number below comes from code: the kit's rule file by rule name (`stscl/rules.py`),
the kit's LEF (`stscl/row.py`), or a measurement of the kit's GDS (`stscl/kit_edges.py`,
run `python -m stscl.kit_edges`). Nothing here is to be typed into drawing code.

## Frame

| what | value | from |
|---|---|---|
| site | 0.48 um wide | kit `SITE CoreSite` width (sg13g2_stdcell.lef) |
| row | 3.78 um | kit `CoreSite` height |
| cell height | 7.56 um, two rows | double height |
| our SITE | `stscl_dh`, 0.48 x 7.56, `CLASS CORE`, `SYMMETRY X Y` | views/lef/stscl_site.lef (`make views`) |
| rails | Metal1, 0.44 um wide, centred on y = 0 (VSS), 3.78 (VDD), 7.56 (VSS) | kit sg13g2_inv_1 VDD port |
| width | a multiple of 0.48 um | |

The bottom of a cell sits on an even row of the block, so its rails coincide with the
kit rows' rails: VSS at the bottom of an R0 row, VDD on the shared edge, VSS on top of the
MX row above. A cell flipped about x (MX) keeps VSS/VDD/VSS in place, so both R0/MY and
MX/R180 are legal: the site says `SYMMETRY X Y`.

## Choice: self-contained margins, no boundary cells

Two architectures were measured before (../shared/kit-notes.md): self-contained margins
(every cell can meet a kit cell directly) or 0.90 um margins plus a boundary cell of at
least 1.14 um wherever one of our cells meets a kit cell. **We take self-contained margins.**

- The block flow stays standard. A placer knows nothing of "insert a spacer between these
  two cell families"; that would be a post-placement pass that moves or widens cells after
  legalisation, a check that it found every boundary, and a failure mode the moment a
  placer, an ECO or a hand edit puts a kit cell beside ours. With self-contained margins
  any legal placement is DRC-clean by construction.
- The cost is smaller than the raw numbers say. The 2.10 um margins forbid only *load
  wells* (NWells on an output net). NMOS devices, ptaps, poly and all metal may come within
  0.09-0.61 um of the edge (table below), so the margins hold the differential pair, tail and
  follower NMOS and the routing. A cell with a single column of load wells is 14 sites
  (6.72 um) wide, the same as the measured floor, and grows with its transistors, not with
  its margins. An SFB core's loads are longer (`sfb_load`: it swings V_SW_sfb_core on the
  one VBP), its wells wider: 15 sites (7.20 um).
- A boundary-cell architecture can still come later as a variant (a dense library for
  STSCL-only blocks); the keep-out table is the one place it would change.

## Side keep-outs (left and right edges)

What our cells may draw how close to a side edge so that every abutment a placer can make
is clean: our cell beside our cell in either orientation (each side keeps half of a
same-layer spacing), and beside any sg13g2_stdcell cell. Kit reaches were measured over
every cell of the kit GDS (excluding the rails and their tap rows, which abut by design):

| kit layer | reach past its cell edge | cell |
|---|---|---|
| NWell | +0.30 um | sg13g2_dlhq_1 (and others; most reach 0.24) |
| pSD | +0.30 um | sg13g2_ebufn_2 |
| Activ | -0.11 um (inside) | sg13g2_nand2b_2 |
| GatPoly | -0.105 um | sg13g2_and2_1 |
| Metal1 | -0.105 um | sg13g2_and2_1 |

| our shape | keep-out from a side edge | rule |
|---|---|---|
| load NWell (a net other than VDD) | **2.10 um** | NW.b1 (1.80) + kit NWell reach (0.30) |
| N+ Activ | 0.61 um | kit NWell reach + NW.d (0.31); kit pSD reach + pSD.d |
| NMOS gate | 0.60 um | kit pSD reach + pSD.j (0.30) |
| GatPoly | 0.09 um | half of Gat.b (our own mirror image) |
| Metal1 other than the rails | 0.09 um | half of M1.b |
| Metal2 / Metal3 other than bias pins | 0.105 um | half of Mn.b |

`row.side_keepouts()` holds this table; later cells read it from there.

Note that the kit-notes' 2.04 um (a 0.24 um NWell reach) is not enough: sg13g2_dlhq_1,
which issue 4 names as a neighbour, reaches 0.30 um.

## Top and bottom edges, and the middle rail

A kit cell's ptap row reaches past its VSS edge into the row beyond: Activ 0.15 um and pSD
0.18 um (sg13g2_xor2_1, measured: `python -m stscl.kit_edges`). Our tap cell's ptap rows reach
exactly as far and no further. So, from our top and bottom edges (`row.vss_keepouts()`):

| our shape | keep-out from a VSS edge | rule |
|---|---|---|
| N+ Activ | 0.36 um | kit pSD reach + pSD.d |
| NMOS gate | 0.48 um | kit pSD reach + pSD.j |
| load NWell | 0.205 um | NW.b1 - 1.595 um (the nearest kit NWell from its VSS edge) |

- Rows are mirrored about the shared rails. The nearest foreign NWell across a VSS edge is a
  kit cell's, measured at 1.595 um from its VSS edge (sg13g2_dlhq_1): a load well keeps
  NW.b1 - 1.595 = 0.205 um from our top and bottom edges (`row.vss_keepout_for_wells()`).
  In practice the load wells sit at the middle rail, far from both.
- Two load wells of different nets sit above and below the VDD rail, NW.b1 (1.80 um) apart:
  their edges are 0.90 um from the rail's centre line. The load's source rises to the VDD
  rail in Metal1. A kit neighbour's VDD well (y 1.75-4.17 in the lower row, its mirror in the
  upper) is beside, not between, them: the side keep-out covers it.
- Metal1 beside the rails keeps M1.e (0.22 um) from them, since a rail is wider than 0.3 um.

## Bias tracks (VBN, VBP)

- On Metal3, never on the shared Metal1 rails; on the tech LEF's Metal3 grid (pitch 0.42, offset 0).
- **VBP at y = 3.78 um** (over the VDD rail, where the loads are; track 9). Under MX it maps onto itself.
- **VBN at y = 1.26 um and y = 6.30 um** (tracks 3 and 15, each other's mirror image): every
  logic cell draws both and joins them inside the cell, so a cell is the same under MX.
- Both are **pins inset from the cell's side edges** (they stop at the Metal3 half-spacing
  keep-out), not abutting strips: the router joins them as ordinary nets. Abutting strips
  were measured (kit-notes) to break the detailed router (DRT-0206) and, under MX flips, to
  short VBN to VBP; inset pins cannot short under any flip. One replica-bias cell drives a
  VBN/VBP net per block region (issue 4 states how many cells).
- ORFS's make_tracks.tcl uses a 0.48 um Metal3 pitch; a block with our cells uses the tech
  LEF's 0.42 um tracks, on which both bias tracks lie in every row.

## Taps

Our logic cells are tapless: their NMOS bulk is the substrate, tied by tap cells. LU.a and
LU.b (20 um) require every N+ and P+ Activ within 20 um of a ptap / ntap, so **a row has a
tap cell at least every 40 um** (every transistor is then within 20 um of one), less the
tap's own width; the block flow places them like the kit's tap rows. The PMOS loads carry
their own ntap inside their well (the well is their bulk, tied to the drain), so LU.a is met
in each cell by construction.

The tap cell `stscl_tap` (2 sites) holds a ptap row under each VSS rail, one contact per site
on the site centres as the kit's own (so that mirrored rows share contact spots), and an
ntap under the VDD rail in a VDD NWell. Tap and fill cells carry the kit filler's NWell
profile (sg13g2_fill_1: 1.75 um from the VSS edge to the VDD edge, mirrored in the upper row)
across their whole width, so that kit wells reaching in from either side join it and runs of
tap and fill cells make one well (a narrower band left NW.b notches in the abutment array).

## Signal pins

Signal pins (A, A_N, B, B_N, S, S_N, D, D_N, CK, CK_N, Z, Z_N) are Metal2 vertical stubs on
the tech LEF's Metal2 grid (pitch 0.48, offset 0), i.e. at x = k * 0.48 um inside the cell
(k = 1 ... width/0.48 - 1), spanning y = 1.68 to 5.88 um (between the VBN track and its mirror
track, clear of both), so that pins are reached from Metal3 in any orientation. Metal1 is
for the cell's own wiring and the rails.
