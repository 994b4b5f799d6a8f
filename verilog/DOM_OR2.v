// made by python -m warden.char.verilog --typ lib/warden_sg13g2_typ_1p20V_25C.lib --slow lib/warden_sg13g2_slow_1p08V_125C.lib --fast lib/warden_sg13g2_fast_1p32V_m40C.lib --behaviour warden/char/behaviour --out build/verilog; behaviour from warden/char/behaviour/DOM_OR2.v
`timescale 1ns/1ps
module DOM_OR2 (A, B, CLK, Y);
  input A, B, CLK;
  output Y;

  // CLK starts low, so precharge has set N_DYN at power-up
  reg N_DYN = 1'b1;

  // nothing recharges N_DYN while CLK is high, so an input that falls in
  // evaluation leaves it cleared and Y at 1 until CLK falls
  always @(CLK or A or B)
    if (!CLK)
      N_DYN = 1'b1;
    else if (A || B)
      N_DYN = 1'b0;

  assign Y = !N_DYN;

  specify
    // min:typ:max from fast:typ:slow at an input slew of 0.0966 ns and a load of 0.0234 pF
    (CLK => Y) = (0.1675:0.2385:0.3574, 0.1137:0.1556:0.2258);
    (A => Y) = (0.1651:0.2314:0.3424);
    (B => Y) = (0.1662:0.2324:0.3434);
    // min:typ:max from fast:typ:slow at a data slew of 0.0186 ns and a clock slew of 0.0186 ns
    $setuphold(posedge CLK, negedge A, -0.0208:-0.0267:-0.0346, 0.0894:0.1182:0.1757);
    $setuphold(posedge CLK, negedge B, -0.0208:-0.0267:-0.0346, 0.0894:0.1182:0.1757);
    // min:typ:max from fast:typ:slow at a clock slew of 0.0186 ns
    $width(posedge CLK, 1.4216:2.1785:3.3471);
    $width(negedge CLK, 0.0974:0.1343:0.1828);
  endspecify
endmodule
