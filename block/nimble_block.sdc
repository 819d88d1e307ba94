# nimble_block timing: the CMOS clock at 250 kHz (a rate at which STSCL cells at 10 nA reach full
# swing, reports/toggle-rate.md), inputs and outputs at a tenth of the period.
set clk_period 4000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period / 10}] -clock clk [get_ports {din sel rst_n}]
set_output_delay [expr {$clk_period / 10}] -clock clk [get_ports {q[*]}]
set_load 0.01 [get_ports {q[*]}]
