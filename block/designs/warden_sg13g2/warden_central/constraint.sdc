# the domino clock is the inverse of clk, so clk high is precharge
set clock_period 8.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_transition 0.05 [get_ports clk]

# data change only in precharge, after the domino clock falls
set data_ports [get_ports {a b c d}]
set_input_delay -clock clk -max 2.0 $data_ports
set_input_delay -clock clk -min 0.6 $data_ports
set_input_transition 0.1 $data_ports

set_output_delay -clock clk -max 1.0 [get_ports {y ready}]
set_output_delay -clock clk -min 0.0 [get_ports {y ready}]
set_load 0.01 [get_ports {y ready}]
