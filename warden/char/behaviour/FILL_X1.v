module FILL_X1 ();
endmodule
