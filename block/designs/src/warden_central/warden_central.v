module warden_central (clk, a, b, c, d, y, ready);
  input clk, a, b, c, d;
  output y, ready;
  wire clock_domino, or_ab, or_cd, high, low;

  INV_X1 u_clock (.A(clk), .Y(clock_domino));

  // y = a + b + c + d, a domino OR2 pair into the semi-domino stage on one clock
  DOM_OR2 u_or_ab (.A(a), .B(b), .CLK(clock_domino), .Y(or_ab));
  DOM_OR2 u_or_cd (.A(c), .B(d), .CLK(clock_domino), .Y(or_cd));
  SDOM_OR2 u_or_abcd (.A(or_ab), .B(or_cd), .CLK(clock_domino), .Y(y));

  // ready rises one DOM_OR2 delay after each evaluation starts
  TIEHI u_tie_high (.Y(high));
  TIELO u_tie_low (.Y(low));
  DOM_OR2 u_ready (.A(high), .B(low), .CLK(clock_domino), .Y(ready));
endmodule
