# nimble-tail: the map of the flow. Every target names what it reads and what it writes.
# Fresh machine:  make        (set-up + the whole library)
#                 make test   (every check)
SHELL   := /bin/bash
PY      := build/venv/bin/python
VENV    := build/venv/.installed
KPEX    := build/kpex-venv/bin/kpex
export PYTHONPATH := $(CURDIR)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_WAIT_POLICY := passive
# one string hash for every process (set and dict order of str keys): runs repeat, and make test's pytest-xdist
# workers collect the same tests in the same order
export PYTHONHASHSEED := 0

.PHONY: lef lef-bench block tiles tiles-extract liberty-resim
.PHONY: all tools setup sizing replica-bias converters primitives signoff cells abutment row-check bias-coupling kit-xor views verilog verilog-models docs reports test clean liberty liberty-bench toggle-rate datasheets

all: setup primitives

# --- tools: what no registry serves (the kit under $PDK_ROOT, OpenROAD-flow-scripts at $FLOW_HOME, $PYTHON_EXE,
#     the programs on the PATH, Python 3.12 for klayout-pex) -> a line each, or one line naming what is missing
#     (.ci/check-tools; CI installs the Debian packages of .ci/debian-packages first: .ci/install-debian)
tools:
	bash .ci/check-tools

# --- set-up: the tools checked, the Python the project imports, in build/venv (reads requirements.txt)
setup: tools $(VENV) $(KPEX)
# klayout-pex (the extraction cross-check) runs in a Python 3.12 venv of its own: build/kpex-venv
$(KPEX): $(VENV)
	$(PY) -c "from verify.pex_crosscheck import ensure_kpex; ensure_kpex()"
$(VENV): requirements.txt
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set (the folder holding ihp-sg13g2)"; exit 1; }
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

# --- sizing from simulation: ngspice on the kit models -> sizing/sizing.json, reports/sizing.md
sizing: $(VENV)
	$(PY) -m sizing.run

# --- replica bias DC test: cdl/cells/stscl_bias.cdl + stscl_buf.cdl on ngspice, every corner
#     -> sizing/replica_bias.json, reports/replica-bias.md (swing held, fan-out)
replica-bias: $(VENV)
	$(PY) -m sizing.replica_bias

# --- level converters: cdl/cells/stscl_to_cmos.cdl, stscl_from_cmos.cdl + the kit's sg13g2_inv_1
#     netlist on ngspice, every corner -> reports/converters.md
converters: $(VENV)
	$(PY) -m sizing.converters

# --- library: stscl/ + sizing/sizing.json -> build/library/nimble_tail.gds (every cell),
#     build/primitives/<name>/<name>.gds (every primitive in its sign-off frame)
primitives: $(VENV)
	$(PY) -m flow.build

# --- sign-off: kit run_drc.py (full), our NW.b1 check, kit run_lvs.py vs cdl/ -> one line each (every primitive in its
#     frame, 40 um apart in one GDS: one run of each check, build/primitives/batch/; --each: each alone)
signoff: $(VENV)
	$(PY) -m flow.signoff

# --- cells: stscl/cells/ + cdl/cells/ -> build/cells/batch/ (every cell between tap cells, 40 um apart in one GDS:
#     one kit DRC, NW.b1 and kit LVS run, each finding mapped to its cell: flow/batch_signoff.py), reports/cell-signoff.md
#     (`python -m flow.cell_signoff --each`: each cell alone in build/cells/<name>/)
cells: $(VENV)
	$(PY) -m flow.cell_signoff

# --- abutment arrays: stscl/cells/ + the kit's sg13g2_stdcell GDS/LEF -> build/abutment/{kit,ours,gaps}/ ;
#     every edge profile of ours beside every kit cell edge, every other profile and every filler; kit DRC, NW.b1
abutment: $(VENV)
	$(PY) -m flow.abutment

# --- row check: build/library/nimble_tail.gds -> no Metal2-Metal5 in a rail's PDN via-stack band, bias pins on
#     free Metal3 tracks, no horizontal Metal4, signal pins on Metal2 tracks over two free Metal3 tracks
#     (verify/row_pdn.py; also in make test: tests/test_row_pdn.py)
row-check: primitives
	$(PY) -m verify.row_pdn

