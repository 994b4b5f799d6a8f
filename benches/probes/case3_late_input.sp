* case 3, an input rises close to the falling edge of CLK

.lib cornerMOSlv.lib mos_tt
.include sdom_stage.inc
.param vdd=1.2
.temp 25
.options method=gear

* edges are 40 ps ramps, 0 to 100 %, clk crosses 50 % falling at 1.52 ns
VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 0.5n 0 0.54n {vdd} 1.5n {vdd} 1.54n 0)
VQUIET quiet 0 0
* a rises N ps before or after clk, between 50 % points
VA_BEFORE_5 a_before_5 0 pwl(0 0 1495p 0 1535p {vdd})
VA_BEFORE_10 a_before_10 0 pwl(0 0 1490p 0 1530p {vdd})
VA_BEFORE_20 a_before_20 0 pwl(0 0 1480p 0 1520p {vdd})
VA_BEFORE_40 a_before_40 0 pwl(0 0 1460p 0 1500p {vdd})
VA_BEFORE_60 a_before_60 0 pwl(0 0 1440p 0 1480p {vdd})
VA_BEFORE_80 a_before_80 0 pwl(0 0 1420p 0 1460p {vdd})
VA_BEFORE_100 a_before_100 0 pwl(0 0 1400p 0 1440p {vdd})
VA_BEFORE_120 a_before_120 0 pwl(0 0 1380p 0 1420p {vdd})
VA_BEFORE_160 a_before_160 0 pwl(0 0 1340p 0 1380p {vdd})
VA_AFTER_5 a_after_5 0 pwl(0 0 1505p 0 1545p {vdd})
VA_AFTER_10 a_after_10 0 pwl(0 0 1510p 0 1550p {vdd})
VA_AFTER_20 a_after_20 0 pwl(0 0 1520p 0 1560p {vdd})
VA_AFTER_40 a_after_40 0 pwl(0 0 1540p 0 1580p {vdd})
VA_AFTER_80 a_after_80 0 pwl(0 0 1580p 0 1620p {vdd})

* a stays low, reference
XSMALL_QUIET quiet vss clk y_small_quiet vdd vss SDOM_OR2
C_SMALL_QUIET y_small_quiet 0 1f
XFANOUT_QUIET quiet vss clk y_fanout_quiet vdd vss SDOM_OR2
C_FANOUT_QUIET y_fanout_quiet 0 1f

* small is 1 fF on Y
XSMALL_BEFORE_5 a_before_5 vss clk y_small_before_5 vdd vss SDOM_OR2
C_SMALL_BEFORE_5 y_small_before_5 0 1f
XSMALL_BEFORE_10 a_before_10 vss clk y_small_before_10 vdd vss SDOM_OR2
C_SMALL_BEFORE_10 y_small_before_10 0 1f
XSMALL_BEFORE_20 a_before_20 vss clk y_small_before_20 vdd vss SDOM_OR2
C_SMALL_BEFORE_20 y_small_before_20 0 1f
XSMALL_BEFORE_40 a_before_40 vss clk y_small_before_40 vdd vss SDOM_OR2
C_SMALL_BEFORE_40 y_small_before_40 0 1f
XSMALL_BEFORE_60 a_before_60 vss clk y_small_before_60 vdd vss SDOM_OR2
C_SMALL_BEFORE_60 y_small_before_60 0 1f
XSMALL_BEFORE_80 a_before_80 vss clk y_small_before_80 vdd vss SDOM_OR2
C_SMALL_BEFORE_80 y_small_before_80 0 1f
XSMALL_BEFORE_100 a_before_100 vss clk y_small_before_100 vdd vss SDOM_OR2
C_SMALL_BEFORE_100 y_small_before_100 0 1f
XSMALL_BEFORE_120 a_before_120 vss clk y_small_before_120 vdd vss SDOM_OR2
C_SMALL_BEFORE_120 y_small_before_120 0 1f
XSMALL_BEFORE_160 a_before_160 vss clk y_small_before_160 vdd vss SDOM_OR2
C_SMALL_BEFORE_160 y_small_before_160 0 1f
XSMALL_AFTER_5 a_after_5 vss clk y_small_after_5 vdd vss SDOM_OR2
C_SMALL_AFTER_5 y_small_after_5 0 1f
XSMALL_AFTER_10 a_after_10 vss clk y_small_after_10 vdd vss SDOM_OR2
C_SMALL_AFTER_10 y_small_after_10 0 1f
XSMALL_AFTER_20 a_after_20 vss clk y_small_after_20 vdd vss SDOM_OR2
C_SMALL_AFTER_20 y_small_after_20 0 1f
XSMALL_AFTER_40 a_after_40 vss clk y_small_after_40 vdd vss SDOM_OR2
C_SMALL_AFTER_40 y_small_after_40 0 1f
XSMALL_AFTER_80 a_after_80 vss clk y_small_after_80 vdd vss SDOM_OR2
C_SMALL_AFTER_80 y_small_after_80 0 1f

