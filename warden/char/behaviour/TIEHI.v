module TIEHI (Y);
  output Y;

  assign Y = 1'b1;
endmodule
