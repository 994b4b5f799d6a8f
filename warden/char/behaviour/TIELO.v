module TIELO (Y);
  output Y;

  assign Y = 1'b0;
endmodule
