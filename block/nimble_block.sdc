# nimble_block timing: the CMOS clock at 100 kHz (ns units, the kit's Liberty): a chain of six STSCL
# cells at 10 nA (a few hundred ns each, views/lib) and the kit flip-flop through stscl_to_cmos between
# two edges; inputs and outputs at a tenth of the period.
set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period / 10}] -clock clk [get_ports {din sel rst_n}]
set_output_delay [expr {$clk_period / 10}] -clock clk [get_ports {q[*]}]
set_load 0.01 [get_ports {q[*]}]
# on-chip variation and the design's limits (spec/nimble_tail.toml [block])
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 10000.0 [current_design]
set_max_capacitance 0.5 [current_design]
set_max_fanout 100 [current_design]