# --- bias coupling: build/extract/<cell>/<cell>.spice (make extract) + tests/cases/bias_coupling_main.json (the
#     baseline) -> reports/bias-coupling.md: each signal net's extracted C to VBN and VBP, baseline -> today,
#     larger figures marked (BEFORE=<another build/extract>: printed against that instead, nothing written)
bias-coupling: $(VENV)
	$(PY) -m flow.bias_coupling $(if $(BEFORE),--before $(BEFORE),--out reports/bias-coupling.md)

# --- no cell equal to a kit cell: XOR of Activ, GatPoly, Metal1 against sg13g2_stdcell
kit-xor: $(VENV)
	$(PY) -m flow.kit_xor

# --- extract: stscl/cells/ + cdl/cells/ -> build/extract/<name>/ (each cell between tap cells: Magic
#     netlists with parasitic C, netgen LVS vs the CDL, NWell junction C added: <name>_sim.spice),
#     klayout-pex cross-check (build/kpex-venv, made if missing) -> reports/extraction.md
extract: $(VENV)
	$(PY) -m flow.extraction

# --- post-extraction check: build/extract/<cell>/<cell>_sim.spice (made by `make extract`'s flow if
#     missing or stale) of every logic cell + the extracted stscl_bias, ngspice at tt 27 C / ss 125 C,
#     VDD 0.7 / 1.2 V, against views/verilog models (Icarus) -> reports/postlayout.md
.PHONY: spec level-plan postlayout faults damage pvt tail-current output-cap pdp supply-delay proof-supply block-supply proof-ring
postlayout: $(VENV)
	$(PY) -m flow.postlayout

# --- PVT grid: the same bench (extracted cells on the extracted bias, Verilog models) over tt/ss/ff/sf/fs x
#     VDD 0.6/0.7/1.2 V, at I_SS 10 nA (-40/27/125 C) and 1 nA (-40/27/85/125 C); 4nU_T from sizing/limits.py
#     (cached in build/limits) -> reports/pvt.md, the pvt rows of reports/not-yet-met.md, build/pvt/*.png
pvt: $(VENV)
	$(PY) -m flow.pvt $(if $(JOBS),--jobs $(JOBS))

# --- tail currents: every tail of build/extract/<cell>/<cell>_sim.spice (made if missing or stale) on the extracted
#     stscl_bias fed one I_SS, DC over tt/ss/ff x VDD 0.5-1.2 V at 27 C (+-10 % of stated) and at -40 / 125 C (stated)
#     -> reports/tail-current.md, the "tail " rows of reports/not-yet-met.md, build/tail_current/tail_vs_vdd.png
tail-current: $(VENV)
	$(PY) -m flow.tail_current $(if $(JOBS),--jobs $(JOBS))

# --- self-load: build/extract/<cell>/<cell>_sim.spice -> per output (and SFB core node) wire, well junction and device C
#     (AC at tt 27 C 0.7 V), the junction model's note -> reports/output-cap.md, the "output C " rows of reports/not-yet-met.md
output-cap: $(VENV)
	$(PY) -m flow.output_cap $(if $(JOBS),--jobs $(JOBS))

# --- energy per transition: build/extract/stscl_buf{,_sfb1,_sfb2,_sfb4}_sim.spice on the extracted bias, C_L 10-300 fF,
#     tt 27 C 0.7 V, against ln2 VDD V_SW C_L -> reports/pdp.md, the "pdp " rows of reports/not-yet-met.md, build/pdp/pdp.png
pdp: $(VENV)
	$(PY) -m flow.pdp $(if $(JOBS),--jobs $(JOBS))

# --- delay over the supply: build/extract/stscl_buf_sim.spice on the extracted bias, 10 fF, VDD 0.5-1.2 V at tt/ss/ff
#     27 C (flow.pdp's bench) -> reports/supply-delay.md, the "supply delay " rows of reports/not-yet-met.md,
#     build/supply_delay/delay_vs_vdd.png
supply-delay: $(VENV)
	$(PY) -m flow.supply_delay $(if $(JOBS),--jobs $(JOBS))

# --- supply current beside the kit (issue 14): build/extract/stscl_{buf,mux2,dlatch}{,_sfb1}_sim.spice (made if missing or
#     stale) on the extracted stscl_bias at VDD 0.7 / 1.2 V beside the kit's sg13g2_buf_1 / mux2_1 / dlhq_1 (its own netlist
#     under $PDK_ROOT, 1.2 V), 250 kHz, tt 27 C: I_pp and di/dt of each cell's own VDD source, each again at a quarter of the
#     step -> reports/proof-supply.md (its routed block's section, make block-supply's, kept), build/proof_supply/<cell>.png
proof-supply: $(VENV)
	$(PY) -m flow.proof_supply $(if $(JOBS),--jobs $(JOBS))

