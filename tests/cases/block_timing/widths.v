module widths (clk_dom_high, clk_dom_low, clk_sdom_high, clk_sdom_low, y_dom_high, y_dom_low, y_sdom_high,
               y_sdom_low);
  input clk_dom_high, clk_dom_low, clk_sdom_high, clk_sdom_low;
  output y_dom_high, y_dom_low, y_sdom_high, y_sdom_low;
  wire low;

  // one clock for each pulse width under test
  TIELO u_tie_low (.Y(low));
  DOM_OR2 u_dom_high (.A(low), .B(low), .CLK(clk_dom_high), .Y(y_dom_high));
  DOM_OR2 u_dom_low (.A(low), .B(low), .CLK(clk_dom_low), .Y(y_dom_low));
  SDOM_OR2 u_sdom_high (.A(low), .B(low), .CLK(clk_sdom_high), .Y(y_sdom_high));
  SDOM_OR2 u_sdom_low (.A(low), .B(low), .CLK(clk_sdom_low), .Y(y_sdom_low));
endmodule
