# nimble_block sign-off: read by flow/block_timing.py after the routed design's own SDC (6_final.sdc), at
# each timed corner; not given to the flow (OpenROAD-flow-scripts builds to block/nimble_block.sdc alone, so
# its repair steps act on the functional constraints only). Values: spec/nimble_tail.toml [block].
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 10000.0 [current_design]
set_max_capacitance 0.5 [current_design]
set_max_fanout 100 [current_design]
