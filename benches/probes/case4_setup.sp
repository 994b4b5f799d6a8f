* case 4, setup of a falling input from each held level

.lib cornerMOSlv.lib mos_tt
.include sdom_stage.inc
.param vdd=1.2
.temp 25
.options method=gear

* edges are 40 ps ramps, 0 to 100 %
VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 0.5n 0 0.54n {vdd} 1.5n {vdd} 1.54n 0 2.5n 0 2.54n {vdd})

* a falls N ps before or after clk, between 50 % points, clk rises at 2.52 ns
VA_HELD_1_BEFORE_300 a_held_1_before_300 0 pwl(0 {vdd} 2200p {vdd} 2240p 0)
VA_HELD_1_BEFORE_200 a_held_1_before_200 0 pwl(0 {vdd} 2300p {vdd} 2340p 0)
VA_HELD_1_BEFORE_150 a_held_1_before_150 0 pwl(0 {vdd} 2350p {vdd} 2390p 0)
VA_HELD_1_BEFORE_100 a_held_1_before_100 0 pwl(0 {vdd} 2400p {vdd} 2440p 0)
VA_HELD_1_BEFORE_80 a_held_1_before_80 0 pwl(0 {vdd} 2420p {vdd} 2460p 0)
VA_HELD_1_BEFORE_60 a_held_1_before_60 0 pwl(0 {vdd} 2440p {vdd} 2480p 0)
VA_HELD_1_BEFORE_40 a_held_1_before_40 0 pwl(0 {vdd} 2460p {vdd} 2500p 0)
VA_HELD_1_BEFORE_20 a_held_1_before_20 0 pwl(0 {vdd} 2480p {vdd} 2520p 0)
VA_HELD_1_BEFORE_0 a_held_1_before_0 0 pwl(0 {vdd} 2500p {vdd} 2540p 0)
VA_HELD_1_AFTER_20 a_held_1_after_20 0 pwl(0 {vdd} 2520p {vdd} 2560p 0)
VA_HELD_1_AFTER_40 a_held_1_after_40 0 pwl(0 {vdd} 2540p {vdd} 2580p 0)
VA_HELD_1_AFTER_60 a_held_1_after_60 0 pwl(0 {vdd} 2560p {vdd} 2600p 0)
VA_HELD_1_AFTER_80 a_held_1_after_80 0 pwl(0 {vdd} 2580p {vdd} 2620p 0)
VA_HELD_1_AFTER_100 a_held_1_after_100 0 pwl(0 {vdd} 2600p {vdd} 2640p 0)
VA_HELD_0_BEFORE_300 a_held_0_before_300 0 pwl(0 0 1700p 0 1740p {vdd} 2200p {vdd} 2240p 0)
VA_HELD_0_BEFORE_200 a_held_0_before_200 0 pwl(0 0 1700p 0 1740p {vdd} 2300p {vdd} 2340p 0)
VA_HELD_0_BEFORE_150 a_held_0_before_150 0 pwl(0 0 1700p 0 1740p {vdd} 2350p {vdd} 2390p 0)
VA_HELD_0_BEFORE_100 a_held_0_before_100 0 pwl(0 0 1700p 0 1740p {vdd} 2400p {vdd} 2440p 0)
VA_HELD_0_BEFORE_80 a_held_0_before_80 0 pwl(0 0 1700p 0 1740p {vdd} 2420p {vdd} 2460p 0)
VA_HELD_0_BEFORE_60 a_held_0_before_60 0 pwl(0 0 1700p 0 1740p {vdd} 2440p {vdd} 2480p 0)
VA_HELD_0_BEFORE_40 a_held_0_before_40 0 pwl(0 0 1700p 0 1740p {vdd} 2460p {vdd} 2500p 0)
VA_HELD_0_BEFORE_20 a_held_0_before_20 0 pwl(0 0 1700p 0 1740p {vdd} 2480p {vdd} 2520p 0)
VA_HELD_0_BEFORE_0 a_held_0_before_0 0 pwl(0 0 1700p 0 1740p {vdd} 2500p {vdd} 2540p 0)
VA_HELD_0_AFTER_20 a_held_0_after_20 0 pwl(0 0 1700p 0 1740p {vdd} 2520p {vdd} 2560p 0)
VA_HELD_0_AFTER_40 a_held_0_after_40 0 pwl(0 0 1700p 0 1740p {vdd} 2540p {vdd} 2580p 0)
VA_HELD_0_AFTER_60 a_held_0_after_60 0 pwl(0 0 1700p 0 1740p {vdd} 2560p {vdd} 2600p 0)
VA_HELD_0_AFTER_80 a_held_0_after_80 0 pwl(0 0 1700p 0 1740p {vdd} 2580p {vdd} 2620p 0)
VA_HELD_0_AFTER_100 a_held_0_after_100 0 pwl(0 0 1700p 0 1740p {vdd} 2600p {vdd} 2640p 0)

