cost of MN5, its clock delay and the output keeper in delay and energy

* SDOM_OR2 runs beside two bench netlists at its sizes, the stage with MN5 on CLK and no clock
* delay, and the nine-device stage without MN5 and the output keeper. A rises in precharge before
* the second evaluation, stays high through the third, falls in precharge before the fourth and
* rises in the sixth evaluation. A cycle runs from the fall of CLK before an evaluation to the
* fall after it. The nine-device stage drifts in precharge, so its clock arcs have no start, and
* it gives the level of Y 50 ps before the rise of CLK instead.
.options trtol=1 reltol=1e-4 chgtol=1e-16
.include $ROOT/benches/domino/stages.inc
.param tr=31p
.param h={tr/2}
.param cload=1f

VSS vss 0 0
VA a 0 pwl(0 0 {2.2n-h} 0 {2.2n+h} {vdd} {6.2n-h} {vdd} {6.2n+h} 0 {11.3n-h} 0 {11.3n+h} {vdd})

XSDOM a vss clk_sdom y_sdom vdd_sdom vss SDOM_OR2
XMN5_ON_CLK a vss clk_mn5_on_clk y_mn5_on_clk vdd_mn5_on_clk vss OR2_MN5_ON_CLK
XNINE_DEVICE a vss clk_nine_device y_nine_device vdd_nine_device vss OR2_NINE_DEVICE
C_SDOM y_sdom 0 {cload}
C_MN5_ON_CLK y_mn5_on_clk 0 {cload}
C_NINE_DEVICE y_nine_device 0 {cload}
VDD_SDOM vdd_sdom 0 {vdd}
VDD_MN5_ON_CLK vdd_mn5_on_clk 0 {vdd}
VDD_NINE_DEVICE vdd_nine_device 0 {vdd}
* clock at 50 % rising at 1, 3, 5, 7, 9 and 11 ns and falling at 2, 4, 6, 8 and 10 ns
VCLK_SDOM clk_sdom 0 pulse(0 {vdd} {1n-h} {tr} {tr} {1n-tr} 2n)
VCLK_MN5_ON_CLK clk_mn5_on_clk 0 pulse(0 {vdd} {1n-h} {tr} {tr} {1n-tr} 2n)
VCLK_NINE_DEVICE clk_nine_device 0 pulse(0 {vdd} {1n-h} {tr} {tr} {1n-tr} 2n)

.control
set num_threads=1
* only the vectors that the measures read
save v(vdd_sdom)
foreach copy sdom mn5_on_clk nine_device
  save i(vdd_{$copy}) v(clk_{$copy}) i(vclk_{$copy}) v(y_{$copy})
end
tran 0.5p 12n 0 10p
let reached = time[length(time) - 1]
if reached < 12e-9 - 1e-12
  echo "cost: the transient stopped at $&reached s"
  quit 1
end
meas tran supply find v(vdd_sdom) at=0
let half = supply/2

* energy per cycle from the supply, and from the clock source in a held-0 cycle
foreach copy sdom mn5_on_clk nine_device
  let {$copy}_clock_power = -v(clk_{$copy})*i(vclk_{$copy})
  meas tran {$copy}_charge_rise integ i(vdd_{$copy}) from=2n to=4n
  meas tran {$copy}_charge_hold1 integ i(vdd_{$copy}) from=4n to=6n
  meas tran {$copy}_charge_fall integ i(vdd_{$copy}) from=6n to=8n
  meas tran {$copy}_charge_hold0 integ i(vdd_{$copy}) from=8n to=10n
  meas tran {$copy}_clock_hold0 integ {$copy}_clock_power from=8n to=10n
  let {$copy}_rise_fj = -1e15*supply*{$copy}_charge_rise
  let {$copy}_held_1_fj = -1e15*supply*{$copy}_charge_hold1
  let {$copy}_fall_fj = -1e15*supply*{$copy}_charge_fall
  let {$copy}_held_0_fj = -1e15*supply*{$copy}_charge_hold0
  let {$copy}_clock_fj = 1e15*{$copy}_clock_hold0
  unlet value
  let value = {$copy}_rise_fj
  echo "{$copy}_rise_cycle_energy_fj = $&value"
  unlet value
  let value = {$copy}_held_1_fj
  echo "{$copy}_held_1_cycle_energy_fj = $&value"
  unlet value
  let value = {$copy}_fall_fj
  echo "{$copy}_fall_cycle_energy_fj = $&value"
  unlet value
  let value = {$copy}_held_0_fj
  echo "{$copy}_held_0_cycle_energy_fj = $&value"
  unlet value
  let value = {$copy}_clock_fj
  echo "{$copy}_clock_energy_fj = $&value"
  meas tran {$copy}_a_rise trig at=11.3n targ v(y_{$copy}) val=$&half rise=1 td=11.3n
  let {$copy}_a_rise_ps = 1e12*{$copy}_a_rise
  unlet value
  let value = {$copy}_a_rise_ps
  echo "{$copy}_a_rise_to_y_rise_ps = $&value"
end

* clock arcs where Y starts from its held rail
foreach copy sdom mn5_on_clk
  meas tran {$copy}_clk_rise trig at=3n targ v(y_{$copy}) val=$&half rise=1 td=3n
  meas tran {$copy}_clk_fall trig at=7n targ v(y_{$copy}) val=$&half fall=1 td=7n
  let {$copy}_clk_rise_ps = 1e12*{$copy}_clk_rise
  let {$copy}_clk_fall_ps = 1e12*{$copy}_clk_fall
  unlet value
  let value = {$copy}_clk_rise_ps
  echo "{$copy}_clk_rise_to_y_rise_ps = $&value"
  unlet value
  let value = {$copy}_clk_fall_ps
  echo "{$copy}_clk_rise_to_y_fall_ps = $&value"
end
meas tran nine_device_y_before_rise find v(y_nine_device) at=2.95n
meas tran nine_device_y_before_fall find v(y_nine_device) at=6.95n
let nine_device_before_rise_pct = 100*nine_device_y_before_rise/supply
let nine_device_before_fall_pct = 100*nine_device_y_before_fall/supply
echo "nine_device_y_at_clk_rise_from_0_pct = $&nine_device_before_rise_pct"
echo "nine_device_y_at_clk_rise_from_1_pct = $&nine_device_before_fall_pct"

* cost of the clock delay, and of MN5 with the output keeper, where both stages give a figure
let clock_delay_rise_cost_ps = sdom_clk_rise_ps - mn5_on_clk_clk_rise_ps
let clock_delay_fall_cost_ps = sdom_clk_fall_ps - mn5_on_clk_clk_fall_ps
let clock_delay_energy_cost_fj = sdom_held_0_fj - mn5_on_clk_held_0_fj
let mn5_keeper_a_rise_cost_ps = mn5_on_clk_a_rise_ps - nine_device_a_rise_ps
echo "clock_delay_clk_rise_to_y_rise_cost_ps = $&clock_delay_rise_cost_ps"
echo "clock_delay_clk_rise_to_y_fall_cost_ps = $&clock_delay_fall_cost_ps"
echo "clock_delay_held_0_cycle_energy_cost_fj = $&clock_delay_energy_cost_fj"
echo "mn5_and_keeper_a_rise_to_y_rise_cost_ps = $&mn5_keeper_a_rise_cost_ps"
.endc
.end
