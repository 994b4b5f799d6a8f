* the ports of SDOM_OR2 for tests/test_char_targets.py, with no device
.subckt SDOM_OR2 A B CLK Y VDD VSS
.ends SDOM_OR2
