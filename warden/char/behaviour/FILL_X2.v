module FILL_X2 ();
endmodule