* fanout adds an INV_X1-sized inverter
XFANOUT_BEFORE_5 a_before_5 vss clk y_fanout_before_5 vdd vss SDOM_OR2
C_FANOUT_BEFORE_5 y_fanout_before_5 0 1f
XFANOUT_BEFORE_10 a_before_10 vss clk y_fanout_before_10 vdd vss SDOM_OR2
C_FANOUT_BEFORE_10 y_fanout_before_10 0 1f
XFANOUT_BEFORE_20 a_before_20 vss clk y_fanout_before_20 vdd vss SDOM_OR2
C_FANOUT_BEFORE_20 y_fanout_before_20 0 1f
XFANOUT_BEFORE_40 a_before_40 vss clk y_fanout_before_40 vdd vss SDOM_OR2
C_FANOUT_BEFORE_40 y_fanout_before_40 0 1f
XFANOUT_BEFORE_60 a_before_60 vss clk y_fanout_before_60 vdd vss SDOM_OR2
C_FANOUT_BEFORE_60 y_fanout_before_60 0 1f
XFANOUT_BEFORE_80 a_before_80 vss clk y_fanout_before_80 vdd vss SDOM_OR2
C_FANOUT_BEFORE_80 y_fanout_before_80 0 1f
XFANOUT_BEFORE_100 a_before_100 vss clk y_fanout_before_100 vdd vss SDOM_OR2
C_FANOUT_BEFORE_100 y_fanout_before_100 0 1f
XFANOUT_BEFORE_120 a_before_120 vss clk y_fanout_before_120 vdd vss SDOM_OR2
C_FANOUT_BEFORE_120 y_fanout_before_120 0 1f
XFANOUT_BEFORE_160 a_before_160 vss clk y_fanout_before_160 vdd vss SDOM_OR2
C_FANOUT_BEFORE_160 y_fanout_before_160 0 1f
XFANOUT_AFTER_5 a_after_5 vss clk y_fanout_after_5 vdd vss SDOM_OR2
C_FANOUT_AFTER_5 y_fanout_after_5 0 1f
XFANOUT_AFTER_10 a_after_10 vss clk y_fanout_after_10 vdd vss SDOM_OR2
C_FANOUT_AFTER_10 y_fanout_after_10 0 1f
XFANOUT_AFTER_20 a_after_20 vss clk y_fanout_after_20 vdd vss SDOM_OR2
C_FANOUT_AFTER_20 y_fanout_after_20 0 1f
XFANOUT_AFTER_40 a_after_40 vss clk y_fanout_after_40 vdd vss SDOM_OR2
C_FANOUT_AFTER_40 y_fanout_after_40 0 1f
XFANOUT_AFTER_80 a_after_80 vss clk y_fanout_after_80 vdd vss SDOM_OR2
C_FANOUT_AFTER_80 y_fanout_after_80 0 1f

