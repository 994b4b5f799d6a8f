* case 2, an input falls while CLK is still high

.lib cornerMOSlv.lib mos_tt
.include sdom_stage.inc
.param vdd=1.2
.temp 25
.options method=gear

* edges are 40 ps ramps, 0 to 100 %
* cycle 1 evaluates 0, cycle 2 evaluates with a high, cycle 3 with a low
VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 0.5n 0 0.54n {vdd} 1.5n {vdd} 1.54n 0 2.5n 0 2.54n {vdd}
+ 3.5n {vdd} 3.54n 0 4.5n 0 4.54n {vdd})
* a rises in precharge, crosses 50 % falling at 3.02 ns, 500 ps after clk rises
VA a 0 pwl(0 0 2.2n 0 2.24n {vdd} 3.0n {vdd} 3.04n 0)

* small is 1 fF on Y, fanout adds an INV_X1-sized inverter
XSMALL a vss clk y_small vdd vss SDOM_OR2
XFANOUT a vss clk y_fanout vdd vss SDOM_OR2
C_SMALL y_small 0 1f
C_FANOUT y_fanout 0 1f
XLOAD y_fanout load_out vdd vss FANOUT_INVERTER

.control
set num_threads=1
tran 1p 5.5n 0 5p
foreach copy small fanout
  meas tran y_before find v(y_{$copy}) at=2.99n
  meas tran y_rest_low min v(y_{$copy}) from=3.0n to=3.5n
  meas tran y_end_evaluation find v(y_{$copy}) at=3.49n
  meas tran n_dyn_rest_high max v(x{$copy}.n_dyn) from=3.0n to=3.5n
  meas tran y_precharge_low min v(y_{$copy}) from=3.55n to=4.5n
  meas tran y_precharge_end find v(y_{$copy}) at=4.49n
  meas tran fall_time when v(y_{$copy})=0.6 fall=1 td=4.5n
  meas tran fall_after_clock trig v(clk) val=0.6 rise=1 td=4.5n targ v(y_{$copy}) val=0.6 fall=1 td=4.5n
  meas tran y_next_evaluation find v(y_{$copy}) at=5.49n
  let fall_after_a_ps = 1e12*(fall_time - 3.02e-9)
  let fall_after_clock_ps = 1e12*fall_after_clock
  echo "case2_{$copy}_y_before_a_falls_v = $&y_before"
  echo "case2_{$copy}_y_min_rest_of_evaluation_v = $&y_rest_low"
  echo "case2_{$copy}_y_end_of_evaluation_v = $&y_end_evaluation"
  echo "case2_{$copy}_n_dyn_max_rest_of_evaluation_v = $&n_dyn_rest_high"
  echo "case2_{$copy}_y_min_next_precharge_v = $&y_precharge_low"
  echo "case2_{$copy}_y_end_next_precharge_v = $&y_precharge_end"
  echo "case2_{$copy}_y_falls_after_a_falls_ps = $&fall_after_a_ps"
  echo "case2_{$copy}_y_falls_after_next_clk_rise_ps = $&fall_after_clock_ps"
  echo "case2_{$copy}_y_end_next_evaluation_v = $&y_next_evaluation"
end
.endc
.end
