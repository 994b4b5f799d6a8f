* case 1, static supply path while CLK is parked low

.lib cornerMOSlv.lib mos_tt
.include sdom_stage.inc
.param vdd=1.2
.temp 25
.options method=gear

* edges are 40 ps ramps, 0 to 100 %
VSS vss 0 0
VCLK clk 0 pwl(0 0 0.5n 0 0.54n {vdd} 1.5n {vdd} 1.54n 0 1001.5n 0 1001.54n {vdd})
* a rises 200 ps into the parked phase
VA_RISE a_rise 0 pwl(0 0 1.7n 0 1.74n {vdd})
* a high through the first evaluation and the park, falls 500 ps before the last rise
VA_HIGH a_high 0 pwl(0 {vdd} 1001n {vdd} 1001.04n 0)

* each copy on its own supplies so currents separate
VDD_DRAWN_Y0 vdd_drawn_y0 0 {vdd}
VDD_DRAWN_Y1 vdd_drawn_y1 0 {vdd}
VDD_DRAWN_QUIET vdd_drawn_quiet 0 {vdd}
VDD_GATED_Y0 vdd_gated_y0 0 {vdd}
VDD_GATED_Y1 vdd_gated_y1 0 {vdd}
VLOAD_DRAWN_Y0 vdd_load_drawn_y0 0 {vdd}
VLOAD_DRAWN_Y1 vdd_load_drawn_y1 0 {vdd}
VLOAD_DRAWN_QUIET vdd_load_drawn_quiet 0 {vdd}
VLOAD_GATED_Y0 vdd_load_gated_y0 0 {vdd}
VLOAD_GATED_Y1 vdd_load_gated_y1 0 {vdd}

* drawn is the stage as drawn, gated has MN5 between Y and MNO
* y held at 0, a rises in precharge
XDRAWN_Y0 a_rise vss clk y_drawn_y0 vdd_drawn_y0 vss SDOM_OR2
XGATED_Y0 a_rise vss clk y_gated_y0 vdd_gated_y0 vss SDOM_OR2_GATED
* y held at 1, a stays high
XDRAWN_Y1 a_high vss clk y_drawn_y1 vdd_drawn_y1 vss SDOM_OR2
XGATED_Y1 a_high vss clk y_gated_y1 vdd_gated_y1 vss SDOM_OR2_GATED
* leakage floor, inputs low
XDRAWN_QUIET vss vss clk y_drawn_quiet vdd_drawn_quiet vss SDOM_OR2

* load of 1 fF and an INV_X1-sized fanout
C_DRAWN_Y0 y_drawn_y0 0 1f
C_DRAWN_Y1 y_drawn_y1 0 1f
C_DRAWN_QUIET y_drawn_quiet 0 1f
C_GATED_Y0 y_gated_y0 0 1f
C_GATED_Y1 y_gated_y1 0 1f
XLOAD_DRAWN_Y0 y_drawn_y0 load_out_drawn_y0 vdd_load_drawn_y0 vss FANOUT_INVERTER
XLOAD_DRAWN_Y1 y_drawn_y1 load_out_drawn_y1 vdd_load_drawn_y1 vss FANOUT_INVERTER
XLOAD_DRAWN_QUIET y_drawn_quiet load_out_drawn_quiet vdd_load_drawn_quiet vss FANOUT_INVERTER
XLOAD_GATED_Y0 y_gated_y0 load_out_gated_y0 vdd_load_gated_y0 vss FANOUT_INVERTER
XLOAD_GATED_Y1 y_gated_y1 load_out_gated_y1 vdd_load_gated_y1 vss FANOUT_INVERTER

.control
set num_threads=1
tran 1p 1003n 0 0.2n
* parked window, the last 100 ns of the park
foreach copy drawn_y0 drawn_y1 drawn_quiet gated_y0 gated_y1
  meas tran i_cell avg i(vdd_$copy) from=900n to=1000n
  meas tran i_fanout avg i(vload_$copy) from=900n to=1000n
  meas tran y_level avg v(y_$copy) from=900n to=1000n
  meas tran y_low min v(y_$copy) from=1.6n to=1001n
  meas tran y_high max v(y_$copy) from=1.6n to=1001n
  meas tran foot_level avg v(x{$copy}.n_foot) from=900n to=1000n
  let cell_ua = -1e6*i_cell
  let fanout_ua = -1e6*i_fanout
  echo "case1_{$copy}_cell_current_ua = $&cell_ua"
  echo "case1_{$copy}_fanout_current_ua = $&fanout_ua"
  echo "case1_{$copy}_y_parked_v = $&y_level"
  echo "case1_{$copy}_y_min_in_park_v = $&y_low"
  echo "case1_{$copy}_y_max_in_park_v = $&y_high"
  echo "case1_{$copy}_n_foot_parked_v = $&foot_level"
end
* cost of the fix, clk rise to y fall after the park
foreach copy drawn_y1 gated_y1
  meas tran delay trig v(clk) val=0.6 rise=1 td=1001n targ v(y_$copy) val=0.6 fall=1 td=1001n
  let delay_ps = 1e12*delay
  echo "case1_{$copy}_clk_to_y_fall_ps = $&delay_ps"
end
.endc
.end
