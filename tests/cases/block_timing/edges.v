module edges (clk, a, b, y_dom, y_sdom);
  input clk, a, b;
  output y_dom, y_sdom;
  wire low;

  // a reaches a DOM_OR2 input and b an SDOM_OR2 input, both on clk itself
  TIELO u_tie_low (.Y(low));
  DOM_OR2 u_dom (.A(a), .B(low), .CLK(clk), .Y(y_dom));
  SDOM_OR2 u_sdom (.A(low), .B(b), .CLK(clk), .Y(y_sdom));
endmodule
