CLK pin capacitance of SDOM_OR2, as the characteriser defines it

* The characteriser's pin runs in warden/char: every input low, Y held at 0 by an evaluation, then
* CLK rises, and in a second run falls, at the smallest slew index and load. An edge's capacitance
* is the charge that the CLK source delivers from 50 ps before its ramp to 2.03 ns after the ramp,
* over VDD, and the Liberty capacitance is the mean of the rise and the fall. A ramp of 31 ps takes
* 18.6 ps from 20 % to 80 %.
.options trtol=1 reltol=1e-4 chgtol=1e-16
.param tr=31p
.param h={tr/2}
.param cload=1f

* CLK at 50 % rising at 1 ns and 4 ns and falling at 2.5 ns and 7 ns
VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 pwl(0 0 {1n-h} 0 {1n+h} {vdd} {2.5n-h} {vdd} {2.5n+h} 0 {4n-h} 0 {4n+h} {vdd}
+ {7n-h} {vdd} {7n+h} 0)

XSDOM vss vss clk y vdd vss SDOM_OR2
C_Y y 0 {cload}

.control
set num_threads=1
* only the vectors that the measures read
save v(vdd) v(y) i(vclk)
tran 0.5p 9.5n 0 10p
let reached = time[length(time) - 1]
if reached < 9.5e-9 - 1e-12
  echo "clock_pin: the transient stopped at $&reached s"
  quit 1
end
meas tran supply find v(vdd) at=0
let h = 15.5e-12
let tr = 31e-12
let rise_start = 4e-9 - h - 50e-12
let rise_end = 4e-9 - h + tr + 2.03e-9
let fall_start = 7e-9 - h - 50e-12
let fall_end = 7e-9 - h + tr + 2.03e-9

* Y must stay held at 0 through both edges, as the characteriser checks
meas tran y_highest max v(y) from=2.5e-9 to=9.5e-9
let y_highest_pct = 100*y_highest/supply
if y_highest_pct > 10
  echo "clock_pin: Y rose to $&y_highest_pct % of VDD"
  quit 1
end

* a source's branch current is positive where the source sinks current from its node
meas tran rise_sunk integ i(vclk) from=$&rise_start to=$&rise_end
meas tran fall_sunk integ i(vclk) from=$&fall_start to=$&fall_end
let rise_ff = -1e15*rise_sunk/supply
let fall_ff = 1e15*fall_sunk/supply
let mean_ff = (rise_ff + fall_ff)/2
echo "sdom_or2_clk_rise_capacitance_ff = $&rise_ff"
echo "sdom_or2_clk_fall_capacitance_ff = $&fall_ff"
echo "sdom_or2_clk_capacitance_ff = $&mean_ff"
echo "sdom_or2_clk_y_highest_pct = $&y_highest_pct"
.endc
.end
