# nimble_block timing: the CMOS clock at 100 kHz (ns units, the kit's Liberty): a chain of six STSCL
# cells at 10 nA (a few hundred ns each, views/lib) and the kit flip-flop through stscl_to_cmos between
# two edges; inputs and outputs at a tenth of the period.
set clk_period 10000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period / 10}] -clock clk [get_ports {din sel rst_n}]
set_output_delay [expr {$clk_period / 10}] -clock clk [get_ports {q[*]}]
set_load 0.01 [get_ports {q[*]}]
