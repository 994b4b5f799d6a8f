# the block's constraints with clk high for 3 ns of 8, so the domino clock is high for 5 ns and low for 3 ns
create_clock -name clk -period 8.0 -waveform {0 3.0} [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]

set data_ports [get_ports {a b c d}]
set_input_delay -clock clk -max 2.0 $data_ports
set_input_delay -clock clk -min 0.6 $data_ports
set_input_transition 0.1 $data_ports

set_output_delay -clock clk -max 1.0 [get_ports {y ready}]
set_output_delay -clock clk -min 0.0 [get_ports {y ready}]
set_load 0.01 [get_ports {y ready}]
