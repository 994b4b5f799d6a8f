output holding of SDOM_OR2 through precharge, a 10 us park and each clock rise

* Inputs change only in precharge, with the fall of CLK or 200 ps or more after it, and fall
* 300 ps before a rise. worst_distance_pct is the distance toward the other rail, and
* worst_beyond_rail_pct the excursion past the held rail that coupling drives. Rule 3 bounds both
* sides, so holding_distance_pct is the larger of the two wherever the rule applies. The options keep peaks within 0.2 % of
* VDD of a run with 1 ps steps. A ramp of 31 ps takes 18.6 ps from 20 % to 80 %, the smallest
* slew index of the kit's Liberty, and 1 fF is its smallest load index.
.options trtol=1 reltol=1e-4 chgtol=1e-16
.param tr=31p
.param h={tr/2}
.param cload=1f
* the park of 10 us ends at last, which the control section repeats
.param last=10.004u

* clock at 50 % rising at 1 and 3 ns, falling at 2 ns and at 4 ns into the park, rising at last
VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 {1n-h} 0 {1n+h} {vdd} {2n-h} {vdd} {2n+h} 0 {3n-h} 0 {3n+h} {vdd}
+ {4n-h} {vdd} {4n+h} 0 {last-h} 0 {last+h} {vdd})

* held 0, a pulse in the second precharge and a rise in the park that falls before its end
VPULSE pulse 0 pwl(0 0 {2.2n-h} 0 {2.2n+h} {vdd} {2.7n-h} {vdd} {2.7n+h} 0 {4.2n-h} 0
+ {4.2n+h} {vdd} {last-0.3n-h} {vdd} {last-0.3n+h} 0)
* held 1, an input that stays high
VHIGH high 0 {vdd}
* held 1, a falls with CLK and b rises 400 ps later, then b falls with CLK into the park
VSWAP_A swap_a 0 pwl(0 {vdd} {2n-h} {vdd} {2n+h} 0)
VSWAP_B swap_b 0 pwl(0 0 {2.4n-h} 0 {2.4n+h} {vdd} {4n-h} {vdd} {4n+h} 0)

XHELD0_A pulse vss clk y_held0_a vdd vss SDOM_OR2
XHELD0_B vss pulse clk y_held0_b vdd vss SDOM_OR2
* held 0 with every input low throughout, so each rise of CLK evaluates 0 again
XHELD0_LOW vss vss clk y_held0_low vdd vss SDOM_OR2
XHELD1_A high vss clk y_held1_a vdd vss SDOM_OR2
XHELD1_B vss high clk y_held1_b vdd vss SDOM_OR2
XHELD1_SWAP swap_a swap_b clk y_held1_swap vdd vss SDOM_OR2
C_HELD0_A y_held0_a 0 {cload}
C_HELD0_B y_held0_b 0 {cload}
C_HELD0_LOW y_held0_low 0 {cload}
C_HELD1_A y_held1_a 0 {cload}
C_HELD1_B y_held1_b 0 {cload}
C_HELD1_SWAP y_held1_swap 0 {cload}

.control
set num_threads=1
tran 0.5p 10.005u 0 10n
let last = 10.004e-6
let window_end = last + 1e-9
* a run that stopped early leaves the last windows empty, and their measures read 0
let reached = time[length(time) - 1]
if reached < window_end - 1e-12
  echo "holding: the transient stopped at $&reached s"
  quit 1
end
meas tran supply find v(vdd) at=0

* held 0 through the second precharge, the rise at 3 ns, the park and the rise after it
foreach copy held0_a held0_b held0_low
  meas tran {$copy}_pre_high max v(y_{$copy}) from=2n to=3n
  meas tran {$copy}_pre_low min v(y_{$copy}) from=2n to=3n
  meas tran {$copy}_rise_high max v(y_{$copy}) from=3n to=4n
  meas tran {$copy}_rise_low min v(y_{$copy}) from=3n to=4n
  meas tran {$copy}_park_high max v(y_{$copy}) from=4n to=$&last
  meas tran {$copy}_park_low min v(y_{$copy}) from=4n to=$&last
  meas tran {$copy}_last_high max v(y_{$copy}) from=$&last to=$&window_end
  meas tran {$copy}_last_low min v(y_{$copy}) from=$&last to=$&window_end
  let {$copy}_precharge_pct = 100*{$copy}_pre_high/supply
  let {$copy}_rise_pct = 100*{$copy}_rise_high/supply
  let {$copy}_park_pct = 100*{$copy}_park_high/supply
  let {$copy}_rise_after_park_pct = 100*{$copy}_last_high/supply
  let {$copy}_beyond_pct = -100*min(min({$copy}_pre_low, {$copy}_rise_low), min({$copy}_park_low, {$copy}_last_low))/supply
