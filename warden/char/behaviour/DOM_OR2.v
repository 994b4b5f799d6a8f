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
endmodule
