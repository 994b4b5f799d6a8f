// made by python -m warden.char.verilog --typ lib/warden_sg13g2_typ_1p20V_25C.lib --slow lib/warden_sg13g2_slow_1p08V_125C.lib --fast lib/warden_sg13g2_fast_1p32V_m40C.lib --behaviour warden/char/behaviour --out build/verilog; behaviour from warden/char/behaviour/TAP.v
`timescale 1ns/1ps
module TAP ();
endmodule