# --- supply current of the routed block (issue 14): build/block/checks/nimble_block_top.cdl (write_cdl) and
#     build/block/orfs/.../6_final.spef (OpenRCX) of `make block` (routed by `python -m flow.block --no-write` if
#     missing), build/extract/<cell>/<cell>_sim.spice of our cells in it, the kit's sg13g2_stdcell netlist: the
#     block at 1.2 V, tt 27 C, clk / din / sel at proof-supply's rate, our cells' VDD pins on one source and the
#     kit cells' on another (flow/block_spice.py), CMOS windows at 2 ps and again at four times the step (runs whose
#     deck is unchanged are not run again: build/block_supply/<run>/)
#     -> the routed block's section of reports/proof-supply.md, the "supply current routed block" rows of
#     reports/not-yet-met.md, build/block_supply/block.png
block-supply: $(VENV)
	$(PY) -m flow.block_supply $(if $(JOBS),--jobs $(JOBS))

# --- the ring-oscillator proof (issue 14): build/tiles/extract/nimble_tiles_sim.spice (the tiled ring, make tiles-extract),
#     build/extract/stscl_mux2_sfb1{_u10,_u3,}_sim.spice (the SFB variants drawn with 10 / 3 / 2 tail units per follower:
#     gamma_I 0.1 / 0.33 / 0.5), stscl_mux2_sim.spice and stscl_bias_sim.spice (made if missing or stale), eight-stage rings of
#     MUX2-as-buffer stages (flow/proof_ring.py ring_netlist: the plain ring the tiled block's, the SFB rings their extracted
#     cells instanced), C_L 10-1000 fF per node, 1 and 10 nA per stage, tt 27 C 0.7 V: stage delay, gamma_d beside
#     eqs. 7 / 9 (C_M and n from flow/output_cap.py, sizing/slope.py), energy per transition against ln2 VDD V_SW C_L
#     -> reports/proof-ring.md, the "proof ring " rows of reports/not-yet-met.md, build/proof_ring/{gamma_d,stage_delay,energy}.png
proof-ring: $(VENV)
	$(PY) -m flow.proof_ring $(if $(JOBS),--jobs $(JOBS))

# --- the specification: spec/nimble_tail.toml -> docs/specification.md (flow/spec_page.py); every check reads its
#     limits there or is checked against it (tests/test_spec.py)
spec: $(VENV)
	$(PY) -m flow.spec_page

# --- the SFB level plan (issue 23): build/extract/ (the SFB drives, stscl_bias, stscl_buf) + sizing/sizing.json, DC operating
#     points at every corner and temperature at 0.7 and 1.2 V, the stscl_buf tail's knee, the lowest VDD
#     (flow/level_plan.py) -> docs/level-plan.md, docs/level-plan.png
level-plan: $(VENV)
	$(PY) -m flow.level_plan $(if $(JOBS),--jobs $(JOBS))

# --- the four named layout faults: damaged copies under build/faults/ through kit DRC + NW.b1, kit LVS,
#     Magic + netgen and the post-extraction simulation -> reports/faults.md
faults: $(VENV)
	$(PY) -m flow.faults

# --- the seeded random damage suite: stscl/ (every cell of stscl/cell_registry.py) + cdl/cells/ + spec/nimble_tail.toml
#     (the port order LVS binds each CDL to) + the kit's LVS deck and netgen setup (their W / L tolerances) -> damaged
#     copies (a cut removed, a shape moved below its spacing rule, pin labels swapped or moved off their shapes, the named
#     forms, and on every cell with a CDL a device's W or L just past / inside each LVS setup's tolerance and two .SUBCKT
#     ports exchanged) batched in build/damage/{geometry,labels,netlist}/ through kit DRC + NW.b1, kit LVS, the label
#     check (verify/labels.py), the rail DC test, Magic + netgen on what those pass and on every CDL damage
#     -> reports/damage.md (default seed only); exit 1 if a damage escapes without a proof that it is harmless
#     (verify/connectivity.py) or a CDL damage does not fail exactly the LVS setups its form names
damage: $(VENV)
	$(PY) -m flow.damage $(if $(SEED),--seed $(SEED)) $(if $(JOBS),--jobs $(JOBS))

