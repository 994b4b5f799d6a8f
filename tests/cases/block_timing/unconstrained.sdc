# edges.v with no input delay on b, so u_sdom/B has no arrival
create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]
set_clock_transition 0.0186 [get_clocks clk]
set_input_transition 0.0186 [all_inputs]
set_input_delay -clock clk -max 8.0 [get_ports a]
set_input_delay -clock clk -min 6.0 [get_ports a]