* held 1, a high in cycle 1, y must fall in cycle 2
* load of 1 fF and an INV_X1-sized fanout
XHELD_1_BEFORE_300 a_held_1_before_300 vss clk y_held_1_before_300 vdd vss SDOM_OR2
C_HELD_1_BEFORE_300 y_held_1_before_300 0 1f
XLOAD_HELD_1_BEFORE_300 y_held_1_before_300 load_out_held_1_before_300 vdd vss FANOUT_INVERTER
XHELD_1_BEFORE_200 a_held_1_before_200 vss clk y_held_1_before_200 vdd vss SDOM_OR2
C_HELD_1_BEFORE_200 y_held_1_before_200 0 1f
XLOAD_HELD_1_BEFORE_200 y_held_1_before_200 load_out_held_1_before_200 vdd vss FANOUT_INVERTER
XHELD_1_BEFORE_150 a_held_1_before_150 vss clk y_held_1_before_150 vdd vss SDOM_OR2
C_HELD_1_BEFORE_150 y_held_1_before_150 0 1f
XLOAD_HELD_1_BEFORE_150 y_held_1_before_150 load_out_held_1_before_150 vdd vss FANOUT_INVERTER
XHELD_1_BEFORE_100 a_held_1_before_100 vss clk y_held_1_before_100 vdd vss SDOM_OR2
C_HELD_1_BEFORE_100 y_held_1_before_100 0 1f
XLOAD_HELD_1_BEFORE_100 y_held_1_before_100 load_out_held_1_before_100 vdd vss FANOUT_INVERTER
XHELD_1_BEFORE_80 a_held_1_before_80 vss clk y_held_1_before_80 vdd vss SDOM_OR2
C_HELD_1_BEFORE_80 y_held_1_before_80 0 1f
XLOAD_HELD_1_BEFORE_80 y_held_1_before_80 load_out_held_1_before_80 vdd vss FANOUT_INVERTER
XHELD_1_BEFORE_60 a_held_1_before_60 vss clk y_held_1_before_60 vdd vss SDOM_OR2
C_HELD_1_BEFORE_60 y_held_1_before_60 0 1f
XLOAD_HELD_1_BEFORE_60 y_held_1_before_60 load_out_held_1_before_60 vdd vss FANOUT_INVERTER
XHELD_1_BEFORE_40 a_held_1_before_40 vss clk y_held_1_before_40 vdd vss SDOM_OR2
C_HELD_1_BEFORE_40 y_held_1_before_40 0 1f
XLOAD_HELD_1_BEFORE_40 y_held_1_before_40 load_out_held_1_before_40 vdd vss FANOUT_INVERTER
XHELD_1_BEFORE_20 a_held_1_before_20 vss clk y_held_1_before_20 vdd vss SDOM_OR2
C_HELD_1_BEFORE_20 y_held_1_before_20 0 1f
XLOAD_HELD_1_BEFORE_20 y_held_1_before_20 load_out_held_1_before_20 vdd vss FANOUT_INVERTER
XHELD_1_BEFORE_0 a_held_1_before_0 vss clk y_held_1_before_0 vdd vss SDOM_OR2
C_HELD_1_BEFORE_0 y_held_1_before_0 0 1f
XLOAD_HELD_1_BEFORE_0 y_held_1_before_0 load_out_held_1_before_0 vdd vss FANOUT_INVERTER
XHELD_1_AFTER_20 a_held_1_after_20 vss clk y_held_1_after_20 vdd vss SDOM_OR2
C_HELD_1_AFTER_20 y_held_1_after_20 0 1f
XLOAD_HELD_1_AFTER_20 y_held_1_after_20 load_out_held_1_after_20 vdd vss FANOUT_INVERTER
XHELD_1_AFTER_40 a_held_1_after_40 vss clk y_held_1_after_40 vdd vss SDOM_OR2
C_HELD_1_AFTER_40 y_held_1_after_40 0 1f
XLOAD_HELD_1_AFTER_40 y_held_1_after_40 load_out_held_1_after_40 vdd vss FANOUT_INVERTER
XHELD_1_AFTER_60 a_held_1_after_60 vss clk y_held_1_after_60 vdd vss SDOM_OR2
C_HELD_1_AFTER_60 y_held_1_after_60 0 1f
XLOAD_HELD_1_AFTER_60 y_held_1_after_60 load_out_held_1_after_60 vdd vss FANOUT_INVERTER
XHELD_1_AFTER_80 a_held_1_after_80 vss clk y_held_1_after_80 vdd vss SDOM_OR2
C_HELD_1_AFTER_80 y_held_1_after_80 0 1f
XLOAD_HELD_1_AFTER_80 y_held_1_after_80 load_out_held_1_after_80 vdd vss FANOUT_INVERTER
XHELD_1_AFTER_100 a_held_1_after_100 vss clk y_held_1_after_100 vdd vss SDOM_OR2
C_HELD_1_AFTER_100 y_held_1_after_100 0 1f
XLOAD_HELD_1_AFTER_100 y_held_1_after_100 load_out_held_1_after_100 vdd vss FANOUT_INVERTER