* fanout inverters
XLOAD_QUIET y_fanout_quiet load_out_quiet vdd vss FANOUT_INVERTER
XLOAD_BEFORE_5 y_fanout_before_5 load_out_before_5 vdd vss FANOUT_INVERTER
XLOAD_BEFORE_10 y_fanout_before_10 load_out_before_10 vdd vss FANOUT_INVERTER
XLOAD_BEFORE_20 y_fanout_before_20 load_out_before_20 vdd vss FANOUT_INVERTER
XLOAD_BEFORE_40 y_fanout_before_40 load_out_before_40 vdd vss FANOUT_INVERTER
XLOAD_BEFORE_60 y_fanout_before_60 load_out_before_60 vdd vss FANOUT_INVERTER
XLOAD_BEFORE_80 y_fanout_before_80 load_out_before_80 vdd vss FANOUT_INVERTER
XLOAD_BEFORE_100 y_fanout_before_100 load_out_before_100 vdd vss FANOUT_INVERTER
XLOAD_BEFORE_120 y_fanout_before_120 load_out_before_120 vdd vss FANOUT_INVERTER
XLOAD_BEFORE_160 y_fanout_before_160 load_out_before_160 vdd vss FANOUT_INVERTER
XLOAD_AFTER_5 y_fanout_after_5 load_out_after_5 vdd vss FANOUT_INVERTER
XLOAD_AFTER_10 y_fanout_after_10 load_out_after_10 vdd vss FANOUT_INVERTER
XLOAD_AFTER_20 y_fanout_after_20 load_out_after_20 vdd vss FANOUT_INVERTER
XLOAD_AFTER_40 y_fanout_after_40 load_out_after_40 vdd vss FANOUT_INVERTER
XLOAD_AFTER_80 y_fanout_after_80 load_out_after_80 vdd vss FANOUT_INVERTER

.control
set num_threads=1
tran 1p 2.5n 0 5p
foreach copy small_quiet small_before_5 small_before_10 small_before_20 small_before_40 small_before_60 small_before_80 small_before_100 small_before_120 small_before_160 small_after_5 small_after_10 small_after_20 small_after_40 small_after_80
  meas tran y_at_fall find v(y_{$copy}) at=1.52n
  meas tran y_high max v(y_{$copy}) from=1.3n to=2.5n
  meas tran y_end find v(y_{$copy}) at=2.49n
  meas tran n_dyn_low min v(x{$copy}.n_dyn) from=1.3n to=2.5n
  echo "case3_{$copy}_y_at_clk_fall_v = $&y_at_fall"
  echo "case3_{$copy}_y_max_v = $&y_high"
  echo "case3_{$copy}_y_end_of_precharge_v = $&y_end"
  echo "case3_{$copy}_n_dyn_min_v = $&n_dyn_low"
end
foreach copy fanout_quiet fanout_before_5 fanout_before_10 fanout_before_20 fanout_before_40 fanout_before_60 fanout_before_80 fanout_before_100 fanout_before_120 fanout_before_160 fanout_after_5 fanout_after_10 fanout_after_20 fanout_after_40 fanout_after_80
  meas tran y_at_fall find v(y_{$copy}) at=1.52n
  meas tran y_high max v(y_{$copy}) from=1.3n to=2.5n
  meas tran y_end find v(y_{$copy}) at=2.49n
  meas tran n_dyn_low min v(x{$copy}.n_dyn) from=1.3n to=2.5n
  echo "case3_{$copy}_y_at_clk_fall_v = $&y_at_fall"
  echo "case3_{$copy}_y_max_v = $&y_high"
  echo "case3_{$copy}_y_end_of_precharge_v = $&y_end"
  echo "case3_{$copy}_n_dyn_min_v = $&n_dyn_low"
end
.endc
.end
