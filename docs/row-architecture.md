# Row architecture

![double-height row](row-architecture.png)

*Drawn by `make docs` (flow/row_picture.py) from real geometry: our load pair (the cell's
widest-spaced part) in a 14-site frame, and the kit cell whose NWell reaches furthest past
its edge, sg13g2_dlhq_1, abutting on both sides in both rows, the upper row mirrored; the
bias tracks, and hatched the supply bands where a block's PDN may drop a via stack on a rail.*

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
  one VBP), its wells wider: 15 sites (7.20 um); an SFB cell grows past that with the tail
  units of its followers, which share the band along the VSS rail with its core's half tail
  ("The band of tail units", below; reports/cell-area.md names what sets each cell's width).
- A boundary-cell architecture can still come later as a variant (a dense library for
  STSCL-only blocks); the keep-out table is the one place it would change.

## Side keep-outs (left and right edges)

What our cells may draw how close to a side edge so that every abutment a placer can make
is clean: our cell beside our cell in either orientation (each side keeps half of a
same-layer spacing), and beside any sg13g2_stdcell cell. Kit reaches were measured over
every cell of the kit GDS (excluding the rails and their tap rows, which abut by design):

<!-- table:kit-reach -->
| kit layer | reach past its cell edge | cell |
|---|---|---|
| NWell | +0.30 um | sg13g2_dlhq_1 |
| pSD | +0.30 um | sg13g2_ebufn_2 |
| Activ | -0.11 um | sg13g2_nand2b_2 |
| GatPoly | -0.105 um | sg13g2_and2_1 |
| Metal1 | -0.105 um | sg13g2_and2_1 |
<!-- /table -->

<!-- table:side -->
| our shape | keep-out from a side edge | rule |
|---|---|---|
| load NWell (not VDD) | 2.10 um | NW.b1 + kit NWell reach |
| N+ Activ | 0.61 um | kit NWell reach + NW.d; kit pSD reach + pSD.d |
| NMOS gate | 0.60 um | kit pSD reach + pSD.j |
| GatPoly | 0.09 um | Gat.b, half to our own mirror |
| Metal1 (not rails) | 0.09 um | M1.b, half to our own mirror |
| Metal2/Metal3 (not bias pins) | 0.105 um | Mn.b, half to our own mirror |
<!-- /table -->

`row.side_keepouts()` holds this table; later cells read it from there.

Note that the kit-notes' 2.04 um (a 0.24 um NWell reach) is not enough: sg13g2_dlhq_1,
which issue 4 names as a neighbour, reaches 0.30 um.

## Top and bottom edges, and the middle rail

A kit cell's ptap row reaches past its VSS edge into the row beyond: Activ 0.15 um and pSD
0.18 um (sg13g2_xor2_1, measured: `python -m stscl.kit_edges`). Our tap cell's ptap rows reach
exactly as far and no further. So, from our top and bottom edges (`row.vss_keepouts()`):

<!-- table:vss -->
| our shape | keep-out from a VSS edge | rule |
|---|---|---|
| N+ Activ | 0.36 um | kit pSD reach past VSS + pSD.d |
| NMOS gate | 0.48 um | kit pSD reach past VSS + pSD.j |
| load NWell | 0.205 um | NW.b1 - kit NWell distance from VSS |
<!-- /table -->

- Rows are mirrored about the shared rails. The nearest foreign NWell across a VSS edge is a
  kit cell's, measured at 1.595 um from its VSS edge (sg13g2_dlhq_1): a load well keeps
  NW.b1 - 1.595 = 0.205 um from our top and bottom edges (`row.vss_keepout_for_wells()`).
  In practice the load wells sit at the middle rail, far from both.
- Two load wells of different nets sit above and below the VDD rail, NW.b1 (1.80 um) apart:
  their edges are 0.90 um from the rail's centre line. The load's source rises to the VDD
  rail in Metal1. A kit neighbour's VDD well (y 1.75-4.17 in the lower row, its mirror in the
  upper) is beside, not between, them: the side keep-out covers it.
- Metal1 beside the rails keeps M1.e (0.22 um) from them, since a rail is wider than 0.3 um.

## Supply bands: what a block's PDN drops on our rails

