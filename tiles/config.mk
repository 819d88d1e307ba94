# nimble_tiles on OpenROAD-flow-scripts, platform ihp-sg13g2, with our CLASS BLOCK LEF: the tiler
# (flow/tiles.py, make tiles) places every instance of ours FIRM on an even row pair and writes the
# placement as build/tiles/placement.tcl; the flow places the kit cells, lays the kit's own power grid
# (its pdn.tcl, unchanged: the Metal1 followpins stop at our macros and abut their rails, the rows being
# cut with no halo, tiles/taps.tcl) and routes. Run by `make tiles` as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=tiles/config.mk WORK_HOME=build/tiles/orfs
# Inputs: tiles/nimble_tiles.v (gate level: synthesis skipped), tiles/nimble_tiles.sdc,
# views/lef/nimble_tail_block.lef (CLASS BLOCK macros), views/lib/nimble_tail_typ_1p20V_25C.lib,
# build/library/nimble_tail.gds, build/tiles/placement.tcl (the tiler's).
NT_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM         = ihp-sg13g2
export DESIGN_NAME      = nimble_tiles
export DESIGN_NICKNAME  = nimble_tiles
export SYNTH_NETLIST_FILES = $(NT_ROOT)/tiles/nimble_tiles.v
export VERILOG_FILES    = $(NT_ROOT)/tiles/nimble_tiles.v
export SDC_FILE         = $(NT_ROOT)/tiles/nimble_tiles.sdc

export ADDITIONAL_LEFS     = $(NT_ROOT)/views/lef/nimble_tail_block.lef
export ADDITIONAL_TYP_LIBS = $(NT_ROOT)/views/lib/nimble_tail_typ_1p20V_25C.lib
export ADDITIONAL_GDS      = $(NT_ROOT)/build/library/nimble_tail.gds

# the kit's power ring wants a core of 100 um or more, well inside the die
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 22.5 22.5 127.5 127.5
export PLACE_DENSITY = 0.45

# the tiler's placement (every macro FIRM): sourced by the macro-placement step
export MACRO_PLACEMENT_TCL = $(NT_ROOT)/build/tiles/placement.tcl
export MACRO_PLACE_HALO    = 0 0
# rows cut under our macros with no halo (tiles/taps.tcl)
export TAPCELL_TCL = $(NT_ROOT)/tiles/taps.tcl
# STSCL nets and the cells on them are not the resizer's (the block's rule)
export PRE_FLOORPLAN_TCL = $(NT_ROOT)/block/dont_touch.tcl
# fillers: the kit's fill cells (its decaps break M1.b beside other cells, kit-notes)
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
# the tie cell holds the ring's S / B through stscl_from_cmos: one, as drawn
export SKIP_REPAIR_TIE_FANOUT = 1
# the detailed router's iterations: a violation it has not fixed by then is counted as one (reports/tiles.md)
export DETAILED_ROUTE_END_ITERATION = 10
