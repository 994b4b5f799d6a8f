module verilog_models_bench;
  reg CLK, A, B;
  wire semi_domino_y, domino_y;
  integer steps, mismatches;

  SDOM_OR2 semi_domino (.A(A), .B(B), .CLK(CLK), .Y(semi_domino_y));
  DOM_OR2 domino (.A(A), .B(B), .CLK(CLK), .Y(domino_y));

  task step;
    input [8*40-1:0] name;
    input clock, a, b;
    input semi_domino_level, semi_domino_node, domino_level, domino_node;
    begin
      CLK = clock;
      A = a;
      B = b;
      #5;
      steps = steps + 1;
      if ({semi_domino_y, semi_domino.N_DYN, domino_y, domino.N_DYN}
          !== {semi_domino_level, semi_domino_node, domino_level, domino_node}) begin
        mismatches = mismatches + 1;
        $display("FAIL %0d %0s: CLK=%b A=%b B=%b SDOM_OR2 Y=%b N_DYN=%b DOM_OR2 Y=%b N_DYN=%b, expected %b %b %b %b",
                 steps, name, CLK, A, B, semi_domino_y, semi_domino.N_DYN, domino_y, domino.N_DYN,
                 semi_domino_level, semi_domino_node, domino_level, domino_node);
      end
      else
        $display("PASS %0d %0s", steps, name);
      #5;
    end
  endtask

  // inputs stay x in the first step, so it sees the models' power-up state
  initial begin
    steps = 0;
    mismatches = 0;
    //    step                                CLK   A     B       SDOM_OR2 Y N_DYN   DOM_OR2 Y N_DYN
    step("power-up",                          1'bx, 1'bx, 1'bx,   1'bx, 1,           0, 1);
    step("precharge",                         0,    0,    0,      1'bx, 1,           0, 1);
    step("A rises in precharge",              0,    1,    0,      1'bx, 1,           0, 1);
    step("evaluate A",                        1,    1,    0,      1,    0,           1, 0);
    step("precharge holds 1",                 0,    1,    0,      1,    1,           0, 1);
    step("A falls in precharge",              0,    0,    0,      1,    1,           0, 1);
    step("B rises in precharge",              0,    0,    1,      1,    1,           0, 1);
    step("evaluate B",                        1,    0,    1,      1,    0,           1, 0);
    step("A rises in precharge",              0,    1,    1,      1,    1,           0, 1);
    step("evaluate A and B",                  1,    1,    1,      1,    0,           1, 0);
    step("precharge holds 1 again",           0,    1,    1,      1,    1,           0, 1);
    step("A and B fall in precharge",         0,    0,    0,      1,    1,           0, 1);
    step("evaluate neither",                  1,    0,    0,      0,    1,           0, 1);
    step("precharge holds 0",                 0,    0,    0,      0,    1,           0, 1);
    step("A rises in precharge, 0 held",      0,    1,    0,      0,    1,           0, 1);
    step("evaluate A from held 0",            1,    1,    0,      1,    0,           1, 0);
    step("A falls in evaluation",             1,    0,    0,      1,    0,           1, 0);
    step("B rises in the same evaluation",    1,    0,    1,      1,    0,           1, 0);
    step("B falls in the same evaluation",    1,    0,    0,      1,    0,           1, 0);
    step("precharge after the falls",         0,    0,    0,      1,    1,           0, 1);
    step("evaluate neither after the falls",  1,    0,    0,      0,    1,           0, 1);
    step("B rises late in evaluation",        1,    0,    1,      1,    0,           1, 0);
    step("precharge holds the late 1",        0,    0,    1,      1,    1,           0, 1);
    step("B falls in precharge",              0,    0,    0,      1,    1,           0, 1);
    $display("DONE %0d %0d", steps, mismatches);
  end
endmodule