end

* held 1 through the same windows, where each rise of CLK gives the dip
foreach copy held1_a held1_b held1_swap
  meas tran {$copy}_pre_high max v(y_{$copy}) from=2n to=3n
  meas tran {$copy}_pre_low min v(y_{$copy}) from=2n to=3n
  meas tran {$copy}_rise_high max v(y_{$copy}) from=3n to=4n
  meas tran {$copy}_rise_low min v(y_{$copy}) from=3n to=4n
  meas tran {$copy}_park_high max v(y_{$copy}) from=4n to=$&last
  meas tran {$copy}_park_low min v(y_{$copy}) from=4n to=$&last
  let {$copy}_precharge_pct = 100*(supply - {$copy}_pre_low)/supply
  let {$copy}_dip_pct = 100*{$copy}_rise_low/supply
  let {$copy}_park_pct = 100*(supply - {$copy}_park_low)/supply
  let {$copy}_beyond_pct = 100*(max(max({$copy}_pre_high, {$copy}_rise_high), {$copy}_park_high) - supply)/supply
end
* swap has every input low after the park, so its last evaluation is a fall
foreach copy held1_a held1_b
  meas tran {$copy}_last_high max v(y_{$copy}) from=$&last to=$&window_end
  meas tran {$copy}_last_low min v(y_{$copy}) from=$&last to=$&window_end
  let {$copy}_dip_after_park_pct = 100*{$copy}_last_low/supply
  let {$copy}_beyond_pct = max({$copy}_beyond_pct, 100*({$copy}_last_high - supply)/supply)
end

* worst of each kind
let worst_distance_pct = 0
foreach figure held0_a_precharge_pct held0_a_rise_pct held0_a_park_pct held0_a_rise_after_park_pct held0_b_precharge_pct held0_b_rise_pct held0_b_park_pct held0_b_rise_after_park_pct held0_low_precharge_pct held0_low_rise_pct held0_low_park_pct held0_low_rise_after_park_pct held1_a_precharge_pct held1_a_park_pct held1_b_precharge_pct held1_b_park_pct held1_swap_precharge_pct held1_swap_park_pct
  unlet value
  let value = $figure
  echo "$figure = $&value"
  let worst_distance_pct = max(worst_distance_pct, value)
end
let lowest_dip_pct = 100
foreach figure held1_a_dip_pct held1_a_dip_after_park_pct held1_b_dip_pct held1_b_dip_after_park_pct held1_swap_dip_pct
  unlet value
  let value = $figure
  echo "$figure = $&value"
  let lowest_dip_pct = min(lowest_dip_pct, value)
end
let worst_beyond_rail_pct = 0
foreach figure held0_a_beyond_pct held0_b_beyond_pct held0_low_beyond_pct held1_a_beyond_pct held1_b_beyond_pct held1_swap_beyond_pct
  unlet value
  let value = $figure
  echo "$figure = $&value"
  let worst_beyond_rail_pct = max(worst_beyond_rail_pct, value)
end
echo "worst_distance_pct = $&worst_distance_pct"
echo "lowest_dip_pct = $&lowest_dip_pct"
echo "worst_beyond_rail_pct = $&worst_beyond_rail_pct"

* rule 3 keeps Y within 10 % of VDD of its held level on either side: a held 0 in every window,
* a held 1 through precharge and the park, where a rise of CLK bounds only its dip
let holding_distance_pct = worst_distance_pct
foreach copy held0_a held0_b held0_low
  let low_side = -100*min(min({$copy}_pre_low, {$copy}_rise_low), min({$copy}_park_low, {$copy}_last_low))/supply
  let holding_distance_pct = max(holding_distance_pct, low_side)
end
foreach copy held1_a held1_b held1_swap
  let high_side = 100*(max({$copy}_pre_high, {$copy}_park_high) - supply)/supply
  let holding_distance_pct = max(holding_distance_pct, high_side)
end
echo "holding_distance_pct = $&holding_distance_pct"
.endc
.end