The kit's PDN recipe ($FLOW_HOME/platforms/ihp-sg13g2/pdn.tcl) puts Metal1 followpins on every
rail, TopMetal1 straps 2.2 um wide every 75.6 um, and `add_pdn_connect -layers {Metal1 TopMetal1}`
drops a via stack (Via1..Via5, Metal2..Metal5 pads 2.2 um x the rail's 0.44 um) wherever a strap
crosses a rail. A strap may cross any cell at any x. So in each **supply band** (the rail's y
extent widened on each side by the layer's own spacing, Mn.b for Metal2-Metal5) a cell draws no
Metal2, Metal3, Metal4 or Metal5 across its whole width; the router never sees the stacks'
pads, and neither does check_power_grid, so the cells must keep the bands free themselves.
What crosses a rail crosses it below Metal2:

- **A GatPoly jumper under the VDD rail**: Metal2 down to a contact M1.e below the rail, GatPoly
  across, a contact M1.e above it (the table's jumper heights), Metal2 on (`frame.cross_vdd`).
  The tail node S, the two-level cores' X1 and T, the VBN join, the latch's hold gates, the
  XOR's inputs and the converters' inner nets cross so; the jumper keeps Gat.b / Gat.d /
  M1.b clear of the columns, off every load well (`core.vbn_join` finds a line for VBN that
  does), and where it passes a VDD well's ntap (the converters) the ntap stops Gat.d short of
  it. At nanoamps the poly's resistance is of no account.
- **N+ diffusion**: the two-level cores' data columns face each other across the rail with their
  X2 strips, and their Activ simply runs on under it (as the SFB followers' VDD strip did).
- **The loads' own gate**: one GatPoly line across the rail gap carries VBP between the rows.
- **The DFF's slave is drawn mirrored (MX)**, so every wire between master and slave stays in
  its own row; they run on Metal5 (a via stack at each end), two levels over the Metal3 bias
  tracks they pass, the clocks stepping to their own Metal5 track on vertical Metal4. No cell
  draws horizontal Metal4 (the straps' and the router's Metal4 runs vertically).

`verify/row_pdn.py` checks every cell of the registry for all of this (`tests/test_row_pdn.py`,
in `make test`; `python -m verify.row_pdn` on the built library).

<!-- table:pdn -->
| row geometry (cell frame) | value | from |
|---|---|---|
| rails (Metal1), centred on y = 0, 3.78, 7.56 | 0.44 um | kit sg13g2_inv_1 VDD port |
| supply bands: no Metal2-Metal5 (bottom VSS, VDD, top VSS) | -0.43 um to 0.43 um ; 3.35 um to 4.21 um ; 7.13 um to 7.99 um | the rail widened by Mn.b (Metal2-Metal5 share the Mn rules): a PDN via stack's pads |
| Metal3 tracks | pitch 0.42 um, offset 0 | tech LEF sg13g2_tech.lef |
| Metal3 tracks clear of the bands | 0.84, 1.26, 1.68, 2.10, 2.52, 2.94, 4.62, 5.04, 5.46, 5.88, 6.30, 6.72 um | a minimum-width wire outside every band |
| VBN tracks | 1.26, 6.30 um | three pitches up from the bottom rail; its mirror image |
| VBP tracks | 2.94, 4.62 um | the free track nearest under the VDD rail; its mirror image |
| signal pin tracks (a pin spans two) | 0.84, 1.68, 2.10, 2.52, 5.04, 5.46, 5.88, 6.72 um | free tracks no bias track uses |
| Metal2 tracks (signal pins on them) | x = k * 0.48 um | tech LEF sg13g2_tech.lef |
| GatPoly jumper contacts under the VDD rail | 3.19, 4.37 um | M1.e from the rail; their Via1's Metal2 then clear of the band |
<!-- /table -->

## Bias tracks (VBN, VBP)

- On Metal3, never on the shared Metal1 rails and never in a supply band; on the tech LEF's
  Metal3 grid (pitch 0.42, offset 0; 7.56 um is 18 pitches, so a cell's tracks are tracks in
  every row of a block and MX maps each onto its mirror track).
- **VBN on tracks 3 and 15** (1.26 / 6.30 um), each other's mirror image: every logic cell draws
  both and joins them inside the cell (a Metal2 line and a GatPoly jumper under the VDD rail),
  so a cell is the same under MX.
- **VBP on tracks 7 and 11** (2.94 / 4.62 um), the free tracks nearest the VDD rail, where the
  loads' gate line comes out of the rail gap: a contact on the gate line M1.e below the rail and
  one above, each through Via1 and Via2 onto its row's track. The gate line itself joins them.
  (It used to lie on the VDD rail, inside the via stack's Metal3 pad.)
  `stscl_to_cmos` has no load (no device on VBP): it draws VBP on track 7 only, as a pin, because
  a pin drawn as two strips that nothing joins is an open in a block: the router takes a pin's
  rectangles as joined inside the cell and may pass the net through them (`verify/labels.py`,
  "one net", fails on such a cell).
- Both are **pins inset from the cell's side edges** (they stop at the Metal3 half-spacing
  keep-out), not abutting strips: the router joins them as ordinary nets. Abutting strips
  were measured (kit-notes) to break the detailed router (DRT-0206) and, under MX flips, to
  short VBN to VBP; inset pins cannot short under any flip. One replica-bias cell drives a
  VBN/VBP net per block region (issue 4 states how many cells); it draws VBP on both tracks
  over its replica only.
- ORFS's make_tracks.tcl uses a 0.48 um Metal3 pitch; a block with our cells uses the tech
  LEF's 0.42 um tracks, on which both bias tracks lie in every row.
- Input and internal wires are kept off the bias tracks where the drawing allows (a pin spans
  the free tracks beside them, not under them), since an edge coupled into VBN or VBP moves
  every cell on the net: `make bias-coupling` lists each net's extracted C to VBN and VBP.

## The band of tail units

Every tail is whole **tail units** (`sizing/tail_unit.py`): a stack of minimum-width NMOS in
series on one gate, VBN, whose upper gates hold the lowest one's drain still, so that a cell's
tail current follows the replica's over the supply (reports/tail-current.md). Each half of a
cell holds its half of the core's tail as one unit lying along its VSS rail, under the load
wells (which keep NW.d above it): drain strip, stack, VSS strip, the gates joined by a GatPoly
comb off their end caps into one pad on the VBN track (Via1, island, Via2); further units share
the strips (an SFB cell's follower tails after the VSS strip, their drain strips joined on
Metal2 or Metal3). The switch columns stand above it; a cell needs no Metal2 line to reach VBN
but the one that joins its two VBN tracks. Generated from the code (`flow/row_doc.py`):

<!-- table:band -->
| band geometry (lower row; mirrored above) | value | from |
|---|---|---|
| tail unit | 5 x 0.15 um / 0.15 um in series | sizing/sizing.json "tail" (make sizing) |
| a unit's row: drain strip, stack, VSS strip (Activ length) | 2.21 um | the kit's strips, Gat.b between the gates |
| each further unit sharing a strip | 1.91 um |  |
| unit Activ (bottom / top) | 0.42 um / 0.72 um | M1.e over the VSS rail; N+ Activ and NMOS gate VSS keep-outs |
| comb bar over the gates (top) | 0.955 um | Gat.c end caps, Gat.a bar |
| VBN pad, Via1 + Via2 onto the VBN track | 1.26 um | the VBN Metal3 track |
| lowest Activ of a column above a unit | 1.025 um | Act.b over the unit, Gat.d over its comb |
<!-- /table -->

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
across their whole width and as far past their side edges as the kit filler's, so that kit
wells reaching in from either side join it, runs of tap and fill cells make one well (a
narrower band left NW.b notches in the abutment array), and a lone one-site fill cell is
NW.a wide (next section).

## Edges beside fillers

Kit fillers (sg13g2_fill_*, decap_*, tiehi/tielo, antennanp) and ours (stscl_fill_*, stscl_tap)
may stand alone in a one-site or wider gap between two of our cells, or between one of ours
and a kit cell. Our fill cells' NWell has **no tie** (no ntap): to the kit deck and to our
NW.b1 check it is a well of its own net unless it overlaps a tied well. (The kit's fillers,
in this kit, tie theirs: an ntap contact under the VDD rail; every one of the 84 kit cells
does. The rule below holds for any untied neighbour well.) A kit filler's pSD strip along
the VSS edge (0.62 x 0.36 um) is below pSD.k unless it merges with a neighbour's. So every
cell of ours keeps four edge rules (`row.edge_rules()`):

- **A VDD NWell of ours that comes nearer to a side edge than NW.b1 + the kit's NWell reach
  reaches that edge**, over a band that crosses the VDD rail line (inside both rows' filler
  profiles) at least NW.a high, so that a neighbour's well there (a fill cell's untied one
  included) overlaps it and is one well with it. `stscl_to_cmos` is the one cell whose VDD
  well (its PMOS mirrors and inverter) stopped 1.42 um short of its left edge: it now
  reaches the edge in a band NW.d clear of the input column's N+ Activ above and below.
  `stscl_from_cmos`'s VDD well reaches its right edge with the whole profile and keeps
  more than the margin from its left.
- **The VDD wells of tap and fill cells reach past their side edges as the kit filler's
  do**, so a lone `stscl_fill_1` between two logic cells is 0.48 + 2 x 0.24 = 0.96 um wide
  (NW.a 0.62), and its well meets any well reaching in from a neighbour. Our logic cells'
  side keep-outs already allow for the kit's larger NWell reach (0.30 um).
- **Where a VDD well of ours meets a side edge with the kit filler's profile (tap and fill
  cells, the converters' VDD zones), it carries the kit filler's pSD band over the well**
  (1.76-3.60 um from the VSS edge, mirrored above, 0.07 um past the edge). Kit cells' pSD
  reaches up to 0.30 um past their edges and stops anywhere short of it: beside the kit's
  own filler it merges with this band; beside a bare well it can be less than pSD.b from
  another kit cell's across a one-site fill of ours, or from a converter's PMOS pSD (both
  seen in the abutment arrays).
- **Every cell of ours carries the kit filler's pSD strip along both VSS edges**, across its
  whole width and as far past its side edges as the kit's, so that a lone kit filler's strip
  merges with its neighbours' (pSD.k). The strip lies inside the VSS keep-outs (N+ Activ
  0.36, NMOS gate 0.48 um from a VSS edge) that a kit row's ptap pSD across the edge sets
  anyway, and it reaches past the VSS edge no further than a kit ptap row's.

<!-- table:edges -->
| edge rule | value | from |
|---|---|---|
| VDD NWell of a tap / fill cell: reach past the side edges | 0.24 um | kit filler sg13g2_fill_1 NWell reach; lone one-site well >= NW.a |
| VDD NWell of a tap / fill cell: rows (lower row; mirrored above) | 1.75 um / 4.17 um | kit filler sg13g2_fill_1 NWell |
| other VDD NWell: either reach the edge across the VDD rail line, NW.a high, or keep | 2.10 um | NW.b1 + kit NWell reach (a fill cell's well has no tie) |
| VDD NWell at a side edge (tap, fill, converters): pSD band over it, rows (lower row; mirrored above) | 1.76 um / 3.60 um | kit filler sg13g2_fill_1 pSD over its well; kit pSD beside it merges (pSD.b) |
| VDD NWell at a side edge: that pSD band's reach past the edge | 0.07 um | kit filler sg13g2_fill_1 pSD |
| pSD strip along each VSS edge, every cell: reach past the side edges | 0.07 um | kit filler sg13g2_fill_1 pSD; lone strip merges (pSD.k) |
| pSD strip along each VSS edge: past the VSS edge / into the cell | 0.18 um / 0.18 um | kit filler sg13g2_fill_1 pSD |
<!-- /table -->

`tests/test_cells.py` checks each drawn cell against these rules; `tests/test_views.py`
that these tables are what `python -m flow.row_doc` (run by `make docs`) makes from code.

## Abutment check

`make abutment` (`flow/abutment.py`, in `make test` through `tests/test_cells.py`) builds three
arrays as a placer would put cells (site grid, even row pairs, kit cells R0 below and MX above
or both mirrored, a tap cell starting and ending every double row and wherever LU.b needs one) and runs
the kit DRC (full) and our NW.b1 check on each, in parts run side by side (below):

- **kit**: every *edge profile* of ours beside every edge of every kit cell (all of the kit
  GDS, which the LEF's macro list must equal), in the lower and in the upper row, the upper
  row's kit cell chosen on its own among the cells of the lower one's width.
- **ours**: every pair of our edge profiles side by side.
- **gaps**: every gap type (each filler of ours and of the kit, alone, in each flip; a one-site
  filler of ours beside the kit's; two alike) with each of our profiles on one side and, on the
  other, one of ours or a kit cell. A fill cell of ours has no tie, so its well's net comes
  from its neighbours: for gaps holding one, the far side is taken both as one of ours with a
  well at that edge (tap, fill, a converter's VDD zone) and as one with none (a logic cell).

An edge profile is what a cell draws within NW.b1 + kit NWell reach (2.10 um) of a side edge,
in one of the four orientations (R0, MY, MX, R180; the right edge of a cell is the left edge
of its mirror image). No rule acts across an edge farther than NW.b1, and no neighbour reaches
farther in than the kit's NWell, so two edges with the same profile abut everything alike and
one of them stands for all; for the kit array the profile holds the layers the kit draws near
its edges (front end, Cont, Metal1). Across a filler our two edges are independent (each
keep-out keeps half its rule or more) but for the net of an untied fill well, which the far
side's kind stands for, so each side of each gap type is covered separately. Every kit cell,
fillers included, holds a contacted ptap row, so it counts as a tap for LU.b.
The check fails if a need is left uncovered; a test compares the enumeration with the kit's
GDS and LEF and with our cell registry.

Each array is checked in parts (`abutment.parts`: runs of at most `PART_ROWS` double rows of
about equal length, each also holding the last row of the run before it), one kit DRC and one
NW.b1 run each, as many at a time as there are cores, the largest first. Every two stacked
double rows lie together in one part, and every row with all its side neighbours, so every need
is covered within one part (a test checks both, and that a cut sharing no row loses stacked
pairs). No rule reaches from one double row past the next (7.56 um) but LU.a / LU.b, which each
double row meets on its own; a part holds a subset of the array's shapes, so it can only lose
ties (more LU and NW.b1 findings), never a violation between two shapes it holds. The parts do
not make less work (each run has its own start-up, about 90 s for a part of the kit array; 79 of
its double rows took 83 s in the main deck and 307 s in the maximal one), they share it between
the cores and keep every run far below the tools' 900 s time-out, which the kit array's single
run reached on 2 loaded cores.

## Signal pins

Signal pins (A, A_N, B, B_N, S, S_N, D, D_N, CK, CK_N, Z, Z_N, Q, Q_N, the converters' A, Y and
the bias cell's VREF) are Metal2 stubs on the tech LEF's Metal2 tracks (vertical, pitch 0.48,
offset 0: x = k * 0.48 um, Mn.a wide over the track line), each **spanning two Metal3 track
centres** of its own row with a via's end enclosure, chosen by `row.pin_tracks` from the
signal pin tracks of the table above: clear of the supply bands and **not a bias track**, so
that a router can come in on Metal3 at either of two heights in any orientation of the cell
(a cell under MX has its pin's mirror tracks, which are again signal pin tracks). A pin may
pass under a bias track between its two tracks (the outer data pins of the two-level cells
span 0.84 and 1.68 um across VBN's 1.26, as they did before), but never uses one, and never
reaches into a band. Why not stubs across the VDD rail (the old 1.68 - 5.88 um): that crosses
the VDD band. Why two tracks and not one: one Metal3 track over a pin is often taken by a
neighbour's wire at that x (the two-level cells' X1 wire runs on 2.10 um); with two the
router still has one. A cell's own inner Metal3 wires (X1/X2, the SFB feed, the converters'
A/AN) may cross a pin's track of another net; the pin's other track stays free.
Metal1 is for the cell's own wiring and the rails. In the SFB variants the pins of the outer
data pads stay Mn.b over the follower tails' islands (`twolevel.stub_floor`), and the outputs'
pins are the Z_N / Z lines beside the follower column, widened over the nearest Metal2 track.
