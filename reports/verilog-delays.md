# Verilog delays

`python -m flow.verilog_delays` (`make verilog`) wrote views/verilog/stscl_delays.vh (the delays of the Verilog models: its header says how they are measured) from these inputs.

Inputs (sha256 of the cells' netlists, sizing/sizing.json and flow/verilog_delays.py): `8d2a060729acf39c888a0ba5d3beae4d34fd4ad42951208f5b379ef11c22150c`