# --- views: stscl/row.py -> views/lef/stscl_site.lef; the Verilog models and their delays (make verilog-models,
#     make verilog); the cell LEF (make lef); the Liberty files (make liberty) and their re-simulated arcs (make liberty-resim); the datasheets (make datasheets)
views: $(VENV) verilog-models verilog lef
	$(PY) -m flow.site_lef views/lef/stscl_site.lef
	$(PY) -m flow.liberty $(if $(JOBS),--jobs $(JOBS))
	$(PY) -m flow.liberty_resim $(if $(JOBS),--jobs $(JOBS))
	$(PY) -m flow.toggle_rate --if-stale $(if $(JOBS),--jobs $(JOBS))
	$(PY) -m flow.datasheet

# --- lef: build/library/nimble_tail.gds (made by flow.build if missing), stscl/cell_registry.py, cdl/cells/ (ports),
#     views/verilog/<cell>.v (directions), stscl/row.py (site) -> views/lef/nimble_tail.lef (CLASS CORE on SITE stscl_dh),
#     views/lef/nimble_tail_block.lef (the same macros, CLASS BLOCK): flow/lef_abstract.py reads, flow/lef_write.py writes
lef: $(VENV)
	$(PY) -m flow.lef

# --- lef-bench: views/lef/nimble_tail.lef + the kit's sg13g2_tech.lef / sg13g2_stdcell.lef in OpenROAD, one instance of each
#     master on an even row, the detailed router's pin_access timed per master (a benchmark, not a test; the aim: under 2 s)
#     -> reports/lef-pin-access.md, the "lef pin access " rows of reports/not-yet-met.md; runs in build/lef_bench/<master>/
lef-bench: $(VENV)
	$(PY) -m flow.lef_bench $(if $(JOBS),--jobs $(JOBS))

# --- liberty: build/extract/<cell>/<cell>_sim.spice (made if missing or stale) of every logic cell and stscl_bias,
#     ngspice at the five corners (flow/liberty_char.py on flow/liberty_bench.py, one open ngspice session per task,
#     --jobs at a time), written with liberty-parser (flow/liberty_write.py), each recording the sha256 of its inputs
#     (flow/liberty_inputs.py) -> views/lib/nimble_tail_<corner>.lib; per-task results in build/liberty/results/
liberty: $(VENV)
	$(PY) -m flow.liberty $(if $(JOBS),--jobs $(JOBS))

# --- liberty-resim: views/lib + build/extract (made if missing or stale): one arc per logic cell re-simulated with
#     the extracted stscl_bias (flow/liberty_resim.py) -> the "liberty resim " rows of reports/not-yet-met.md
liberty-resim: $(VENV)
	$(PY) -m flow.liberty_resim $(if $(JOBS),--jobs $(JOBS))

# --- liberty-bench: the wall time of the whole characterisation (the aim: at most 10 min on 8 cores); writes nothing
#     under views/ (results in build/liberty/bench/)
liberty-bench: $(VENV)
	$(PY) -m flow.liberty --no-write --out build/liberty/bench $(if $(JOBS),--jobs $(JOBS))

# --- toggle-rate: build/extract/<cell>/<cell>_sim.spice (made if missing or stale) of every logic cell on the extracted
#     stscl_bias, one input a square wave (flow/toggle_bench.py), tt 27 C at 0.7 / 1.2 V: the frequency where the settled
#     swing is 90 % of DC (log bisection); the input named by views/lib/nimble_tail_typ_0p70V_25C.lib
#     -> build/toggle_rate/<cell>_<VDD>.json (the cache, with its inputs sha256), reports/toggle-rate.md (records the sha256)
toggle-rate: $(VENV)
	$(PY) -m flow.toggle_rate $(if $(JOBS),--jobs $(JOBS))

# --- datasheets: views/lib/nimble_tail_typ_{0p70V,1p20V}_25C.lib, reports/{toggle-rate,pvt,tail-current,replica-bias,
#     cell-area}.md, sizing/sizing.json, views/verilog/ (reports/toggle-rate.md re-measured first only if it records other
#     inputs) -> docs/datasheets/<cell>.md, README.md, using-the-library.md; build/datasheets/*.png (delay vs load,
#     swing vs temperature)
datasheets: $(VENV)
	$(PY) -m flow.toggle_rate --if-stale $(if $(JOBS),--jobs $(JOBS))
	$(PY) -m flow.datasheet

