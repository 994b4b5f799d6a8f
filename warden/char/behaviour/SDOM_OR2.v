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
endmodule
