// made by python -m warden.char.verilog --typ lib/warden_sg13g2_typ_1p20V_25C.lib --slow lib/warden_sg13g2_slow_1p08V_125C.lib --fast lib/warden_sg13g2_fast_1p32V_m40C.lib --behaviour warden/char/behaviour --out build/verilog; behaviour from warden/char/behaviour/SDOM_OR2.v
`timescale 1ns/1ps
module SDOM_OR2 (A, B, CLK, Y);
  input A, B, CLK;
  output Y;
  reg Y;

  // CLK starts low, so precharge has set N_DYN at power-up. The held Y is
  // unknown until the first evaluation.
  reg N_DYN = 1'b1;

  // nothing recharges N_DYN while CLK is high, so an input that falls in
  // evaluation leaves it cleared and Y at 1 until the next evaluation
  always @(CLK or A or B) begin
    if (!CLK)
      N_DYN = 1'b1;
    else if (A || B)
      N_DYN = 1'b0;
    if (CLK)
      Y = !N_DYN;
  end

  specify
    // min:typ:max from fast:typ:slow at an input slew of 0.0966 ns and a load of 0.0234 pF
    (posedge CLK => (Y +: A)) = (0.2411:0.3428:0.5093, 0.2989:0.4107:0.6490);
    (A => Y) = (0.2153:0.3062:0.4512);
    (B => Y) = (0.2149:0.3057:0.4503);
    // min:typ:max from fast:typ:slow at a data slew of 0.0186 ns and a clock slew of 0.0186 ns
    $setuphold(posedge CLK, negedge A, 0.0136:0.0146:0.0131, 0.1217:0.1656:0.2515);
    $setuphold(negedge CLK, posedge A, 0.1464:0.2176:0.3368, 0.0035:0.0070:0.0101);
    $setuphold(posedge CLK, negedge B, 0.0091:0.0076:0.0015, 0.1242:0.1697:0.2585);
    $setuphold(negedge CLK, posedge B, 0.1459:0.2171:0.3353, 0.0035:0.0065:0.0101);
    // min:typ:max from fast:typ:slow at a clock slew of 0.0186 ns
    $width(posedge CLK, 1.2594:1.7963:2.9552);
    $width(negedge CLK, 0.0591:0.0818:0.1141);
  endspecify
endmodule
