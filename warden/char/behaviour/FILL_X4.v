module FILL_X4 ();
endmodule