# --- verilog: ngspice on cdl/cells/ (tt, 27 C, 1.2 V, 10 fF) -> views/verilog/stscl_delays.vh,
#     the delays the Verilog models (views/verilog/<cell>.v) include; reports/verilog-delays.md, its inputs' sha256
verilog: $(VENV)
	$(PY) -m flow.verilog_delays views/verilog/stscl_delays.vh

# --- verilog models: cdl/cells/ .SUBCKT pins (stscl/cell_registry.py) + the cell families in
#     flow/verilog_models.py -> views/verilog/<cell>.v (SFB variants include their plain cell's core)
verilog-models: $(VENV)
	$(PY) -m flow.verilog_models views/verilog

# --- docs: real geometry (our load pair, kit cells) -> docs/row-architecture.png; stscl/row.py,
#     stscl/kit_edges.py -> the tables of docs/row-architecture.md
docs: $(VENV)
	$(PY) -m flow.row_picture docs/row-architecture.png
	$(PY) -m flow.row_doc docs/row-architecture.md

# --- reports: load pair vs the rule bound, cell areas vs the well floor and kit peers
reports: $(VENV)
	$(PY) -m flow.well_report reports/load-pair-wells.md
	$(PY) -m flow.area_report reports/cell-area.md

# --- block (issue 13): block/nimble_block.v (every cell of ours beside sg13g2_stdcell), block/nimble_block.sdc,
#     block/config.mk (+ dont_touch.tcl, taps.tcl), views/lef/nimble_tail.lef, views/lib/nimble_tail_typ_1p20V_25C.lib,
#     build/library/nimble_tail.gds -> OpenROAD-flow-scripts (platform ihp-sg13g2, the kit's PDN recipe) in build/block/orfs;
#     block/checks.tcl, verify/pdn_overlap.py, the kit's run_drc.py (full) + NW.b1 and run_lvs.py on the merged GDS
#     -> reports/block.md, the "block " rows of reports/not-yet-met.md
block: $(VENV)
	$(PY) -m flow.block $(if $(JOBS),--jobs $(JOBS))

# --- tiles (issue 13): tiles/nimble_tiles.v (an eight-stage stscl_mux2 ring, a four-stage stscl_dff divider, the replica
#     bias, both converters, kit cells), the tiler's plan (flow/tiles.py PLAN), views/lef/nimble_tail_block.lef (CLASS BLOCK),
#     views/lib/nimble_tail_typ_1p20V_25C.lib, build/library/nimble_tail.gds -> build/tiles/placement.tcl (every macro of ours
#     FIRM on an even row pair, abutted, stscl_tap at the LU.b pitch) -> OpenROAD-flow-scripts (tiles/config.mk: the kit's
#     PDN recipe, kit cells placed, everything routed) in build/tiles/orfs; block/checks.tcl, the placement against the
#     tiler's, verify/pdn_overlap.py, the kit's run_drc.py (full) + NW.b1 and run_lvs.py on the merged GDS (flow/orfs_run.py)
#     -> reports/tiles.md, the "tiles " rows of reports/not-yet-met.md
tiles: $(VENV)
	$(PY) -m flow.tiles $(if $(JOBS),--jobs $(JOBS))

# --- tiles-extract: build/tiles (make tiles: its merged GDS, placement and routed netlist; the tiler, ORFS and the checks
#     are run if missing) -> build/tiles/extract/nimble_tiles_sim.spice (flow/tiles_extraction.py: Magic on the flattened
#     merged GDS labelled from the placement, netgen against the routed netlist, the load wells' junction C, the ring
#     stages' supply on VRING): the plain ring of make proof-ring
tiles-extract: $(VENV)
	$(PY) -m flow.tiles_extraction

# --- every check (tests/, verify/, sizing/): rules, parameters, KLayout library, sign-off; one pytest-xdist worker per
#     core the process may use (nproc), modules grouped and ordered by conftest.py
test: $(VENV) $(KPEX)
	$(PY) -m pytest -rfE -n $(shell nproc) --dist loadgroup --no-loadscope-reorder --durations=40

clean:
	rm -rf build/primitives build/sizing build/nwb1_test