* held 0, a rises 200 ps into precharge, y must stay 0
XHELD_0_BEFORE_300 a_held_0_before_300 vss clk y_held_0_before_300 vdd vss SDOM_OR2
C_HELD_0_BEFORE_300 y_held_0_before_300 0 1f
XLOAD_HELD_0_BEFORE_300 y_held_0_before_300 load_out_held_0_before_300 vdd vss FANOUT_INVERTER
XHELD_0_BEFORE_200 a_held_0_before_200 vss clk y_held_0_before_200 vdd vss SDOM_OR2
C_HELD_0_BEFORE_200 y_held_0_before_200 0 1f
XLOAD_HELD_0_BEFORE_200 y_held_0_before_200 load_out_held_0_before_200 vdd vss FANOUT_INVERTER
XHELD_0_BEFORE_150 a_held_0_before_150 vss clk y_held_0_before_150 vdd vss SDOM_OR2
C_HELD_0_BEFORE_150 y_held_0_before_150 0 1f
XLOAD_HELD_0_BEFORE_150 y_held_0_before_150 load_out_held_0_before_150 vdd vss FANOUT_INVERTER
XHELD_0_BEFORE_100 a_held_0_before_100 vss clk y_held_0_before_100 vdd vss SDOM_OR2
C_HELD_0_BEFORE_100 y_held_0_before_100 0 1f
XLOAD_HELD_0_BEFORE_100 y_held_0_before_100 load_out_held_0_before_100 vdd vss FANOUT_INVERTER
XHELD_0_BEFORE_80 a_held_0_before_80 vss clk y_held_0_before_80 vdd vss SDOM_OR2
C_HELD_0_BEFORE_80 y_held_0_before_80 0 1f
XLOAD_HELD_0_BEFORE_80 y_held_0_before_80 load_out_held_0_before_80 vdd vss FANOUT_INVERTER
XHELD_0_BEFORE_60 a_held_0_before_60 vss clk y_held_0_before_60 vdd vss SDOM_OR2
C_HELD_0_BEFORE_60 y_held_0_before_60 0 1f
XLOAD_HELD_0_BEFORE_60 y_held_0_before_60 load_out_held_0_before_60 vdd vss FANOUT_INVERTER
XHELD_0_BEFORE_40 a_held_0_before_40 vss clk y_held_0_before_40 vdd vss SDOM_OR2
C_HELD_0_BEFORE_40 y_held_0_before_40 0 1f
XLOAD_HELD_0_BEFORE_40 y_held_0_before_40 load_out_held_0_before_40 vdd vss FANOUT_INVERTER
XHELD_0_BEFORE_20 a_held_0_before_20 vss clk y_held_0_before_20 vdd vss SDOM_OR2
C_HELD_0_BEFORE_20 y_held_0_before_20 0 1f
XLOAD_HELD_0_BEFORE_20 y_held_0_before_20 load_out_held_0_before_20 vdd vss FANOUT_INVERTER
XHELD_0_BEFORE_0 a_held_0_before_0 vss clk y_held_0_before_0 vdd vss SDOM_OR2
C_HELD_0_BEFORE_0 y_held_0_before_0 0 1f
XLOAD_HELD_0_BEFORE_0 y_held_0_before_0 load_out_held_0_before_0 vdd vss FANOUT_INVERTER
XHELD_0_AFTER_20 a_held_0_after_20 vss clk y_held_0_after_20 vdd vss SDOM_OR2
C_HELD_0_AFTER_20 y_held_0_after_20 0 1f
XLOAD_HELD_0_AFTER_20 y_held_0_after_20 load_out_held_0_after_20 vdd vss FANOUT_INVERTER
XHELD_0_AFTER_40 a_held_0_after_40 vss clk y_held_0_after_40 vdd vss SDOM_OR2
C_HELD_0_AFTER_40 y_held_0_after_40 0 1f
XLOAD_HELD_0_AFTER_40 y_held_0_after_40 load_out_held_0_after_40 vdd vss FANOUT_INVERTER
XHELD_0_AFTER_60 a_held_0_after_60 vss clk y_held_0_after_60 vdd vss SDOM_OR2
C_HELD_0_AFTER_60 y_held_0_after_60 0 1f
XLOAD_HELD_0_AFTER_60 y_held_0_after_60 load_out_held_0_after_60 vdd vss FANOUT_INVERTER
XHELD_0_AFTER_80 a_held_0_after_80 vss clk y_held_0_after_80 vdd vss SDOM_OR2
C_HELD_0_AFTER_80 y_held_0_after_80 0 1f
XLOAD_HELD_0_AFTER_80 y_held_0_after_80 load_out_held_0_after_80 vdd vss FANOUT_INVERTER
XHELD_0_AFTER_100 a_held_0_after_100 vss clk y_held_0_after_100 vdd vss SDOM_OR2
C_HELD_0_AFTER_100 y_held_0_after_100 0 1f
XLOAD_HELD_0_AFTER_100 y_held_0_after_100 load_out_held_0_after_100 vdd vss FANOUT_INVERTER

