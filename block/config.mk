# nimble_block on OpenROAD-flow-scripts, platform ihp-sg13g2 (the kit's PDN recipe, its fillers),
# with our CLASS CORE LEF, typical Liberty and GDS. Read by `make block` (flow/block.py), which runs
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk WORK_HOME=build/block/orfs
# Inputs: block/nimble_block.v (gate level: synthesis skipped), block/nimble_block.sdc,
# views/lef/nimble_tail.lef (its SITE stscl_dh and CLASS CORE macros), views/lib/nimble_tail_typ_1p20V_25C.lib (the block's kit
# cells run at 1.20 V: our cells share their VDD rails), build/library/nimble_tail.gds.
NT_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM         = ihp-sg13g2
export DESIGN_NAME      = nimble_block
export DESIGN_NICKNAME  = nimble_block
export SYNTH_NETLIST_FILES = $(NT_ROOT)/block/nimble_block.v
export VERILOG_FILES    = $(NT_ROOT)/block/nimble_block.v
export SDC_FILE         = $(NT_ROOT)/block/nimble_block.sdc

export ADDITIONAL_LEFS     = $(NT_ROOT)/views/lef/nimble_tail.lef
export ADDITIONAL_TYP_LIBS = $(NT_ROOT)/views/lib/nimble_tail_typ_1p20V_25C.lib
export ADDITIONAL_GDS      = $(NT_ROOT)/build/library/nimble_tail.gds
# our double-height site: rows of it lie on the even CoreSite rows (VSS / VDD / VSS)
export ADDITIONAL_SITES    = stscl_dh

# the kit's power ring wants a core of 100 um or more, well inside the die
export DIE_AREA      = 0 0 170 170
export CORE_AREA     = 22.5 22.5 147.5 147.5
export PLACE_DENSITY = 0.45

# STSCL nets and the cells on them are not the resizer's: no buffer, no resize, no removal
export PRE_FLOORPLAN_TCL = $(NT_ROOT)/block/dont_touch.tcl
# the kit's own tapcell step (cut_rows) and our tap cells on every double row (LU.a / LU.b)
export TAPCELL_TCL      = $(NT_ROOT)/block/taps.tcl
# fillers: the kit's fill cells (its decaps break M1.b beside other cells, kit-notes); our
# double-height fill cells stand in the netlist (filler_placement fills CoreSite rows only)
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
# the kit's clock tree on the CMOS clock net only (clk_b, after u_clk_buf): the clock reaches our
# latches and flip-flops as the STSCL pair ck / ck_n from stscl_from_cmos, never a CMOS buffer's net
export CTS_ARGS         = -sink_clustering_enable -repair_clock_nets -clk_nets clk_b
# the detailed router's iterations: ORFS's default (it stops as soon as none is left; with the 24-site stscl_to_cmos
# it needed 11, and a limit of 10 left one Metal2 short on an OBS of u_c3_and); a violation left is counted (reports/block.md)
export DETAILED_ROUTE_END_ITERATION = 64
