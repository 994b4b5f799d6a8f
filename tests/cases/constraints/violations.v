module violations (clk, clk_high, clk_low, a_setup_rising, a_hold_rising, a_setup_falling, a_hold_falling,
                   d_setup_rising, d_hold_rising, d_high, d_low, y_setup_rising, y_hold_rising, y_setup_falling,
                   y_hold_falling, yd_setup_rising, yd_hold_rising, y_high, y_low, yd_high, yd_low);
  input clk, clk_high, clk_low, a_setup_rising, a_hold_rising, a_setup_falling, a_hold_falling;
  input d_setup_rising, d_hold_rising, d_high, d_low;
  output y_setup_rising, y_hold_rising, y_setup_falling, y_hold_falling, yd_setup_rising, yd_hold_rising;
  output y_high, y_low, yd_high, yd_low;
  wire low;

  TIELO tie (.Y(low));
  SDOM_OR2 setup_rising (.A(a_setup_rising), .B(low), .CLK(clk), .Y(y_setup_rising));
  SDOM_OR2 hold_rising (.A(a_hold_rising), .B(low), .CLK(clk), .Y(y_hold_rising));
  SDOM_OR2 setup_falling (.A(a_setup_falling), .B(low), .CLK(clk), .Y(y_setup_falling));
  SDOM_OR2 hold_falling (.A(a_hold_falling), .B(low), .CLK(clk), .Y(y_hold_falling));
  DOM_OR2 dom_setup_rising (.A(d_setup_rising), .B(low), .CLK(clk), .Y(yd_setup_rising));
  DOM_OR2 dom_hold_rising (.A(d_hold_rising), .B(low), .CLK(clk), .Y(yd_hold_rising));
  SDOM_OR2 width_high (.A(low), .B(low), .CLK(clk_high), .Y(y_high));
  SDOM_OR2 width_low (.A(low), .B(low), .CLK(clk_low), .Y(y_low));
  DOM_OR2 dom_width_high (.A(d_high), .B(low), .CLK(clk_high), .Y(yd_high));
  DOM_OR2 dom_width_low (.A(d_low), .B(low), .CLK(clk_low), .Y(yd_low));
endmodule