.control
set num_threads=1
tran 1p 3.5n 0 5p
foreach copy held_1_before_300 held_1_before_200 held_1_before_150 held_1_before_100 held_1_before_80 held_1_before_60 held_1_before_40 held_1_before_20 held_1_before_0 held_1_after_20 held_1_after_40 held_1_after_60 held_1_after_80 held_1_after_100
  meas tran n_dyn_low min v(x{$copy}.n_dyn) from=2.4n to=3.5n
  meas tran y_end find v(y_{$copy}) at=3.49n
  echo "case4_{$copy}_n_dyn_min_v = $&n_dyn_low"
  echo "case4_{$copy}_y_end_of_evaluation_v = $&y_end"
  * a y that never falls leaves no delay
  let delay = -1
  meas tran delay trig v(clk) val=0.6 rise=2 targ v(y_{$copy}) val=0.6 fall=1 td=2.5n
  if delay > 0
    let delay_ps = 1e12*delay
    echo "case4_{$copy}_clk_to_y_fall_ps = $&delay_ps"
  else
    echo "case4_{$copy}_clk_to_y_fall_ps = none"
  end
end
foreach copy held_0_before_300 held_0_before_200 held_0_before_150 held_0_before_100 held_0_before_80 held_0_before_60 held_0_before_40 held_0_before_20 held_0_before_0 held_0_after_20 held_0_after_40 held_0_after_60 held_0_after_80 held_0_after_100
  meas tran n_dyn_low min v(x{$copy}.n_dyn) from=2.4n to=3.5n
  meas tran y_at_rise find v(y_{$copy}) at=2.52n
  meas tran y_high max v(y_{$copy}) from=2.6n to=3.5n
  meas tran y_end find v(y_{$copy}) at=3.49n
  echo "case4_{$copy}_n_dyn_min_v = $&n_dyn_low"
  echo "case4_{$copy}_y_at_clk_rise_v = $&y_at_rise"
  echo "case4_{$copy}_y_max_from_80ps_after_rise_v = $&y_high"
  echo "case4_{$copy}_y_end_of_evaluation_v = $&y_end"
end
.endc
.end
