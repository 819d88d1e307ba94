# nimble-tail

A cell library of subthreshold source-coupled logic (STSCL) for the IHP SG13G2 open
process: logic whose constant nanoamp tail current draws no supply spikes, for use beside a
sensitive analog front end. Layout is drawn by our own KLayout PCells (Python, klayout.db)
that wrap the kit's `sg13_lv_nmos` / `sg13_lv_pmos`; every cell is signed off with the
kit's own DRC and LVS decks.

## On a fresh machine

```
make          # set-up (build/venv from requirements.txt) and the whole library:
              # build/library/nimble_tail.gds, every primitive in build/primitives/
make test     # every check; ends with each stage's time and the list of figures not yet met
```

`make` writes only under `build/`. The committed views, docs and reports are rewritten only when
asked: `make views` (LEF, Verilog, Liberty, datasheets), `make docs`, `make reports` and each report's own target.

Needs `$PDK_ROOT` (holding `ihp-sg13g2`), `$FLOW_HOME` (OpenROAD-flow-scripts), `$PYTHON_EXE` (the
Python that runs the kit's `run_drc.py` / `run_lvs.py`), ngspice, magic, netgen, klayout, openroad, sta,
yosys, iverilog, patch on the PATH and a Python 3.12 for klayout-pex: `make tools` (`.ci/check-tools`)
prints each with its version, or one line naming everything missing. Everything generated goes
under `build/` (git-ignored). The Python packages the project imports are listed in
`requirements.txt` (the `klayout` module pinned to the installed KLayout 0.30.8).

## CI

`.ci/run` is what CI runs, from a fresh clone and with an empty HOME:
1. `.ci/install-debian`: `apt-get update`, then the Debian packages of `.ci/debian-packages` (make, git,
   patch, python3-venv, ngspice, iverilog: what the project calls that Debian 13 serves under the name
   it calls; a build of its own ahead on the PATH, as this machine's ngspice 45 and Icarus 13, is the one
   that runs).
2. `.ci/check-tools`: what no registry serves (the kit, OpenROAD-flow-scripts with its ihp-sg13g2
   platform, the kit's Python, magic, netgen, klayout, openroad, sta, yosys, Python 3.12): stops with
   one line naming what is missing (`tests/test_ci_tools.py`: a PDK_ROOT holding only the made-up kit
   `nokit`, each program left off the PATH, a kit file, OpenROAD-flow-scripts, a kit Python that cannot
   import klayout, two things at once).
3. `make test`: the venvs (pip from `requirements.txt`; klayout-pex in `build/kpex-venv`), then pytest
   with one **pytest-xdist** worker per core the process may use (a maintained pytest plugin: it runs
   the test modules side by side, so a core is not left idle while the other runs one long ngspice run,
   one kit DRC deck or a serial ORFS step). `conftest.py` makes each module one xdist group (its
   fixtures built once, on one worker), puts the modules that run one flow in the same run folders in
   one group, and starts the longest groups first. What several modules may build (the extracted
   cells, the limits, the library GDS, the tiled ring) is built under a file lock by the first to ask;
   an ngspice run waits while another process holds its run folder. `PYTHONHASHSEED=0` for every
   process (the Makefile): the workers collect the same tests in the same order.

## The map

| folder | what |
|---|---|
| `stscl/` | the Python package: `rules.py` (kit rules by the kit's names, from its rule file), `row.py` (row architecture), `kit_edges.py` (kit cell reaches, measured), `kitdev.py` (the kit's nmos/pmos PCells, wrapped and cleaned), `mosrow.py` (a finger row with its routing), `primitives/` (one module each), `registry.py`, `library.py` + `library_cells.py` + `pcell.py` (the KLayout library `nimble_tail`), `spec.py` (reads the specification) |
| `spec/` | `nimble_tail.toml`, the specification (rendered: `docs/specification.md`): bias, where each cell is specified, the Liberty corners, limits, block timing, port orders, the parts not built |
| `cdl/` | hand-written schematics (`primitives/`) and of the LVS frames (`frames/`) |
| `sizing/` | `make sizing`: the paper's relations recomputed for SG13G2 with ngspice; writes `sizing/sizing.json`, the one data file PCells read |
| `verify/` | drivers: kit DRC (`drc.py`), kit LVS (`lvs.py`), a cell's LVS reference bound to the specification's port order (`lvs_reference.py`), each LVS setup's W / L tolerance read from it (`lvs_tolerance.py`), our gate-aware NW.b1 check (`nwb1.drc`, `nwb1.py`), sign-off frames (`frame.py`), Magic extraction (`magic_extract.py`), netgen (`netgen_lvs.py`), junction C (`junction_cap.py`), klayout-pex (`pex_crosscheck.py`), Icarus runs of the models (`verilog_sim.py`), rail DC test (`rail_dc.py`), label check (`labels.py`), shape connectivity (`connectivity.py`), LEF against GDS (`lef_vs_gds.py`), PDN shapes against our cells' metal in a block (`pdn_overlap.py`), the row check for a block's PDN and router (`row_pdn.py`), an SDC against the specification's block timing (`sdc.py`) |
| `flow/` | what the Makefile calls: `build`, `signoff`, `cell_signoff` (both batched: `batch_signoff`), `abutment`, `kit_xor`, `extraction`, `postlayout`, `faults`, `damage` (+ `damage_draw`, `damage_batch`, `damage_netlist`), `verilog_models`, `verilog_delays`, `site_lef`, `row_picture`, `well_report`, `area_report`, `toggle_rate` (+ `toggle_bench`), `datasheet`, `lef` (+ `lef_abstract`, `lef_write`, `lef_bench`), `block` (the routed block; its ORFS set-up in `block/`), `tiles` (the tiler; its set-up in `tiles/`), `orfs_run` (what both run through OpenROAD-flow-scripts and sign off), `proof_ring` (the ring-oscillator proof), `bias_coupling` (each net's extracted C to VBN / VBP), `level_plan` (the SFB level plan), `spec_page` (the specification's page), `spec_range` (where each cell is specified, against the PVT grid) |
| `views/` | committed LEF (the SITE, the cell LEF in its CORE and BLOCK forms), the Verilog models and the Liberty files (`views/lib/`) |
| `docs/` | `row-architecture.md` and its picture; `datasheets/` (generated: `make datasheets`) |
| `reports/` | short committed reports: sizing, wells, cell areas and sign-off, replica bias, converters, extraction, toggle rate, LEF pin access, damage suite, routed block, ring proof, and the one list of figures not yet met |
| `tests/` | tests; `tests/cases/` inputs we wrote; `tests/planted/` the planted bugs (patches a test applies to a copy of the repository with `tests/planted.py`: below, 'Planted bugs') |
| `block/` | the routed block: its gate-level netlist, SDC, OpenROAD-flow-scripts config and hooks (`make block`); `block/checks.tcl` serves `make tiles` too |
| `tiles/` | the tiler's block: its gate-level netlist, SDC, OpenROAD-flow-scripts config and row cut (`make tiles`) |

`make sizing`, `make primitives`, `make signoff`, `make views`, `make docs`, `make reports`:
see the Makefile, which names each target's inputs and outputs.

## Primitives (issue 2)

| PCell | module | pins |
|---|---|---|
| differential pair, common-centroid ABBA, end dummies | `primitives/diffpair.py` | G G_N D D_N S VSS |
| bulk-drain PMOS load pair, each in its own NWell about the VDD rail | `primitives/load_pair.py` | D D_N VBP VDD |
| tail current source: m tail units (stacks of `series` gates in series) | `primitives/tail.py` | D VBN VSS |
| source-follower buffer pair, n tail units per follower | `primitives/sfb_pair.py` | G G_N D D_N VBN VDD VSS |
| ntap / ptap strips | `primitives/taps.py` | VDD / VSS |

In KLayout each primitive is a PCell of the library `nimble_tail` (see "The KLayout library").

Sign-off (`make signoff`, and in `make test`): each primitive in its frame (a ptap strip
where it has NMOS; a probe device for a tap), all in one batch as the cells are (below;
`--each`: each alone), through the kit's `run_drc.py --no_density`
(main and maximal decks; never `--table`), our gate-aware NW.b1 check, and the kit's
`run_lvs.py` against the hand-written CDL, whose verdict is read from its log (it exits 0
on a mismatch).

## Cells (issue 3)

Double-height cells on the row architecture of `docs/row-architecture.md`, in `stscl/cells/`,
each with a hand-written CDL in `cdl/cells/`:

| cell | function | size |
|---|---|---|
| `stscl_buf` | Z = A (the inverter is its crossed use: A onto A_N) | 14 sites, 6.72 x 7.56 um |
| `stscl_buf_sfb1` / `_sfb2` / `_sfb4` | the buffer with source-follower outputs, drive 1, 2, 4 | 16 / 20 / 24 sites (7.68 / 9.60 / 11.52 um) |
| `stscl_mux2` | Z = S ? B : A | 14 sites |
| `stscl_xor2` | Z = A ^ B | 14 sites |
| `stscl_and2` | Z = A & B (NAND2: Z / Z_N exchanged) | 14 sites |
| `stscl_{mux2,xor2,and2}_sfb1` / `_sfb2` / `_sfb4` | the same with SFB outputs | 18 / 21 / 25 sites (8.64 / 10.08 / 12.00 um) |
| `stscl_dlatch` | D latch, transparent while CK is high (issue 4) | 14 sites |
| `stscl_dlatch_sfb1` / `_sfb2` / `_sfb4` | the latch with SFB outputs | 18 / 21 / 25 sites |
| `stscl_dff` | master-slave D flip-flop, rising edge of CK (issue 4) | 28 sites, 13.44 x 7.56 um |
| `stscl_dff_sfb1` / `_sfb2` / `_sfb4` | the DFF, its slave with SFB outputs | 32 / 35 / 39 sites |
| `stscl_to_cmos` | STSCL to sg13g2_stdcell levels: Y = A, full swing, an edge a kit input accepts (issues 4, 13) | 24 sites, 11.52 x 7.56 um |
| `stscl_from_cmos` | sg13g2_stdcell levels to STSCL: Z = A (issue 4) | 16 sites, 7.68 x 7.56 um |
| `stscl_bias` | replica bias: VBN from the reference current I_SS fed into VBN, VBP so that a load drops V_SW = VDD - VREF (issue 4) | 28 sites, 13.44 x 7.56 um |
| `stscl_tap` | ptap rows on the VSS rails, ntap and VDD well on the VDD rail | 2 sites |
| `stscl_fill_1` / `_2` / `_4` | rails, the VDD well and pSD only (the kit filler's profile) | 1, 2, 4 sites |

`make cells` signs each off between two tap cells, all in one batch (`flow/batch_signoff.py`, as the
damage suite batches its copies): each cell with its two tap cells 2 x LU.b (40 um) from the next in
one GDS, one kit DRC run (full: main and maximal decks), one NW.b1 run and one kit LVS run against a
CDL whose top instantiates each cell's hand-written subckt on the specification's port order, each violation and each LVS finding mapped
back to the cell it lies on (`--each`: each cell alone, the same lines). 40 um because LU.a / LU.b
(20 um) is the longest reach of any rule of those decks on the layers a cell draws (density is off):
no rule sees two cells, and a cell's own taps are the only ones its transistors see.
`tests/test_cells.py` signs the cells off in one batch with four damaged copies in it (a Metal1 gap
one grid step under M1.b, two load wells one grid step under NW.b1, MUX2's select and data labels swapped, the tail's
only contact removed): each damage is found on its copy and on no other (every cell of the batch
stays clean), and each copy's batched verdict (DRC counts by rule, NW.b1, LVS) equals that of the
copy alone. `tests/test_magic_drc.py` runs Magic's DRC with the kit's rule set on each cell
(`verify/magic_drc.py`: zero on every cell, as on the kit's own libraries). `make row-check` (`verify/row_pdn.py`, in `make test` through `tests/test_row_pdn.py`)
checks that every cell leaves the rails' PDN via-stack bands free of Metal2-Metal5, keeps its bias
pins on free Metal3 tracks, draws no horizontal Metal4 and puts every signal pin on a Metal2 track
over two free Metal3 tracks (docs/row-architecture.md, 'Supply bands'); `make bias-coupling`
lists each signal net's extracted C to VBN and VBP against main's before that redraw
(`reports/bias-coupling.md`; the cells above it are rows of `reports/not-yet-met.md`,
`tests/test_bias_coupling.py`); `make abutment` builds and checks three
abutment arrays (docs/row-architecture.md, 'Abutment check'): every edge profile of ours, in all
four orientations, beside every edge of every sg13g2_stdcell cell in both rows, beside every
other profile of ours, and beside every filler (ours and the kit's fill, decap, tie and antenna
cells) in one-site and wider gaps, rows stacked (each array built in a process of its own, and checked
in parts of at most 80 double rows that share a row with the part before, as many runs at a time as
there are cores: `abutment.parts`, docs/row-architecture.md); `make kit-xor` compares every cell with every kit cell; `reports/cell-area.md` holds
the areas against the well floor and the nearest kit cells, `reports/cell-signoff.md` one
sign-off line per cell. `make replica-bias` (`reports/replica-bias.md`) is the bias cell's DC
test over tt/ss/ff, -40/27/125 C, 0.7/1.2 V and its fan-out. Its replica amplifier has a pair of
its own (`amp_pair` in `sizing/sizing.json`, 0.5/0.5 um, chosen by `make sizing`: `sizing/amp.py`)
that holds the replica's output within 9.4 mV of VREF at every corner (26.3 mV with the cells'
0.13 um pair, at ss -40 C 0.6 V, where every cell then swung 266 mV). `make converters`
(`reports/converters.md`) runs both converters beside the kit's sg13g2_inv_1 at every corner.

## The specification (issue 25, first part)

`spec/nimble_tail.toml`, read through `stscl/spec.py` and rendered as `docs/specification.md`
(`make spec`): the bias (I_SS, V_SW), where each cell is specified (from the lowest to the highest of
the supplies and temperatures at which `make pvt` passes it at every process corner, nothing beyond;
each datasheet marks every Liberty corner inside that range or not specified), the SFB family's
lowest supply per corner and temperature (`[sfb_vdd_min]`, from the level plan), the Liberty corners
with their ngspice section, temperature, supply and RC set, the limits the checks apply (the swing
window, the tail and Liberty re-simulation tolerances, the area, output C, PDP, supply-spread and
pin-access aims, the replica bias's fan-out tolerance, the CMOS levels' tolerance, the post-layout
settling, the PVT rerun agreement, the toggle rate's re-simulation tolerance, the settling and
convergence shares of the Liberty, toggle-rate and supply-current benches, the CI budget), the block's
clock, I/O delays and output load, the port orders, and the parts not built yet. Each module that
applies a limit reads it from there (`tests/test_spec.py`: `READERS` names the module and constant of
every limit, and a copy of the file with each tripled, read in a fresh process, moves every one of
them, the output C aim and the supply-current benches' quiet window and convergence among them). The Liberty files take their corners, their pins'
max_transition / max_capacitance ([liberty]: none may pass the last index of its pin's tables, or the
writer refuses it) and the range where each cell is specified from it: each file's header names the
cells its corner lies inside that range for and those it is NOT SPECIFIED for (also in its `comment`),
and the file's inputs hash covers those parts of the specification (`flow/liberty_inputs.py`).
`tests/test_spec.py` checks the rest against it: both SDCs
(`verify/sdc.py`: a copy just past each value, on either side, one item at a time, fails; a line of a
form the check does not read is an error), the Liberty corners of `flow/liberty_bench.py` and the
`views/lib` headers, the block and tiles configs (the platform's one RC set), sizing.json's I_SS and
V_SW, where each cell is specified against
`reports/pvt.md` (`flow/spec_range.py`), and every part not built against the rows "spec ..." of
`reports/not-yet-met.md`. The SDCs' derates and design max transition / capacitance / fanout come from
[block] too, in the block's sign-off SDC (`block/nimble_block_signoff.sdc`, read by its timing only) and in
the tiles' SDC (`verify/sdc.py` reads each form; the design limits equal the largest pin limits of our
Liberty files). Not built yet, each such a row: the block timed at a slow corner, slow and fast RC
sets, the typed limits above read from the file (their modules are inputs of committed reports'
hashes), and the specification's parts that are
not cells yet (power gating, the Monte Carlo offset option, held cells, ANTENNADIFFAREA, the SFB
gamma_I variants in `make test`).

## LVS: what each setup compares (issue 22)

Two LVS setups sign the cells off: the kit's KLayout deck (`run_lvs.py`, deep mode, `verify/lvs.py`:
`make cells`, `make signoff`, the damage suite, the faults) and Magic + netgen with the kit's netgen
setup (`verify/netgen_lvs.py`: `make extract`, the damage suite, the faults). Both compare a layout
with the cell's LVS reference (`verify/lvs_reference.py`): its hand-written CDL, bound BY POSITION to
the port order of the specification (`spec/nimble_tail.toml`, `[pins]`, read through `stscl/spec.py`),
as a SPICE user's instance binds it. The batched runs bind each copy the same way (its top instantiates
the copy's subckt on the specification's order).

| | kit KLayout deck | Magic + netgen |
|---|---|---|
| devices | each MOS by model and terminals (source and drain swappable); parallel devices combined, their W added (the deck's `simplify`) | each MOS by model and terminals (the kit setup: `permute` 1 3, parallel W added) |
| W and L | relative 1.0e-6 of their mean: KLayout's built-in device compare; the deck sets no MOS tolerance (it extracts them with `mos4`), so `verify/lvs_tolerance.py` measures it from the KLayout in `$PYTHON_EXE` (0.30.12: 1.0001e-6) | relative 1 % (`property tolerance {w 0.01} {l 0.01}` of the kit setup, read from it) |
| other device parameters | the kit's CDL reader multiplies W by m and ignores ng; AS, AD, PS, PD are not compared (not primary parameters of KLayout's MOS class) | ng, as, ad, pd, ps and others deleted by the kit setup, so not compared |
| names | the top cell's pins by name; a top port whose layout net carries another label fails (`flag_missing_ports`); inner nets by topology | the top cell's pins by name; inner nets by topology |
| port order | not by the tool: a CDL compared as it is binds its pins by name, so its .SUBCKT order is never seen; the positional binding to the specification's order makes it count | the same |

What neither sees: a W or L change under 1e-6 (no drawn change fits: the grid is 1 nm), a label off its
shape or on a piece cut off while its net is labelled elsewhere (the label check, `verify/labels.py`,
does), a supply label on the wrong rail of a net that one rail names (the same). The primitives
(`make signoff`) are bound to their own CDL's order: no specification lists their ports, so their port
order is not checked.

Both damages that LVS alone must fail are on the damage suite's fixed list on every cell that has a
CDL (`flow/damage_netlist.py`, `reports/damage.md` "CDL damages on every cell"): one device's W or L
moved 1.2 x each setup's tolerance (past: fails it) and 0.8 x (inside: passes it), W up and L down on
one cell and W down and L up on the next, and the first two ports of the .SUBCKT line exchanged (fails
both). Each must fail exactly the setups its form names and pass every other check; on seed 15 all 243
do (27 cells x 9). `tests/test_lvs_setups.py` shows the same on one cell alone through each setup's
per-cell path, at the tolerance read from the setup (past and inside; W up and L down against the kit
deck, W down and L up against netgen), the
issue's swaps (stscl_mux2 A<->S, stscl_and2 A<->B and A<->A_N) failing both setups once bound and
matching both as the CDL is, and the readers failing on a changed or garbled deck, setup or
specification. `tests/planted/lvs_binds_by_name.patch` (each copy's CDL bound to its own order) makes
the suite fail on the port swap of every cell and on nothing else (`tests/test_damage.py`).

## The KLayout library (issue 12)

Start KLayout with this folder on `KLAYOUT_PATH` after the kit's:
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:/path/to/nimble-tail klayout -e`. The
autorun macro `pymacros/nimble_tail.lym` puts this folder on `sys.path` and registers the library
`nimble_tail` (technology `sg13g2`): the five primitives and every cell, a family per PCell with
its drive (plain / 1 / 2 / 4) or fill width (1 / 2 / 4 sites) as a drop-down, and for the SFB
drives the tail units per follower (`units`: 0 is the drive's sized count; gamma_I = 1 / units, so
10, 3 and 2 draw gamma_I = 0.1, 0.33 and 0.5). Lengths are strings
(`'0.5u'`), defaults from `sizing/sizing.json`; a bad parameter set gets one error listing every
bad parameter with the kit rule it breaks (`Gat.a`, `Act.a`, `Act.d`).
`tests/test_klayout_library.py` checks each placement against the drawing of `stscl/cell_registry.py`.

From a script (the klayout Python module, `PYTHONPATH` at this folder): the library is registered for
the technology `sg13g2`, so the look-up names it, and a cell is created in a layout of that technology
(in a layout of another technology `create_cell` gives None):

```python
import klayout.db as db
import stscl.library

stscl.library.register()
lib = db.Library.library_by_name("nimble_tail", "sg13g2")        # None without the technology
layout = db.Layout()
layout.technology_name = "sg13g2"
pair = layout.create_cell("diffpair", "nimble_tail", {"w": "0.5u", "l": "0.13u", "nf": 2})
buf = layout.create_cell("stscl_buf", "nimble_tail", {"drive": 1})
print(lib.name(), pair.bbox(), buf.bbox())
```

Every parameter states its range and an example equal to its default; lengths take a unit (`'0.5u'`,
`'130n'`) and are refused off the kit's 5 nm grid, without a unit or above the bound (widths and
lengths 2 um, tap strips 20 um, 16 fingers, units and stacks, 8 gates in series). A finger narrower
than the kit's contact head (0.30 um) is refused when it is an odd number of 5 nm steps below it (the
kit centres its contact on it, off the grid). `tests/test_pcell_ranges.py` walks every parameter of
every PCell over its range and runs the script above; `units` shows in the Instance Properties dialog
for the SFB drives only, and the dialog marks each bad value with the error icon, its message (the
rule) as the tool tip. A refused placement draws no layout: the cell keeps its PCell's name and holds
the error's lines as texts on the kit's TEXT layer (63/0), and KLayout's log gets the error; the
PCell does not raise it, because KLayout names a placement whose PCell raised '' (which no GDS
holds) and shows the traceback's file paths (`tests/test_klayout_library.py` reads the GDS of the
refused placements back; `tests/planted/pcell_refusal_raises.patch` raises and must fail it).
`stscl_and2` at one tail unit per follower ties its lower X2 gate to the VSS strip its follower tails
share with the half tail; `tests/test_pcell_ranges.py` signs that variant off in the kit decks.

## Liberty (issue 12)

`views/lib/nimble_tail_<corner>.lib`, one per corner, named as the kit names its files
(`sg13g2_stdcell_<process>_<V>V_<T>C.lib`):

| file | ngspice corner | VDD | T | why |
|---|---|---|---|---|
| `nimble_tail_typ_0p70V_25C.lib` | mos_tt | 0.70 V | 25 C | the cells' own supply |
| `nimble_tail_typ_1p20V_25C.lib` | mos_tt | 1.20 V | 25 C | the kit's core supply |
| `nimble_tail_slow_0p60V_125C.lib` | mos_ss | 0.60 V | 125 C | the PVT grid's lowest supply; only stscl_buf, stscl_and2 and the converters are specified there (`docs/specification.md`) |
| `nimble_tail_fast_1p32V_m40C.lib` | mos_ff | 1.32 V | -40 C | the kit's fast corner |
| `nimble_tail_fast_0p70V_125C.lib` | mos_ff | 0.70 V | 125 C | leakage |

`make liberty` (`python -m flow.liberty [--jobs N]`; `make views` runs it too) characterises every
cell's extracted netlist (`build/extract/<cell>/<cell>_sim.spice`) with ngspice: one open ngspice
session per task (`verify/ngspice_pipe.py`, `ngspice -p`: the runs of a table are `alter`s of one
loaded circuit; one thread each, see Notes), `--jobs` sessions at a time, a progress bar line per task
and the wall time at the end. `make liberty-bench` runs the same characterisation and writes nothing
under `views/`.
- `flow/liberty_bench.py`: the bench. The cell at the corner, its VBN / VBP held at the extracted
  stscl_bias's operating point (fed I_SS, VREF = VDD - V_SW), ideal ramps (STSCL pins between
  VDD - V_SW and VDD, the complement leg mirrored; CMOS pins 0 / VDD), the same C on every output leg.
  Delay between the zero crossings of the input pair and the output pair (each leg's 50 % point when
  the legs are symmetric), transition 20-80 % of the pair's difference; CMOS pins at VDD/2, 20-80 %.
- `flow/liberty_char.py`: what is measured. NLDM delay and transition over input slew x load for
  every arc, in every sensitising state of the other inputs, each output edge's table point from the
  state of the largest delay there (a user may hold the other inputs either way: at ff 125 C 0.7 V the
  mux2's A -> Z rise is slowest with B = 0, its fall with B = 1, where the deselected branch's inner
  node follows Z or Z_N), CK -> Q of latch and DFF, setup / hold of D
  (a 10 % push-out of CK -> Q or D -> Q; the latch's hold: a glitch of at most 10 % of the swing),
  input pin C (the charge of an edge), VBN / VBP pin C (AC), leakage = VDD x the cell's whole current
  (the mean over its input states), internal energy per transition = VDD x the charge beyond the
  static current: about zero, since an STSCL tail draws the same current whatever it switches.
  stscl_to_cmos's Y flips within about a ns inside an input ramp of up to 17 us (`SHARP`): each of
  its runs is repeated with 40 more time points forced over the span between the coarse samples
  that hold the edge until no step inside its 20-80 % is longer than a tenth of it (two to four runs
  a point; a run that does not get there is an error, `tests/test_liberty.py` shows it on the coarse
  run alone: `tests/planted/liberty_no_refinement.patch`). Every run characterises every logic cell:
  a file holds only the results of the run that wrote it.
- `flow/liberty_write.py`: the files, built with **liberty-parser** (PyPI `liberty-parser`, pinned in
  `requirements.txt`: a maintained Liberty reader and writer, `liberty.types.Group` / `Attribute`, so
  no Liberty text is templated by hand; each file is parsed back before it is written). OpenSTA
  accepts `complementary_pin` but ignores it: every arc is written from both input legs (A, A_N) to
  both output legs (Z, Z_N) with its unateness (Z_N's cell_rise is Z's cell_fall). Latch:
  `latch(IQ,IQN){enable:"CK"; data_in:"D";}`; DFF: `ff(IQ,IQN){clocked_on:"CK"; next_state:"D";}`,
  CK and CK_N clock pins (CK_N's arcs on its falling edge). stscl_bias: leakage (VDD x its current,
  the reference's included) and pins only; stscl_tap and stscl_fill_*: area, dont_use.
- Table ranges (nanoamp logic, up to a routed net): input slews 10 ns - 10 us (a sharp edge to a plain
  output on 200 fF; stscl_to_cmos's A on nine points: its delay turns from flat to falling with the
  slew; stscl_from_cmos's CMOS A 0.02 - 60 ns); loads 2 - 200 fF on plain outputs (a pin of 1-2 fF to
  about 1 mm of routed wire), 5 - 500 fF on SFB outputs, 1 - 300 fF on stscl_to_cmos's Y (the kit's
  range); setup / hold on 10 ns and 10 us of D and CK.
- Each file records the sha256 of its inputs (`flow/liberty_inputs.py`: the extracted netlists, in
  the canonical form of `flow/pvt.py` since Magic orders elements differently between checkouts,
  sizing/sizing.json, the bench sources and the cells' areas) in its `comment`.

Characterisation time (measured): with every sensitising state (a two-state arc takes 50 runs instead of
27) and stscl_to_cmos's edge resolved (`SHARP`: its arc task takes 115-138 runs a corner instead of 45), the
520 tasks (26 logic cells x 5 corners, 104 a corner) took 1071 s wall (17.9 min) on 6 ngspice sessions pinned
to 6 cores (`taskset -c 2-7 make liberty JOBS=6`, the other two cores busy with other jobs), over the aim of at
most 10 min on 8 cores (not re-measured on 8 as `make liberty-bench`; before these two changes it took 542 s
on 6). These figures are of ngspice on two threads per session (before `set num_threads=1`, Notes). With one
thread per session, `taskset -c 4-7 make liberty JOBS=4` on 6a50d5c took 1004 s wall (16.7 min) on 4 cores (the
other four busy with other jobs; 1273 s in this issue's first regeneration, all eight busy): still over the aim, not measured
on 8. `make liberty-bench` prints the same figure for any `JOBS`.

`tests/test_liberty.py`: each file parses back (every cell, every arc from both legs); OpenSTA reads
each and times `tests/cases/liberty_check.v` (every logic family between a CMOS input and a CMOS
output, `tests/cases/liberty_check.tcl`) with no warning; the recorded inputs hash equals today's
(else: run `make liberty`); one arc per cell (at corner k mod 5 for the k-th cell), re-simulated
with an independent bench (the extracted stscl_bias in the deck, ngspice's own `meas`) at a point
between the table's indices, in every sensitising state of the other inputs, each edge's worst (what the
table holds) (`flow/liberty_resim.py`, `make liberty-resim`, which prints every arc against its table),
lands within 10 % of the table interpolated as STA does, or is a `liberty resim ` row of the one list:
the test fails on an arc off its table that is not listed and on a listed one that is met; and each
table point of a combinational arc is the slowest of its states' own (a measured case,
`tests/cases/liberty_states_mux2_ff125.json`). Each check also runs on a damaged copy and must fail
there. Today no arc is listed. Against the committed tables (`make liberty-resim`, 146 s wall on one
core, 2 sessions; 34 decks) the 26 arcs lie within -8.0 % (stscl_to_cmos fall) and +6.5 % (stscl_mux2_sfb1
fall at fast 0.70 V 125 C, its table still one state's); against the tables of the worst state
(`flow.liberty_char.run_task` on the eight arcs of the plan with two states) the four mux2 arcs it raises
come to -3.1 % (stscl_mux2, both edges), -3.2 % (sfb1 fall), -4.7 % (sfb2 fall) and -4.5 % (sfb4 fall).
**The committed `views/lib` files are not yet re-characterised with the worst state**: `make liberty`
(then `make liberty-resim`, `make datasheets`) regenerates them; on those eight A -> Z arcs (one corner each) the worst state
raises the mux2 family's tables at some points by up to 2.69x (stscl_mux2 A -> Z rise at fast 0.70 V 125 C, 10 us / 2 fF) and
2.38x (stscl_mux2_sfb1 fall, same corner), 1.22x / 1.18x (sfb2 at typ 0.70 V, sfb4 at typ 1.20 V), the
xor2s' by at most 1 %.

The row this replaced, stscl_mux2 A -> Z fall at fast 0.70 V 125 C (328 ns against 367 ns, -10.7 %),
was the two benches holding B differently: the re-simulation B = 0, the table B = 1 (the old rule, one
state per arc, "the largest delay at the centre point", where both states tie at 494.6 ns, the rise's
worst in one and the fall's in the other). Measured at the check's point (134 ns, 11 fF; `flow.liberty_resim.resim_deck` as it is, and with
its XBIAS / iref replaced by ideal VBN / VBP sources at `flow.liberty_bench.bias_point`'s values; the
Liberty bench: `flow.liberty_char.comb_run` on `flow.liberty_bench.CellBench`), rise / fall:
re-simulation with the real bias B = 0 355.7 / 328.0 ns, B = 1 328.0 / 355.6 ns; the same with VBN / VBP
ideal sources 363.1 / 331.7 and 331.7 / 363.0 ns; the Liberty bench 363.2 / 332.1 and 332.2 / 363.2 ns.
At this corner the deselected branch's inner node (issue 10's sneak path) follows Z or Z_N by B and
offsets the output pair: 9 % between the states here, 2.7x at 10 us / 2 fF (468 against 174 ns rise),
so the old rise table was optimistic. The real bias is not the cause: an edge kicks its VBN by +2.7 /
-0.9 mV and VBP by -1.5 / +0.9 mV through the cell's C, and the delays come out 1-2 % shorter than with
ideal sources (without the mux2's extracted C to VBN / VBP: 360.5 / 333.5 ns; with 1 pF on each:
362.7 / 331.4 ns; without its C to VBP only, the net whose C doubled in the PDN-clean redraw:
351.7 / 326.7 ns).

## Datasheets (issue 12)

`make datasheets` (`python -m flow.datasheet`; `make views` runs it too) writes `docs/datasheets/`: a page
per logic cell (every family at every drive), an index (`README.md`) and `using-the-library.md`, and the
plots under `build/datasheets/` (not committed; the pages link them by relative path). A cell's page holds
its function (the Verilog model's header, the Liberty function), its pins with their C at 0.7 and 1.2 V,
the DC output swing and the maximum toggle rate at 0.7 and 1.2 V, the supply current, the fan-out-1
delay of each arc, the area, each tail's stated current and its measured error, the delay-versus-load
table (and plot) and the swing over temperature from the PVT grid (table and plot). "Using the library":
the bias (I_SS, VREF, VBN / VBP, what one stscl_bias costs and how many cells it drives), the PVT grid's
passing points as the VDD and temperature range, the corners, what each view is for. Every figure is read
from a committed source (the typ 0.70 / 1.20 V Liberty files, `reports/toggle-rate.md`, `reports/pvt.md`,
`reports/tail-current.md`, `reports/replica-bias.md`, `reports/cell-area.md`, `sizing/sizing.json`,
`views/verilog/`); delays are the Liberty tables interpolated as STA does at the input transition a chain
of our cells gives (stscl_buf on one stscl_buf input).

Maximum toggle rate (`make toggle-rate`, `flow/toggle_rate.py` on the bench `flow/toggle_bench.py`): each
logic cell extracted on the extracted bias, tt 27 C, its output pair on one extracted stscl_buf, one input
a square wave (the slowest input by the typ 0.70 V Liberty file; latch: D with CK high; DFF: CK in toggle
connection, D on Q_N); the settled output level sampled before each input edge; the frequency where it
is 90 % of its DC value (or the last before the output skips a toggle or does not settle) found by stepping x4 from 10 kHz and
bisecting on a log scale to a 2 % bracket. Results are cached under `build/toggle_rate/` with the sha256 of
their inputs (extracted netlists, sizing.json, the Liberty file, the bench); `reports/toggle-rate.md`
records it, and `make datasheets` re-measures only when that is not today's. Measured: 52 searches (26
cells x 2 supplies, 577 transients) took 1089 s wall on 2 ngspice sessions pinned to 2 cores
(`taskset -c 2,3 make toggle-rate`). At 0.7 V the plain cells toggle at 487-878 kHz (stscl_buf 588 kHz),
the SFB cells at 357-562 kHz (an SFB output drives one stscl_buf slower than a plain one does).
The SFB DFFs in toggle connection are set by toggling or settling, not swing: with their own SFB Q_N (the
follower's levels, VDD - V_GS) on D the master tracks D slowly (stscl_dff_sfb4 at 1.2 V, 80 kHz: its
M - M_N takes most of the 6.25 us half period to cross), and at 1.2 V they skip a toggle above
368 / 244 / 110 kHz (drive 1 / 2 / 4; the plain DFF: 932 kHz). Not yet explained; not a row of
`reports/not-yet-met.md` (no figure is set for it).

Generation time (measured, `taskset -c 2,3 make datasheets` with the toggle-rate report current):
23 s wall, of which the 28 pages take 5 s and the 52 plots 16 s. `tests/test_datasheets.py` takes
20 s on one core.

`tests/test_datasheets.py`: the committed pages equal those regenerated from the committed sources; a
damaged page (a changed figure, a missing page, an extra one) is told; a damaged copy of a source (a
toggle rate, a Liberty pin C, a PVT entry) regenerates a different page; `reports/toggle-rate.md` records
today's inputs hash (a damaged netlist gives another); stscl_buf's 0.7 V toggle rate re-simulated on the
same bench gives a swing of 0.90 +- 0.02 of DC, and the check fails at a rate 25 % too high.

## After extraction (issue 5)

| target | what | report |
|---|---|---|
| `make extract` | Magic batch extraction (parasitic C) of every cell between taps, netgen LVS against the hand-written CDL, the load wells' NWell junction C added from the kit's `ddnwpsub`, klayout-pex 2.5D cross-check | `reports/extraction.md` |
| `make verilog-models`, `make verilog` | Verilog models (`views/verilog/`, specify blocks, complementary pins; INV = BUF crossed, NAND2 = AND2 with Z / Z_N exchanged) and their delays from our ngspice runs | `views/verilog/stscl_delays.vh` |
| `make postlayout` | every logic cell's extracted netlist on the extracted replica bias, tt 27 C and ss 125 C, 0.7 and 1.2 V, each differential input pair driven by an extracted stscl_buf and each output pair loading one, against its Verilog model run in Icarus, with the swing spec | `reports/postlayout.md` |
| `make tail-current` | every tail of every extracted cell (its own current through a probe in series with its VSS terminal) on the extracted bias fed one I_SS, over tt/ss/ff x VDD 0.5-1.2 V at 27 C against its stated value (I_SS per two tail units; +-10 %, issue 11), and at -40 / 125 C (stated); each SFB cell's gamma_I (core over twice a follower's current) against its sized value | `reports/tail-current.md`, the `tail` rows of `reports/not-yet-met.md` |
| `make output-cap` | self-load: the C on every output (and SFB core node) of every extracted cell, split into wire (Magic), well junction (the kit's `ddnwpsub` at 0 V, with a note on that choice and its cost) and device C (AC injection, tt 27 C 0.7 V); plain outputs above the 5 fF aim are rows of the list (issue 11) | `reports/output-cap.md` |
| `make pdp` | energy per transition (VDD x the cell's whole current x measured delay) of the extracted buffer, plain and SFB at every drive, C_L 10/30/100/300 fF, tt 27 C 0.7 V, over ln2 VDD V_SW C_L on the external C and on external + own C; above 1.2 from 30 fF up is a row of the list (issue 11) | `reports/pdp.md` |
| `make supply-delay` | the extracted stscl_buf's delay at 10 fF over VDD 0.5-1.2 V at tt/ss/ff 27 C on the extracted bias (the paper's supply insensitivity: at tt, a spread of at most 5 %, issue 11) | `reports/supply-delay.md`, its row of `reports/not-yet-met.md` |
| `make proof-supply` | peak-to-peak supply current and largest di/dt of the extracted buffer, MUX2 and latch (plain and SFB1) at 0.7 / 1.2 V beside sg13g2_buf_1 / mux2_1 / dlhq_1 at 1.2 V, 250 kHz (issue 14; below) | `reports/proof-supply.md`, `build/proof_supply/<cell>.png` |
| `make block-supply` | the same figures for the routed block's VDD, its STSCL part (our cells, the bias) against its CMOS part (the kit cells), on the extracted cells and the routing's OpenRCX parasitics (issue 14; below) | the routed block's section of `reports/proof-supply.md`, `build/block_supply/block.png` |
| `make proof-ring` | eight-stage rings of extracted MUX2-as-buffer stages, plain and SFB at gamma_I 0.1 / 0.33 / 0.5, C_L 10-1000 fF per node, 1 and 10 nA per stage at equal total current, tt 27 C 0.7 V: stage delay, gamma_d beside eqs. 7 / 9, energy per transition against ln2 VDD V_SW C_L (issue 14; below) | `reports/proof-ring.md`, the `proof ring` rows of `reports/not-yet-met.md`, `build/proof_ring/*.png` |
| `make faults` | the four named layout faults, each through every check | `reports/faults.md` |
| `make damage` | the seeded random damage suite over every cell (issue 15; below) | `reports/damage.md` |
| `make level-plan` | the SFB level plan (issue 23; below): DC operating points of each SFB drive's output driving the extracted stscl_buf on the extracted bias, every corner and temperature at 0.7 / 1.2 V, against the knee of that buffer's tail; the lowest VDD per point | `docs/level-plan.md`, `docs/level-plan.png` |
| `make pvt` | the same bench over corners tt/ss/ff/sf/fs x VDD 0.6/0.7/1.2 V, at I_SS 10 nA (-40/27/125 C) and 1 nA (-40/27/85/125 C; vectors held 10x longer), every logic cell at every drive and both converters; 4 n U_T of each corner and temperature from `sizing/limits.py`; `--jobs N` (default: the core count) | `reports/pvt.md`, the `pvt` rows of `reports/not-yet-met.md`, `build/pvt/margins_*.png` |

Tail units (issue 11): every tail of the library, the replica bias's VBN diode included, is whole
tail units: a stack of five 0.15/0.15 um NMOS in series on VBN (`make sizing` takes the stack of
least gate length whose buffer tail stays within 8 % of I_SS over VDD 0.5-1.2 V at tt/ss/ff
27 C: `sizing/tail_unit.py`, `reports/sizing.md`). The upper gates hold the lowest one's drain
still, so a cell's tail follows the replica's over the supply: the bias cell with three
buffers draws 59.8 nA at 0.7 V and 62.6 nA at 1.2 V (tt 27 C; 62.4 / 84.7 nA with the single
0.15 um device before, `reports/replica-bias.md`), and the extracted cells' core tails stay
within -7.8 .. +7.7 % (buffers) of I_SS from 0.5 to 1.2 V (`reports/tail-current.md`). A core's
tail is two units, one in each half's band along its VSS rail (docs/row-architecture.md, "The
band of tail units"); an SFB cell's followers have `units` units each (gamma_I = 1 / units: 2, 3,
4 for drive 1, 2, 4, the paper's sqrt(N) in whole units) in the same rows, which is what widens
the SFB cells (reports/cell-area.md); stscl_to_cmos keeps its 2x tail (four units: with two, Y
stayed high at ff 125 C 0.7 V) and grew from 10 to 18 sites, then to 24 with its three-inverter
output stage (YB -> Y1 -> Y2 -> Y: a long-L small first inverter on the slow node YB, two short-L
ones after it), which gives Y an edge of about 1 ns instead of about 27 ns (`reports/converters.md`). Below 0.6 V an SFB output's low level
leaves its follower tail no V_DS: those points are rows of `reports/not-yet-met.md`.

SFB cores: every cell shares the one VBP of the replica bias (V_SW on the plain load); a
core with SFB outputs swings V_SW_sfb_core (290 mV) on a longer load (`sfb_load` in
`sizing/sizing.json`, chosen by `make sizing`), so that the followers' gain of about 0.8
still leaves more than 4 n U_T on the outputs. Its wells are wider: the SFB cells are one
site wider than the plain ones.

Switch pairs (issue 10): a pair whose inputs swing as its outputs has V_DS,on = V_GS,on - V_SW,
so where V_GS,on at the tail current falls toward V_SW (hot, fast NMOS, 1 nA) the on device goes
into triode and the off device leaks the high side down. `make sizing` tries each pair length in
the cells (`sizing/headroom.py`: the hand-written CDL on the replica bias, each length at its own
V_SW) at the hot points and at the cold slow ones, where a short pair's high V_GS squeezes the
tail, and takes the length with the largest worst margin (over 4 n U_T, and inside V_SW +-10 %
for plain outputs): 0.5/0.13 um for the plain pairs and for the SFB cores' own (`sfb_diffpair`),
V_SW 240 mV (the margin rule on that length's n). Against the old 0.5/0.5 um pair at V_SW 210 mV:
the same cell areas, about 7 % more delay (stscl_buf 144.5 -> 154.4 ns at tt 27 C 1.2 V 10 fF,
stscl_buf_sfb1 88.2 -> 103.5 ns, `views/verilog/stscl_delays.vh`) and the same current; at
10 nA the PVT grid's cells' own outputs went from 1017 to 1151 of 1170 points passing.

What an SFB output drives: `make postlayout` and `make pvt` also check the plain stscl_buf on
each SFB output pair (its load). An SFB output's high level is VDD - V_GS of the follower, so the
pair it drives sits lower and its tail has less V_DS: at 0.6-0.7 V cold and slow there is no
room (`reports/sizing.md` shows the follower sizes that would make room and what they cost).
Since the tails are stacks of tail units the driven buffer draws the replica's current: at tt
27 C and ss 125 C every driven buffer of `make postlayout` holds V_SW +-10 % (it fell to 205-216 mV
with the single-device tails). Both benches drive each differential input pair of the cell under
test from an extracted stscl_buf (on the same bias and supply; its own inputs ramp from ideal
sources), so a cell sees a real gate's levels and edges: with ideal sources on the pins the grid
passed 2179 of 2730 points, with driven inputs 2163 (`taskset -c 0-5 make pvt JOBS=6`, 1066 s, on
4b0d5e5 with this change). Of the 189 failing 10 nA points, 156 are driven buffers at -40 / 27 C
on slow NMOS (ss, sf) or at 0.6 V; the other 33 are at 125 C, most at ff 0.6 / 0.7 V, where the
two-level and sequential cells swing 180-216 mV. These points are rows of `reports/not-yet-met.md`.

The SFB level plan (issue 23, `make level-plan`, `docs/level-plan.md`): where the driven gate's
headroom goes. At 0.7 V each SFB drive passes the plan (the driven tail's V_DS at least its knee,
the driven swing at least 0.9 V_SW) at 9 of 15 corner and temperature points; at ss -40 C the
follower takes 342 mV, the driven pair 355 mV, and 2.5 mV is left for a tail whose knee is 104 mV
(stscl_buf_sfb1: it carries 0.10 I_SS; the driven swing is 14.8 mV), and the lowest VDD there is
0.813-0.831 V over the drives. At 1.2 V every point passes. The specification states the SFB
family's lowest supply per corner and temperature (`[sfb_vdd_min]`, `docs/specification.md`: the
largest over the drives of the plan's lowest VDD, rounded up to 10 mV; `tests/test_level_plan.py`
keeps the two equal). The plan's levels agree with the PVT grid's transient bench (reports/pvt.md)
within 1.5 mV at all 90 points (`tests/test_level_plan.py`). The plan asks for the knee, the PVT
grid for the swing only: at tt -40 C the driven tail has 58 mV against a 106 mV knee, carries
0.86 I_SS and still swings 228 mV.

Candidate followers (`docs/level-plan.md`): each drive's extracted netlist with both followers at
another W / L or with their bulk on their source, on the same bench at ss / sf -40 C and ff / fs
125 C, 0.7 V, and a delay bench at tt 27 C 0.7 V with 10 and 100 fF on each output (its delay
agrees with the typical Liberty file's within 25 %: `tests/test_level_plan.py`). A follower with
less V_GS leaves the driven tail room when cold and slow but runs out of V_DS itself when hot and
fast (its drain is VDD). On every drive two reach 0.7 V at every candidate point: on the substrate
10 / 1 um (lowest VDD 0.679-0.693 V at ss -40 C over the drives), at 1.50-1.56x the delay at 100 fF
(its gate C on the core node), and with the bulk on the source (what an isolated p-well gives; no
cell draws one) 4 / 1 um (0.670-0.684 V), at 1.10-1.14x; on one drive each, 2 / 1 um with the bulk on
the source (stscl_buf_sfb1, 1.06x) and 20 / 1 um on the substrate (stscl_buf_sfb4, 2.12x).
The isolated p-well's own junction C on each output and its area are not in those rows: a 4 / 1 um
follower with its p+ tie on its source, drawn alone in an NWell ring over nBuLay (the maximal deck's
nmosi.b: nBuLay 1.24 um around the device's Activ; nmosi.c: the ring 0.39 um from it), is clean in
the kit's DRC (main and maximal decks) and Magic's, Magic extracts its bulk on its source and the
kit's LVS matches it to a CDL with the bulk on the source (no isolbox device), in a box of 5.72 x
7.28 um with a 3.22 x 4.78 um p-well (a scratch layout, not in the library; Magic's NBL.d keeps
nBuLay 2.2 um from every other NWell, a neighbour's too). A 4 / 1 um follower
on the substrate draws clean in every SFB cell (the cells 12.5-19.2 um wide) but leaves ss -40 C at
0.720-0.737 V, and `make sizing` with it moves the pre-layout C_M from 2.3 to 8.6 fF and the paper's
gamma_I optimum to 0.95: whole tail units 1 / 1 / 2 for drives 1 / 2 / 4 (now 2 / 3 / 4). The design
change that gives the headroom back is not drawn yet (a row of `reports/not-yet-met.md`;
`taskset -c 3-5 make level-plan JOBS=3`, 476 s, on 4b0d5e5 with this change).

Operating range: `reports/pvt.md` states, per corner, the highest temperature at which every cell
passes at 1 nA, and lists every failing point; nothing outside the passing points is claimed.

## Supply current beside the kit (issue 14)

`make proof-supply` (`python -m flow.proof_supply [--jobs N]`; 1098 s with `JOBS=2` on 2 cores) runs the
extracted stscl_buf, stscl_mux2, stscl_dlatch and their `_sfb1` on the extracted stscl_bias (I_SS 10 nA,
tt 27 C, VDD 0.7 and 1.2 V) beside the kit's sg13g2_buf_1, sg13g2_mux2_1, sg13g2_dlhq_1 (their own netlist
under `$PDK_ROOT`, 1.2 V), the same pattern at 250 kHz (where our outputs reach full swing: checked before
every edge), 10 fF on every output. Each cell's VDD pin is its own voltage source; the inputs are ideal
sources (their charge is not in VDD), the bias cell has its own source (its current and the sum are
reported too). Figures: I_pp (max - min over a cycle) and the largest di/dt of that VDD current; ours
also "own", outside each 1 ns input edge and 4 ns after it (what the edge couples in: with 10 ns edges
the part inside an edge falls from 1.42 to 0.67 nA peak-to-peak, the own part stays at 0.78 nA). The time
step is shown converged: every step quartered, the kit cells' di/dt moves 0.2-1.5 % (claim: at most 2 %).
Measured (`reports/proof-supply.md`):

| ours | kit | kit I_pp, di/dt | ours I_pp, di/dt at 0.7 V | ratio I_pp (0.7 / 1.2 V) | ratio di/dt (0.7 / 1.2 V) | ratio di/dt, own |
|---|---|---|---|---|---|---|
| stscl_buf | sg13g2_buf_1 | 229 uA, 1.11e7 A/s | 1.42 nA, 4.08 A/s | 1.61e5 / 1.50e5 | 2.73e6 / 2.51e6 | 2.24e8 / 1.96e8 |
| stscl_buf_sfb1 | sg13g2_buf_1 | 229 uA, 1.11e7 A/s | 4.45 nA, 7.65 A/s | 5.15e4 / 4.90e4 | 1.45e6 / 1.41e6 | 7.86e7 / 8.25e7 |
| stscl_mux2 | sg13g2_mux2_1 | 230 uA, 5.44e6 A/s | 1.36 nA, 3.86 A/s | 1.69e5 / 1.67e5 | 1.41e6 / 1.39e6 | 1.31e8 / 1.25e8 |
| stscl_mux2_sfb1 | sg13g2_mux2_1 | 230 uA, 5.44e6 A/s | 4.68 nA, 4.63 A/s | 4.92e4 / 4.54e4 | 1.17e6 / 1.14e6 | 7.12e7 / 6.46e7 |
| stscl_dlatch | sg13g2_dlhq_1 | 247 uA, 7.45e6 A/s | 1.51 nA, 3.425 A/s | 1.64e5 / 1.54e5 | 2.18e6 / 2.12e6 | 2.04e8 / 1.82e8 |
| stscl_dlatch_sfb1 | sg13g2_dlhq_1 | 247 uA, 7.45e6 A/s | 5.51 nA, 11.9 A/s | 4.49e4 / 4.47e4 | 6.28e5 / 6.01e5 | 5.51e7 / 5.09e7 |

The mean is not where ours wins at this rate: 10.0-10.6 nA (plain) and 30.0-31.6 nA (SFB1) against
5.5-8.4 nA for the kit cells at 250 kHz. `tests/test_proof_supply.py` (24 s on one
core) checks that the report records the sha256 of today's inputs (extracted netlists in canonical form,
the kit netlist, sizing.json, the module and its bench), re-simulates stscl_buf at 0.7 V against it
(within 1 %), re-runs sg13g2_buf_1 at both steps for the convergence claim, and checks that the routed
block's section (below) is kept when the report is rewritten; each check is also run on a damaged copy (a
netlist C, the recorded digest, a reported di/dt, a 16 ps step, the reported quartered-step di/dt, a report
without the section) and must fail there.

### The routed block's VDD: STSCL part against CMOS part

`make block-supply` (`python -m flow.block_supply [--jobs N]`) simulates the routed block of `make block`
(below; routed by `python -m flow.block --no-write` if `build/block` holds none) and writes the section
"The routed block's VDD" of `reports/proof-supply.md` (`make proof-supply` keeps it as it stands):
- **The netlist** (`flow/block_spice.py`): the instances and nets of `write_cdl`'s netlist (the one the kit
  LVS matched), our cells as their Magic-extracted netlists, the kit cells (the flow's input, clock-tree,
  output and wire buffers and the flip-flops) as the kit's own netlists, `stscl_tap` left out (no device).
  The routing's parasitics from OpenRCX (`flow/spef.py` reads `6_final.spef`, which ORFS's final stage
  writes with the platform's `rcx_patterns.rules`): each net's resistors, its C to ground and to the nets
  beside it, every instance pin on its own node of its net. OpenRCX rather than Magic on the merged GDS:
  the platform has its rules, it extracts the routing only (what the cells' netlists lack), and it names
  every node by instance and pin, so the split by part needs no layout tracing.
- **The two parts:** every VDD pin of ours on one source (the bias and its reference current I_SS
  included), every kit cell's on another, both at 1.2 V (the block's one supply: the kit cells' core
  supply; our cells share the rails); the supply grid itself ideal.
- **Driven** at the clock the block is timed at (`block/nimble_block.sdc`, 100 kHz, read by
  `flow.block.clock_period()`): clk, din, sel from ideal sources with 100 ps raised-cosine edges (din after
  the rising clock edge, sel after the falling one), rst_n high, 10 fF on each q, tt 27 C; every STSCL output
  pair is checked at full swing and every CMOS output at its rail before each clock edge. (The first run, at
  proof-supply's 250 kHz on the block before the merge, left u_c3_xor at |Z - Z_N| 5 mV at a clock edge;
  at 100 kHz it is 57 mV, still short of 0.9 V_SW: so not the rate alone; the cause is not found.)
- **Time step:** a survey run on ngspice's own step control finds where the CMOS part switches; those
  windows run at a breakpoint every 2 ps (at most 10 ns between), the figures reported, and everything
  again at four times the step (8 ps, 40 ns): from there the step quartered, each part's I_pp and di/dt
  must move by at most 2 %. (Quartering the reported step instead would have taken over an hour of one
  core: about 29000 points at 0.1-0.2 s each.) A run whose deck has not changed since its table was
  written is not run again. Two things the block needed that the
  single cells did not: breakpoints through every input edge in every run (stepping into an edge from
  10 ns away, ngspice stopped with "timestep too small" at a node inside stscl_bias), and Gear
  integration (on trap, ngspice's default, both parts' currents rang from one 10 ns step to the next:
  0.7 / 1.5 uA in the STSCL part, a numerical I_pp larger than its real one).
- **Own against coupled:** the STSCL part again outside each CMOS window and 4 ns after it.

Measured (`reports/proof-supply.md`; `taskset -c 0,1 make block-supply JOBS=2` on the merged tree, 1631 s
wall with the other six cores loaded): the STSCL part (32 instances of ours) draws 1.05 uA on average, I_pp
79.7 uA and di/dt 2.5e6 A/s, but its own current (outside the CMOS windows) only 22 uA peak-to-peak and
329 A/s: the rest is what the CMOS edges couple in (up to 55 uA inside a window and 4 ns after). The CMOS
part (18 kit instances) draws 0.044 uA on average, I_pp 819 uA and di/dt 2.6e7 A/s. CMOS over STSCL: I_pp
10.3x, di/dt 10.4x; over the STSCL part's own current 37x and 7.8e4x. The study is not yet valid on three
counts, each a `supply current routed block` row of the one list: one STSCL pair (u_c3_xor) swings only 57 mV
(|Z - Z_N|) before a clock edge; one window the survey found ends with 0.43 of the CMOS peak still
flowing (too short); and from 4x the step to the step the di/dt of each part moves by 17-20 % (the own
di/dt 91 %), not within 2 %. What is left: the cause of u_c3_xor's swing, windows that end quiet, and a
finer step.

`tests/test_block_supply.py` (287 s alone on cores 4-5, of which about 257 s route the block: about 30 s
in `make test`, where the routing is shared) checks, on the block routed once per session (conftest.py's
`routed_block`, shared with `tests/test_block.py`), that the section records the sha256 of today's inputs
(the routed netlist and its SPEF, the extracted netlists, the kit's netlist, sizing.json, the modules and
the bench), that the deck puts every kit cell's VDD on the CMOS source and every one of ours on the STSCL
source, that the deck's DC operating point gives each part's current as reported (re-simulated, within 1 %),
that the reported ratios are the reported figures' ratios, and that the section's failures are exactly the
`supply current routed block` rows of the one list. Each is also run on a damaged copy (a SPEF
capacitance, the recorded digest, a kit cell's VDD on the STSCL source, in the deck and re-simulated, a
ratio 5 % off, a row added) and must fail there.

## LEF (issue 12)

`make lef` (`python -m flow.lef`; `make views` runs it too) writes two files from
`build/library/nimble_tail.gds` (built by `flow.build` if missing: run `make` after changing a drawing) and the registry
(`stscl/cell_registry.py`: every logic cell at every drive, stscl_bias, both converters, stscl_tap,
stscl_fill_1/2/4), never typed by hand:

- `views/lef/nimble_tail.lef`: CLASS CORE macros on SITE stscl_dh (0.48 x 7.56, declared in the
  file) for a block flow that places them with `initialize_floorplan -additional_sites stscl_dh`;
  the fill cells CLASS CORE SPACER (as the kit's fillers), stscl_tap CLASS CORE WELLTAP (the kit has no
  tap cell; WELLTAP is LEF's class for one); FOREIGN, ORIGIN 0 0, SIZE = the prBoundary, SYMMETRY X Y.
- `views/lef/nimble_tail_block.lef`: the same macros as CLASS BLOCK (the tiler's form, placed FIRM on
  even rows), from the same generator; it declares the SITE too.

What a macro is made of (`flow/lef_abstract.py`, every position read from the layout and
`stscl/row.py`, none typed):
- Ports and their order from the hand-written CDL's `.SUBCKT` line (a fill cell's: its Verilog
  module's), DIRECTION from `views/verilog/<cell>.v`. VDD USE POWER, VSS USE GROUND, both SHAPE
  ABUTMENT on their Metal1 rails (the drawn rail pin shapes).
- A signal pin: its drawn pin shapes (Metal2 pin datatype, named by the label on them) and the
  metal of its own net that lies over them on the layers above (the via stack on the pin shape, up to
  Metal4), so that no metal of the pin's own net is an OBS over it: without it stscl_xor2_sfb1's A
  (a 0.28 x 0.40 um stub under its own Metal3 jog) got no access point at all (OpenROAD DRT-0073).
- VBN / VBP: a 0.96 um window (two sites: a Metal2 or Metal4 track of the 0.48 um pitch crosses it with
  a via's whole enclosure inside) on each of their Metal3 strips, on a site: where the cell's Metal2 and
  Metal4 both keep a wire and a spacing clear of it (then a Via2 from Metal2 and a Via3 from Metal4 both
  reach it), else where one of them does, the nearest to the strip's middle; today 58 of the 93 windows
  are clear of both, all 93 of one. The rest of the strip is OBS. USE SIGNAL: LEF has no
  USE BIAS (OpenROAD's LEF reader rejects the file: LEFPARS-1, ODB-0292, tested in
  `tests/test_lef.py`); ANALOG is accepted but changes nothing for the router (a net's type comes from
  the netlist: a bias net between stscl_bias and stscl_buf routed the same with either), and pdngen
  takes only POWER / GROUND pins. So the bias nets route as ordinary nets; keep them dont_touch.
- OBS: Metal1 one rectangle per band between rails (the bounding box of the cell's own Metal1 there,
  clear of the rails: 2 a cell); Metal2..Metal4 the drawn metal minus the pins, gaps narrower than a
  wire and two spacings closed (never within a spacing of a pin), cut into rectangles, each covering
  drawn metal (5-60 a layer and cell). Cut layers carry no OBS (their metals do).
- ANTENNAGATEAREA of each input: the GatPoly over Activ on the pin's net (KLayout LayoutToNetlist over
  GatPoly, Cont, Metal1..Metal4, Via1..Via3): 0.065 um2 per pair gate, 0.13 on a pin that drives two.
  No ANTENNADIFFAREA on outputs yet.

What the LEF cannot yet give because of today's drawings is in `reports/not-yet-met.md` (rows
"lef view ..."): the SFB outputs' pin shapes off the tech LEF's Metal2 tracks, Metal2-Metal4 inside the
rail bands, VBP's strip on the VDD rail, the DFFs' horizontal Metal4. The row redraw (branch `row`)
changes the drawings and owns the check of those rules; the generator takes every position from the
layout and `stscl/row.py`, so `make lef` then simply regenerates both files.

The text is written by `flow/lef_write.py`, not by OpenROAD's odb (`odb.write_macro_lef`, tried
first): odb's LEF writer (26Q2) writes no FOREIGN, no SHAPE and no ORIGIN 0 0, which these macros
need (KLayout's LEF reader links a macro to its GDS by FOREIGN; the rails are SHAPE ABUTMENT as the
kit's). Both readers read the files back in the tests: KLayout's (`LEFDEFReaderConfiguration`, pin names
as shape properties) for the LEF-vs-GDS check, OpenROAD's `read_lef` for a clean load.

`tests/test_lef.py` (2 s): the committed files equal those regenerated from the library drawn afresh (1 s); the SITE, each macro's CLASS,
SIZE on the site grid, FOREIGN / ORIGIN / SYMMETRY, pins with the Verilog's DIRECTION and the USE above,
bias windows 0.96 um wide; `verify/lef_vs_gds.py` on both files: SIZE = prBoundary, every pin rectangle on
drawn metal of its layer on the net that carries the pin's label, every OBS over drawn metal, every piece
of drawn Metal1..Metal4 under a pin or an OBS; OpenROAD reads both with no warning. Each check fails on a
damaged copy made in the test: a committed file one rectangle stale, a pin moved one Metal2 track, a pin
shrunk to a square where no Metal2 is drawn, a Metal2 OBS rectangle deleted, an OBS over nothing and a
SIZE one site wide, USE BIAS.

Pin access (`make lef-bench`, `python -m flow.lef_bench [--jobs N]`; a benchmark, not a test): for each
master one OpenROAD run with the kit's `sg13g2_tech.lef`, `sg13g2_stdcell.lef` and our LEF, one instance
placed FIRM, R0 on the first stscl_dh row (an even CoreSite row), `make_tracks`, the detailed router's
`pin_access` timed alone (one thread). `reports/lef-pin-access.md` (with the sha256 of the LEF it
measured) holds per master the seconds, the access points per pin the router kept, its own
generated / valid counts and pins with none. Measured on the PDN-clean row (`taskset -c 0 python -m
flow.lef_bench --jobs 1`): every pin of the 31 masters has an access point; slowest stscl_dff_sfb2
0.52 s, 6.5 s for all 31; none over the aim of 2 s. With OBS gaps closed only below a wire and its two
spacings (not a whole track pitch more: `lef_abstract.obs_close()`) the DFFs took 1.9-2.1 s. A
master over it would be a row "lef pin access <master>" of `reports/not-yet-met.md`; a pin with none fails
the bench. `tests/test_lef.py` keeps those rows equal to what the committed report gives, checks the
report is of the committed LEF and lists every master and pin with an access point (each on a damaged
copy too).

## A routed block (issue 13)

`make block` (`flow/block.py`) runs `block/nimble_block.v` through OpenROAD-flow-scripts on the
kit's platform (`block/config.mk`; its tree under `build/block/orfs`), as a customer's block would:
- **The block:** a hand-written gate-level netlist that uses every cell of ours (every drive, the
  replica bias, both converters, one of each fill width) beside sg13g2_stdcell cells. A CMOS clock,
  data and select come in through `sg13g2_buf_1` and `stscl_from_cmos`. Four chains (plain, SFB 1 / 2 / 4)
  run buffer, mux2, xor2, and2, latch and DFF, and `sg13g2_dfrbp_1` flip-flops read each chain's end
  through `stscl_to_cmos`. `tests/test_block.py` keeps it using every cell of `stscl/cell_registry.py`.
- **The flow:**
  - Our CLASS CORE LEF and its double-height SITE go in as `ADDITIONAL_SITES`; the placer puts our
    cells on the `stscl_dh` rows, which lie on the even kit rows.
  - The kit's own `pdn.tcl` lays the power grid (Metal1 followpins, TopMetal1/2 straps, via stacks),
    with no placement blockage.
  - `block/taps.tcl` puts a `stscl_tap` on every double row at the LU.b pitch, after the kit's `cut_rows`.
  - The kit's fill cells fill the single rows (its decaps are left out: they break M1.b, kit-notes).
  - `block/dont_touch.tcl` marks every STSCL net and our logic cells `dont_touch`, after connecting
    the supplies. The kit's clock tree is built on the CMOS clock net only (`CTS_ARGS -clk_nets clk_b`).
  - The detailed router runs up to ORFS's default 64 iterations (`DETAILED_ROUTE_END_ITERATION`; it stops
    when no violation is left: 11 with the 24-site stscl_to_cmos, where 10 left one Metal2 short on a cell's OBS). What it has not
    fixed is counted as router violations.
- **The checks** (`block/checks.tcl` in OpenROAD on `6_final.odb`):
  - check_placement;
  - every one of our cells with its bottom on an even row (the detailed placer does not check
    multi-height rails);
  - check_antennas;
  - check_power_grid on VDD and VSS;
  - the PDN's own shapes against our cells' drawn metal of every other net (`verify/pdn_overlap.py`:
    the router does not see inside our cells);
  - OpenSTA's slew / capacitance limits with our Liberty beside the kit's (typical 1.20 V), and its worst
    setup and hold slack at each Liberty corner of the specification that the kit has a Liberty for at
    the same supply and temperature (`flow/block_timing.py`: typical 1.20 V 25 C and fast 1.32 V -40 C;
    our cells share the kit cells' rails, so the 0.60 and 0.70 V corners have no partner; the routed
    netlist, its SDC and OpenRCX's parasitics). A negative slack at a timed corner is a row of the list
    and fails `tests/test_block.py`; the routed block under a copy of its SDC with a 1 ns clock fails
    setup at both corners (`tests/test_block.py`). The timing at each corner reads, after the routed
    design's own SDC, `block/nimble_block_signoff.sdc`: the specification's derates and design max
    transition / capacitance / fanout ([block]). The flow itself builds to `block/nimble_block.sdc`
    alone: given the sign-off lines too, OpenROAD-flow-scripts placed and routed the block otherwise,
    and that block's supply-current bench (`make block-supply`) then read 55 mV on one SFB4 XOR's output
    before a clock edge and no convergence, which was not followed up (a run beside this work, not
    committed). At each timed corner OpenSTA also reports the max slew, capacitance and fanout violators
    (those design limits and the Liberty files' pin limits: each corner with one is a row) and
    the rising clock's network latency at the kit flip-flops' CLK and at our flip-flops' CK
    (`tests/test_block_limits.py` reads both from a logged run). The tiles are not timed: their SDC's virtual clock
    launches no path (OpenSTA gives no finite slack, which `flow/block_timing.py` takes as an error,
    never a figure): a row of the list.
- **Sign-off on the merged GDS** (the flow's `6_final.gds`):
  - the kit's `run_drc.py --no_density` (full) and our NW.b1 check;
  - the kit's `run_lvs.py` against `write_cdl`'s netlist of the routed block with our hand-written
    CDL and the kit's. It runs flat, because our cells' two VSS rails meet only through the grid. It
    reads a copy of the merged GDS that keeps only the block's own pin labels: flat, the deck names a
    net from every cell label it passes (`A|clk`), and the block's ports would go missing. Each cell's
    labels are checked by its own sign-off and `verify/labels.py`. `tests/test_block.py` shows this
    LVS failing when two of the block's pins (clk, din) are exchanged.
- **Output:** `reports/block.md` (size, utilisation, cell counts, wirelength, router violations,
  pin-access time, every check, each step's time); what is not met is a `block ` row of the one list.
- **Time:** about 2.5 min on 2 cores (ORFS about 1 min, the merged DRC about 75 s, LVS about 10 s).

**CMOS logic launching into STSCL flip-flops.** Our flip-flops' clock comes from the CMOS clock through
`stscl_from_cmos` and STSCL buffers, so it reaches their CK about a microsecond after the CMOS edge
reaches a kit flip-flop's CLK: `reports/block.md` (`make block`, the run of this section's commit), rising
clock latency 0.3 / 949 ns (kit CLK / our CK) at typical 1.20 V 25 C and 0.2 / 938 ns at fast 1.32 V
-40 C. Data that a kit flip-flop launches on the same rising edge reaches an STSCL flip-flop's D after its
clock-to-Q and `stscl_from_cmos` (a few hundred ns at most): before that flip-flop's own edge, a hold
violation of several hundred ns that clock-tree synthesis tries to mend with hold buffers (a 4-bit counter
outside the project failed clock-tree synthesis this way: RSZ-0060, 127 hold buffers). So launch CMOS
data into STSCL flip-flops on the falling CMOS edge (half a period, 5000 ns at the specification's
100 kHz, covers the latency), or from an input port whose input delay covers it, as the block's `din`
does (1000 ns: hold slack 210 / 230 ns at the two corners, with the derates).

With the PDN-clean row (docs/row-architecture.md: the supply bands free of Metal2-Metal5, VBP on
tracks 7 and 11), the block passes every check: see `reports/block.md`. OpenSTA's slew limit at the
kit flip-flops' D pins (2.5 ns) is met since `stscl_to_cmos` drives Y through three inverters (its
edge about 0.2-1.2 ns at typical 1.2 V from 1 to 20 fF, was about 27 ns): 0 max-slew violations,
was 4. Under the sign-off SDC's design limit of 0.5 pF (the largest load our Liberty tables hold) the bias net
VBN, which reaches every cell of ours (0.63 pF), is over it at both timed corners: the three `block `
rows of the list. A bias net is no signal net; its limit is the replica bias's fan-out
(`reports/replica-bias.md`), which no Liberty pin of ours states yet.

## The tiler (issue 13)

`make tiles` (`flow/tiles.py`) is our own placer for a block of our cells as CLASS BLOCK macros
(`views/lef/nimble_tail_block.lef`), beside kit cells that OpenROAD places; OpenROAD routes what does not abut:
- **The block:** `tiles/nimble_tiles.v`, hand-written: an eight-stage ring oscillator of `stscl_mux2` stages used as
  buffers (S held low so Z = A; stage 1 takes stage 8's pair crossed, as `flow/proof_ring.py`'s ring), S / B held by
  `stscl_from_cmos` on the kit's `sg13g2_tielo`, a four-stage divider of `stscl_dff` in toggle connection (D <- Q_N,
  each clocked by the previous stage, the first by the ring), `stscl_to_cmos` and `sg13g2_buf_1` to the pin
  `div_out`, and the replica bias `stscl_bias` (I_SS into pin VBN, VREF a pin). The switchable capacitor bank of
  the proof is not drawn yet: the flow counts the ring's nodes no bank cell (`stscl_capbank*`) is on, and says so
  in the row `tiles capacitor bank`.
- **The tiler:** `PLAN` lists the row pairs bottom up, each with our instances left to right; `tile()` abuts them
  from the core's left edge, a `stscl_tap` before the first, after the last and wherever a run would pass
  `flow.abutment.run_limit()` (LU.b), and writes `build/tiles/placement.tcl`: every macro R0, FIRM, its bottom on an
  even kit row (a VSS / VDD / VSS pair), in the frame of the core's rows read back from the design. ORFS sources it as
  `MACRO_PLACEMENT_TCL` (`tiles/config.mk`); a plan that leaves an instance of ours out, or places one twice, is an error.
- **The flow** (the machinery of `make block`, shared in `flow/orfs_run.py`): the kit's own PDN recipe, unchanged;
  the rows are cut under our macros with no halo (`tiles/taps.tcl`), so the kit rows' Metal1 followpins end on our
  macros' rails, which abut each other (pdngen stops followpins at CLASS BLOCK macros; with the default 2.4 um halo
  they stopped short and `check_power_grid` found the macros unconnected). The STSCL nets are dont_touch
  (`block/dont_touch.tcl`).
- **The checks:** `block/checks.tcl` as for the block (check_placement, our cells on even row pairs, now also
  every one of ours FIRM, antennas, power grid), the placement in the routed database against the tiler's
  (`placement_problems()`), no two of our cells overlapping (`overlaps()`), the PDN overlap check, the kit's
  `run_drc.py --no_density` (full) and our NW.b1 check on the merged GDS, and the kit's `run_lvs.py` (flat, the
  block's own pin labels only) against `write_cdl`'s netlist with our hand-written CDL and the kit's; the labels
  of the extraction copy (`flow/tiles_labels.py`: Magic, netgen with the ring's nodes as pins).
- **Output:** `reports/tiles.md`; what is not met is a `tiles ` row of the one list. Today (`taskset -c 0,1 make tiles
  JOBS=2`, 180-212 s: ORFS about 85 s, the merged DRC 70-100 s, LVS 10 s): tiled region 56.64 x 30.24 um (4 row
  pairs), 15 macros of ours and 9 taps, 2 kit cells, 1018 um routed, 0 router violations, pin access 1-2 s, kit DRC
  0, NW.b1 0, LVS match, the extraction labels match, every check met but the capacitor bank (16 of 16 ring nodes
  without one: the one `tiles ` row).
  Two runs gave the same DEF (md5).

`tests/test_tiles.py` (155-222 s on 2 cores, `taskset -c 0,1`): the netlist holds every ring stage and DFF, the plan
abuts every run between taps within LU.b, the routed placement is the tiler's (every one of ours FIRM, on an even
row pair, no overlap), the committed report is what the flow gives and its misses are the `tiles ` rows; each check
fails on a damaged copy: a stage moved to an odd row (the row-pair check and the placement check), a stage left
PLACED (the FIRM check), two ring nets exchanged on one stage of the LVS netlist (a mismatch), a stage moved one
site into its neighbour (the overlap check), an instance left out of the plan, a bank cell on one node (the bank
count drops by that node's two legs); and the tiled extraction (below): netgen matches, VRING feeds each ring
node's load and nothing else, and fails on damaged copies (the labels n3 / n6 exchanged: the label check, which
compares the ring's nodes as pins, `flow/tiles_labels.py`, run by `make tiles`; the ring's boxes a row pair up: the
supply check).

## Ring-oscillator proof (issue 14)

`make proof-ring` (`python -m flow.proof_ring [--jobs N]`) runs 40 rings: eight stscl_mux2 stages used as
buffers (S held low so that Z = A, B held; stage 1 takes the last stage's pair crossed, the inversion,
no extra cell), plain and with SFB outputs drawn with 10, 3 and 2 tail units per follower (gamma_I 0.1,
0.33, 0.5: `stscl_mux2_sfb1_u10`, `_u3` and the sized `stscl_mux2_sfb1`), a capacitor bank of 10, 30,
100, 300 and 1000 fF on each leg of every stage's output, at 1 and 10 nA per stage, on the extracted
stscl_bias (flow.proof_supply's bench), tt 27 C, VDD 0.7 V. Measured: 2247 s wall, 72.6 CPU min with
`taskset -c 0,1 make proof-ring JOBS=2` (582 s with `JOBS=3` before the plain ring was the tiled one: its
ten points now take 3-8 min each); the aim of 15 min on 4 cores is not met (about 18 min of CPU per core
on 4): the row "ring proof wall time".
- **The plain ring is the tiled ring's extracted netlist** (`ring_netlist()`, the one function that makes the rings):
  `make tiles-extract` (`flow/tiles_extraction.py`) flattens `make tiles`' merged GDS, puts one label per net on
  each of our instances' pins (from the placement, the LEF and `tiles/nimble_tiles.v`; `make tiles` checks those
  labels: netgen with the ring's nodes as pins, `flow/tiles_labels.py`), extracts it with Magic as
  every cell (cthresh 0), matches it with netgen against the routed netlist (`write_cdl`) with our CDL and the kit's,
  adds the load wells' junction C and moves the VDD terminal of the devices inside the ring's stages to a node of
  its own, VRING (the netlist has no wire R: this only names whose supply current the proof counts; a check wants
  VRING on each ring node's load and nothing else). The kit fill cells' dummy GatPoly and uncontacted Activ are
  left out of that copy: Magic made each a node with no DC path (2635), and ngspice's transient failed. The ring
  then runs with its own routed wiring (C lines on a ring node 12.4-18.3 fF against 10.4 fF on the separately
  extracted cell's output), its own replica bias and S / B hold (`stscl_from_cmos` on the kit's tie cell), the
  divider's first DFF on its last stage, ngspice with KLU and a step of at most t_d / 300 (at t_d / 30 the
  transient failed at 10 nA 1000 fF, "timestep too small").
- **The SFB rings are still assembled from their extracted cells** (instanced eight times, on the extracted
  `stscl_bias`, S / B held by a tie cell of their kind): the tiler tiles the plain ring only (the `_u10` / `_u3`
  variants are not in the library's LEF / GDS), so gamma_d sets a routed plain ring against unrouted SFB rings:
  the row "proof ring SFB rings on tiled rings' extracted netlists" of `reports/not-yet-met.md`. The capacitor bank
  is ideal capacitors (the drawn bank is not yet there: the row "tiles capacitor bank").
- The gamma_I variants are drawn, not scaled: `flow.extraction.extracted_netlist("stscl_mux2_sfb1_u10")`
  builds `stscl.cell_registry.sfb_cell("stscl_mux2", 1, 10)` (the cell module's `draw(n, units)`, the
  drawing behind the KLayout library's `units`), extracts it like every cell and matches it with netgen
  against the family's CDL with its units filled in (both variants match uniquely). `make test` signs both
  off in the cells' batch (between tap cells, kit DRC main + maximal, NW.b1, kit LVS against the CDL their
  units give: `tests/test_cells.py`), runs Magic's DRC on them (`tests/test_magic_drc.py`) and the
  post-layout bench under the drive's name at tt 27 C and ss 125 C, 0.7 and 1.2 V
  (`tests/test_postlayout.py`): `_u10` is 23.52 x 7.56 um, `_u3` 10.08 x 7.56 um; they are not in
  `make cells`.
- Equal total current: the plain stage draws its reference current, an SFB stage (1 + units) times it,
  so the bias is fed I_total / (1 + units); the ring's measured current per stage is within 4 % of
  I_total (the report's I column; its PDP ratio is gamma_d at the measured currents).
- S and B are held by one more cell of the ring's kind (a tie on its own supply, its inputs at plain
  levels): an SFB ring swings at its followers' levels (VDD - V_GS), and S held by a source at plain
  levels lifts the select pair's common source above the data pair's, so the stage passes B (such a
  ring stood still).
- Per ring: the period T (two periods after three), t_d = T / 16 (the figure for gamma_d); per stage and
  edge the differential and single-ended delays (both average to T / 16 around the ring), each leg's
  middle crossing against its pair's zero crossing and the legs' 20-80 % times; the VDD charge per
  period and E = VDD I t_d (a stage switching at its full rate) against ln2 VDD V_SW C_L on the bank's C
  and on the bank's C plus the cell's own output C (`flow.pdp`). Beside gamma_d: eq. 7 re-derived from
  eq. 6 (the printed one has alpha / gamma_I where eq. 6 gives alpha gamma_I; the re-derived form is the
  one whose optimum is eqs. 8-9), the printed one, and eq. 9, with C_M the SFB core node's C
  (`flow.output_cap`, 17.6-18.6 fF) and n the follower's slope factor at its I_B (`sizing.slope`, 1.25).

Measured (`reports/proof-ring.md`), gamma_d at 10 nA per stage (at 1 nA within 0.1 of it, gamma_I 0.1 aside):

| gamma_I | 10 fF | 30 fF | 100 fF | 300 fF | 1000 fF |
|---|---|---|---|---|---|
| 0.1 | 0.126 | 0.212 | 0.463 | 0.825 | 1.363 |
| 0.33 | 0.349 | 0.529 | 0.819 | 1.205 | 1.596 |
| 0.5 | 0.451 | 0.621 | 0.886 | 1.233 | 1.508 |

(The plain ring tiled: its t_d 0.4 % longer at 1000 fF than the assembled cells' ring, 17 % at 10 fF,
where its wiring weighs most; gamma_d at 10 fF rose from 0.114-0.407 to 0.126-0.451.)

The SFB stage is slower than the plain one at equal current up to 100 fF and faster from 300 fF
(gamma_I 0.33 / 0.5); issue 11's aim (faster from 100 fF) is not met: six rows of the list. Eq. 7 runs
below the measurement (1.02-1.13 at 1000 fF): there the plain stage is 1.13 x eq. 6's delay (its node's
own C, its wiring and the next input) and the SFB 0.76-0.93 x (0.93-1.10 x with n = 1: a follower's source
conductance is I_B / U_T); the report lists the other differences. The SFB's falling leg slews (up to
3.4 x its rising edge) and crosses its middle up to 1.42 t_d after the pair's zero crossing, after the
next stage has switched: the next stage, a differential pair, sees the zero crossing. Energy: the plain
stage is 1.08-1.14 x ln2 VDD V_SW C on bank + the cell's own C (the tiled ring's wiring is not in that
floor); the SFB stages 0.71-0.84 x ln2 VDD V_SW C_L at
1000 fF (below the plain floor, as `reports/pdp.md` found for the buffer). At 1 nA the gamma_I 0.1 ring
(its bias fed 91 pA) stands still at every bank: its current falls from 1.04 to 0.10 nA per stage after
the start and the legs lose their swing; not yet explained (five rows of the list).

`tests/test_proof_ring.py` (276 s on 2 cores, `taskset -c 0,1`: the tiled plain ring's 10 nA 10 fF run is
most of it; 26-39 s with the assembled ring; when build/tiles is missing, the tiler, ORFS and its checks run
first, about 90 s) checks that the report records the sha256 of today's inputs (the six extracted netlists,
the tiled block's among them, in canonical form, sizing.json, the flow, flow/output_cap.py, sizing/slope.py,
flow/tiles_extraction.py and the bench), re-simulates the plain and the gamma_I 0.5 ring at 10 nA 10 fF against
the report (within 1 %: period, delays, leg times, current, gamma_d), checks that the `proof ring` rows of
the list are those the report's gamma_d table gives, and that the re-derived eq. 7 peaks at eqs. 8 / 9
while the printed one does not; each check is also run on a damaged copy (a netlist C, the digest, a
reported t_d and gamma_d, the list without the SFB rings' tiling row, a gamma_d moved across 1) and must fail.
## The damage suite (issue 15)

`make damage` (`python -m flow.damage [--seed N] [--jobs N] [--per-kind N] [--kind KIND]`; `tests/test_damage.py` runs it at the
default seed in `make test`) damages copies of every cell of `stscl/cell_registry.py` (build/damage/;
the sources are never touched), from a seed: one Cont or Via removed, one shape of a random layer
moved toward its nearest neighbour to a random gap below that layer's spacing rule (the kit names
of `stscl/rules.py`), two pin labels of different nets swapped, one signal pin label and one supply
or bias pin label moved off its shape; and the named forms (a spacing cut one grid step under M1.b,
the only contact of a node removed, an inner node cut, MUX2's inputs swapped, a signal label and a
supply label off their shapes, and the two escapes the suite found, below); and on every cell that
has a CDL the CDL damages LVS alone must fail ("LVS: what each setup compares", above). Every copy goes
through the kit DRC (full) + NW.b1, the kit LVS against its LVS reference (its CDL bound to the
specification's port order), the label check and (tap, fill) the rail DC test, batched: all copies
of a batch between tap cells, placed apart in one GDS, one kit DRC run and one kit LVS run (the
CDL's top instantiates each copy's subckt renamed to its key, the layout's labels carry the same
prefix; each unmatched device, net and pin of the `.lvsdb`, and each top port whose layout net
carries another name, mapped back to its copy by name or place; a finding on several copies, the
VSS net they share, is no copy's: the copies owning none are run again in one batch, and alone if that
one has such a finding too). Magic + netgen runs on what those pass and on every CDL damage (one
extraction of the good cell, netgen against each damaged CDL). A damage no check catches fails the suite unless `verify/connectivity.py` proves it harmless
(the copy's shapes form the same nets as the good cell's: a removed cut that was one of several).
The kit's `.lvsdb` is read with KLayout's own `LayoutVsSchematic` / `NetlistCrossReference`
(klayout.db, the kit's tool), the kit DRC's `.lyrdb` markers as XML, and every geometric step
(sweeps, separation checks, XORs) is a klayout.db `Region` operation; `verify/connectivity.py` groups
merged polygons by overlap (a union-find, as `verify/rail_dc.py` does) because the proof compares
nets as sets of shapes, not as device terminals.
Seed 15: 695 copies (31 good, 413 random damages, 8 named, 243 CDL damages), no problem, in 128 s
(`taskset -c 2-5 build/venv/bin/python -m flow.damage --jobs 4` on fa77178 with issue 22's changes, two
other cores busy with a CI run; before the CDL damages, 452 copies took 166 s on 2 cores inside
`tests/test_damage.py`). `reports/damage.md`: the counts per kind and
check, the named forms, every escape with its reason. `--kind KIND` (repeatable) runs the good copies
and the damages of those kinds alone (the same copies and keys as the whole run; every check; no
report written). No option leaves a check out: what the suite does without its label check is shown
on a copy of the repository with `tests/planted/damage_without_label_check.patch` applied (the label
check taken out of `flow/damage.py`'s run). On seed 15 the whole suite there
(`build/venv/bin/python tests/planted.py damage_without_label_check.patch -- python -m flow.damage --jobs 2`,
309 s on 2 cores, `taskset -c 4,5`, shared with another test run) exits 1 with 87 escapes: 73 supply or
bias labels off their shapes, 4 fill cells' VDD / VSS labels swapped, 3 DFF clock labels (CK, CK_N) off
their shapes, 7 removed cuts
(Cont, Via1, Via2) that leave the shapes of one label on two nets; and the named buf_vss_off and
vbn_track_cut escape, mux2_s_off is not caught by the label check it must fail.
`tests/test_damage.py` runs the same copy on one label damage of each kind per cell (`--per-kind 1
--kind label_swap --kind signal_shift --kind supply_shift`: the 31 good copies, 89 label damages and
the three named label forms, 59 s on 2 cores): it must exit 1, each escape must be a damage the whole
run drew and only its label check caught, each of those must escape but what Magic + netgen then
catches (none on seed 15: 30 escapes, 27 of them supply labels), and buf_vss_off must escape.

The label check (`verify/labels.py`, `tests/test_labels.py` over every cell) was added for this
suite: LVS names a net from any of its labels, so a VSS label moved off the bottom rail while the
top rail still says VSS (or a DFF's second VDD, a second VBN track) passes the kit LVS; the check
wants every label on a drawn shape and a pin shape of its layer, and VDD / VSS / VBN / VBP on the
rails and tracks the row architecture gives them (`stscl/row.py`).

Two random contact damages escaped every check at first, and each got a rule: a Via2 removed
under a VBN track cut that track from its twin (it keeps its VBN label; LVS names the net from the
other track and passes): the label check now wants the labels of one name on one net of the cell
(`verify/connectivity.py`; VSS aside, whose rails the substrate joins); the tap's one ntap contact
removed left its ntap and well floating (no device, so no LVS): the rail DC test now wants every
tap strip tied to its rail and every well of a tap cell to VDD. Both are named forms of the suite.

## Planted bugs

A check is shown failing on broken product code by breaking a copy, never the product: no flow has an
option that turns a check off. Each planted bug is a unified diff under `tests/planted/` whose first
lines say it is a deliberate test bug and what it breaks; `tests/planted.py` copies the working tree
(all but `.git` and `build/`) into a temporary folder, links into the copy's `build/` only the folders
a test names as read (`build/extract` for the Liberty bench), applies the patch with
`patch -p1 --fuzz=0` (one that does not apply exactly is an error) and runs a command or a function
there in a subprocess (`python tests/planted.py PATCH [--reads NAME] -- CMD ...` from a shell).
`tests/test_planted.py` checks that every patch says so, applies, and is applied by a test, and that
the helper refuses a patch without the words, one that does not apply exactly, and one outside the
copied tree.

| patch | what it breaks | the test that must see it fail |
|---|---|---|
| `damage_without_label_check.patch` | the damage suite without its label check | `tests/test_damage.py`: the suite exits 1 with escapes (above) |
| `abutment_drops_a_kit_cell.patch`, `abutment_drops_a_cell_of_ours.patch`, `abutment_drops_an_orientation.patch` | the abutment arrays' enumeration leaves out sg13g2_xor2_1, stscl_bias, or R180 | `tests/test_cells.py`: the enumeration tests raise AssertionError there |
| `to_cmos_without_edge_bridge.patch`, `frame_fill_well_without_reach.patch`, `frame_without_vss_psd.patch`, `frame_fill_well_without_psd_band.patch` | the fixes of the four hidden-placement findings (NW.b1, NW.a, pSD.k, pSD.b) reverted | `tests/test_cells.py`: the cell drawn there fails the array's check by that rule and the edge rules |
| `liberty_no_refinement.patch` | stscl_to_cmos's sharp edge run coarse only | `tests/test_liberty.py`: the run fails with "still has a step" |
| `magic_script_error.patch` | Magic's script prints an error line (Magic still exits 0) | `tests/test_extraction.py`: extract() raises and leaves no netlist |
| `pcell_refusal_raises.patch` | a refused PCell placement raises its ParameterErrors out of produce (KLayout names the placement '') | `tests/test_klayout_library.py`: the GDS written does not read back ("Empty cell name") |

## Checks at their edges, garbled inputs, min and max, reports kept current (issues 28, 29)

Every gate has cases on synthetic inputs to its verdict function (no simulation; each file runs in a
few seconds): a case just past its limit on each side and of each kind fails, one just inside passes,
at the specification's value (limit x (1 +- 1e-6), or the next step of what the report stores); where a
check runs over cells, corners, outputs, vectors, tails, nets, layers, rules or windows, one item fails
while the rest pass, for each side and each term of the verdict.

| file | gates |
|---|---|
| `tests/test_edges_cells.py` | PDP (`flow/pdp.py`, at and below `pdp_from`), output C (`flow/output_cap.py`), area over floor (`flow/area_report.py` `over_floor`), tail current and gamma_I both sides and one tail of many (`flow/tail_current.py`), the Liberty re-simulation (`flow/liberty_resim.py`), the toggle rate and its re-simulation (`flow/toggle_bench.py`, `flow/toggle_rate.py`), pin access (`flow/lef_bench.py`) |
| `tests/test_edges_block.py` | the routed block's verdict (placement, antennas, power grid VDD alone and VSS alone, router, PDN overlap, DRC, NW.b1, LVS, max slew, max capacitance, setup and hold at each corner alone), `verify/pdn_overlap.py`, `verify/row_pdn.py`, block-supply's and proof-supply's figures (swing, rail, settling, convergence of one kit cell among the others) |
| `tests/test_edges_bias.py` | the replica bias (every corner alone, each side of the window and 4 n U_T, the fan-out), the converters (every term at one point alone), `flow/postlayout.py` `check` (one vector of many, one output of two), the PVT rerun agreement, Magic's DRC count (one rule among zeros, two rules), the 1 % settling gates of the toggle-rate and Liberty benches |

Reading those edges found one hole, now closed: OpenSTA printed slacks to 3 decimals, so a slack of
-0.4 ps read as -0.000 and passed; `flow/block_timing.py` has it print 9 (`DIGITS`). One meaning
changed: the replica bias's fan-out is now the largest N below which no N misses (a smaller N that
misses caps the claim; today every N passes, 0.1-2.2 %, and the stated fan-out is unchanged).

Each worst, least or greatest value that is judged, reported or written has a test on unequal inputs
in both orders that fails when min and max change places, the figure read back from the text the
module writes (Liberty, report): `tests/test_min_max.py` (Liberty writer and characterisation, Verilog
delays, datasheets, supply delay, ring proof, Magic's node resistance; the committed Liberty files'
max_transition / max_capacitance and the ring report's notes recomputed from their own tables),
`tests/test_min_max_cells.py` (Liberty re-simulation, toggle bench, PDP, pin access),
`tests/test_min_max_bias.py` (replica bias, converters, post-layout, PVT report) and
`tests/test_garbled_block.py` (proof-supply and block-supply). Each was shown failing on scratch copies
of the tree with each reduction swapped (runs beside this work, not part of `make test`).

A driver whose input is missing, cut short or garbled fails and names what is missing, never a pass:
`tests/test_garbled_inputs.py` (the kit DRC: one merged full report, each deck log with its completion
line, a report that parses and lists its rules, no error line in the kit's log beyond its verdict, the
verdict agreeing with the report, exit 0 only when clean and 1 only with violations, from a real run
trimmed into `tests/cases/drc_run/`; the kit LVS: a match only where Status, Outcome, Errors, the
congratulation and the absence of an ERROR line agree, from `tests/cases/kit_lvs/`; our NW.b1 report:
its category and items section), `tests/test_garbled_block.py` (PDN shapes and placement files,
`verify/row_pdn.py`, the ORFS report, route log, timing JSON and stage logs, OpenSTA's slacks),
`tests/test_lef.py` (an empty LEF, one cut before its first MACRO, one with no macro) and
`tests/test_edges_bias.py` (Magic's DRC output without its count line, or with an error line).

Reports kept current: `reports/bias-coupling.md` equals what `make bias-coupling` writes from today's
extraction against its baseline; `reports/extraction.md`'s table equals today's extraction read back
from `build/extract/` (`flow.extraction.read_back`: no Magic or netgen run again; the times and the
klayout-pex section are not compared); `reports/sizing.md` and `reports/replica-bias.md` (with
`sizing/replica_bias.json`) equal a rerun written into a temporary folder; `reports/converters.md` and
`views/verilog/stscl_delays.vh` record the sha256 of their inputs (netlists, sizing.json, the bench's
source; the converters also the kit's stdcell netlist and Liberty; the .vh's in
`reports/verilog-delays.md`, since `flow/pvt.py` hashes every file of `views/verilog`) and a test
recomputes it (their benches take 208 s and 231 s on 2 cores: too long to rerun in `make test`).

## Figures not yet met

`reports/not-yet-met.md` is the one list of figures not yet met (a corner that fails, a limit not
reached, a view not written): figure, where measured, what is missing, issue. `make test` prints it
at its end (`conftest.py`); no test is skipped or xfailed instead. The PVT grid's failing points are
rows there (written by `make pvt`); `tests/test_pvt.py` fails on a failing point not listed and on a
listed point that passes, and checks that `reports/pvt.md` is the report of a full `make pvt` run
of the current extracted cells, sizing and models (it records their sha256). A run that fails (an
ngspice error or time-out, the extraction, the model) is no point and no row: once the other points
finish, `make postlayout` and `make pvt` stop (exit 2) with a line naming every such run and write
nothing (`flow/postlayout.py` RunsFailed; `tests/test_pvt.py` shows it on a garbled netlist and on a
real point given a time-out of 1 s, and that the old way, a failed point, does not stop the run).

`make test`'s time. CI's budget is 60 min on 2 cores. Each run below is `CI=true HOME=<an empty folder>
taskset -c <two cores> bash .ci/run` in a fresh clone of the commit named, set-up included, on this 8-core
machine with other jobs (regenerations, other such runs) on the other cores:

| commit | what it has | tests | time |
|---|---|---|---|
| 586cfbe | before issue 21: one pytest process, ngspice on two threads | 1523 passed | 84 min 16 s |
| f87fdcc | one ngspice thread per run | 1564 passed, 2 failed (reports made stale by the change) | 75 min 29 s |
| f656529 | + pytest-xdist: the modules side by side on two workers | 1592 passed, 2 failed (the same) | 58 min 58 s |
| af9ed09 | + the crossed converter on its first run alone, the stale reports regenerated | 1601 passed | 54 min 14 s |
| c146c2a | + the converters checked with Y's edge resolved at 1.2 V only | 1600 passed, 1 failed (a race in the test of the run-folder wait, fixed next) | 44 min 57 s |
| a870f12 | + the LVS damages on every cell (issue 22), the level plan (23), the specification, the block timed at its corners (25) | 1647 passed | 51 min 27 s |
| 62c199c | + the PCell range walk (26) | 1674 passed | 51 min 7 s |
| ce10ccc | + the rest of issue 26, every limit at its edge (28), min / max, garbled inputs, reports kept current (29), the sign-off SDC and the Liberty files from the specification (25) | 2049 passed | 39 min 39 s |

The full PVT grid (2730 points) took 1460 s on 2 workers pinned to 2 cores (ngspice on two threads), too
much beside the rest of `make test`; so
`tests/test_pvt.py` runs every cell at the grid's worst corners only (390 points), chosen from the
measured margins: for every cell and current, the column (corner, temperature, VDD) of its lowest
margin over 4 n U_T and of its lowest margin among the points it passes. Today: at 10 nA ff 125 C
0.6/0.7/1.2 V, sf -40 C 0.6 V, fs 125 C 0.6 V, tt -40 C 0.6 V (stscl_to_cmos, whose margin is the
same at every 0.6 V point); at 1 nA ff 125 C 0.6 V, fs 125 C 0.6/0.7/1.2 V, fs 85 C 0.6 V,
ss -40 C 0.6 V, tt -40 C 0.6 V, tt 125 C 0.7/1.2 V (the reasons: `tests/test_pvt.py`). A test keeps that list
equal to what the current `reports/pvt.md` gives (update it after a `make pvt` that moves it).

## Notes

- The kit deck cannot see NW.b1 on a bulk-drain load (its connectivity shorts source and
  drain through the channel); `verify/nwb1.drc` is run beside it, never instead of it. Its rule
  value is NW_b1 of the kit's `sg13g2_tech_default.json` under `$PDK_ROOT`, and nothing else: no
  option sets it, and PDK_ROOT unset or a rule file missing, garbled or without a positive NW_b1
  stops the run with an error (`verify/test_nwb1.py`, on made-up PDK_ROOT folders).
- Reference papers: `../shared/refs/`; measured kit and tool facts: `../shared/kit-notes.md`.
- ngspice runs: every deck goes through `verify/ngspice_deck.py` (`ngspice -b`; `sizing/spice.py` calls it)
  or `verify/ngspice_pipe.py` (`ngspice -p` sessions), and both take the run folder's `.spiceinit` from
  `verify/ngspice_run.py`: the kit's, then `set num_threads=1`. ngspice 45 otherwise runs every deck on two
  OpenMP threads, and OMP_NUM_THREADS=1 does not change that. Each run claims its folder (a second run of the
  same process in it at the same time is refused; a run of another process, a test module beside this one,
  waits until it is free), and each flow names the folders of its parallel points by the coordinates
  that tell them apart (`build/postlayout/<cell>/<corner>_<temp>C_<vdd>V_<I_SS>nA_<step>us`, `build/sizing/<deck>/`,
  `build/pdp/<cell>/<corner>_<temp>C_<vdd>V_<C_L>fF`, ...). An ngspice run that outlasts its time-out raises
  `ngspice_run.TimeOut`, naming the run; it stays in seconds: ngspice 45 does not take SPICE's transient
  iteration limit (`.option itl5` prints "option itl5 is currently unsupported"). `tests/test_ngspice_runs.py`
  reads each runner's ngspice process in /proc (`Threads: 1`; 2 here with the line left out), scans flow/ sizing/ verify/
  stscl/ for any other start of ngspice, and checks each grid's folders. One small measurement (an NMOS
  inverter, `tran 1n 30u`, pinned to cores 2-3): 2.0 s on one thread, 3.8-4.0 s on two. The run times given
  elsewhere in this README were measured with two threads per ngspice process and are not re-measured.
