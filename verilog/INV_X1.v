// made by python -m warden.char.verilog --typ lib/warden_sg13g2_typ_1p20V_25C.lib --slow lib/warden_sg13g2_slow_1p08V_125C.lib --fast lib/warden_sg13g2_fast_1p32V_m40C.lib --behaviour warden/char/behaviour --out build/verilog; behaviour from warden/char/behaviour/INV_X1.v
`timescale 1ns/1ps
module INV_X1 (A, Y);
  input A;
  output Y;

  assign Y = !A;

  specify
    // min:typ:max from fast:typ:slow at an input slew of 0.0966 ns and a load of 0.0234 pF
    (A => Y) = (0.0871:0.1172:0.1621, 0.0820:0.1045:0.1462);
  endspecify
endmodule
