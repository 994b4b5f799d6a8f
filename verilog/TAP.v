module TAP ();
endmodule
