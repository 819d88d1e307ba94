# nimble_tiles timing: no clock port (the ring makes its own); a virtual clock at 100 kHz (ns, the kit's
# Liberty) for the output's constraint only. OpenSTA breaks the ring's combinational loop.
set clk_period 10000.0
create_clock -name vclk -period $clk_period
set_output_delay [expr {$clk_period / 10}] -clock vclk [get_ports div_out]
set_load 0.01 [get_ports div_out]
# on-chip variation and the design's limits (spec/nimble_tail.toml [block])
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 10000.0 [current_design]
set_max_capacitance 0.5 [current_design]
set_max_fanout 100 [current_design]
