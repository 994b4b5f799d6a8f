parked supply current of SDOM_OR2 in each input state and held level

* Inputs change 200 ps after the fall of CLK, so a held level is the one that the evaluation
* before the park gave. With CLK parked high, Y at 1 with every input low is reached only by an
* input that falls in evaluation, which the monotonic-input rule forbids. Nothing holds its
* discharged N_DYN, which leakage recharges, so Y falls during the park when hot and the current
* depends on when. That copy is printed and left out of the ratio.
* The currents are read after the park, and a reltol of 1e-3 moved the cells' currents by less
* than 0.1 % from 1e-4 on the extracted cells.
.options trtol=1 reltol=1e-3 chgtol=1e-16
.param tr=31p
.param h={tr/2}
.param cload=1f
* the park of 10 us ends at park_end, which the control section repeats
.param park_end=10.004u

* clock at 50 % rising at 1 and 3 ns and falling at 2 ns, then falling at 4 ns or staying high
VSS vss 0 0
VCLK_LOW clk_low 0 pwl(0 0 {1n-h} 0 {1n+h} {vdd} {2n-h} {vdd} {2n+h} 0 {3n-h} 0 {3n+h} {vdd}
+ {4n-h} {vdd} {4n+h} 0)
VCLK_HIGH clk_high 0 pwl(0 0 {1n-h} 0 {1n+h} {vdd} {2n-h} {vdd} {2n+h} 0 {3n-h} 0 {3n+h} {vdd})
VHIGH high 0 {vdd}
VRISE rise 0 pwl(0 0 {4.2n-h} 0 {4.2n+h} {vdd})
VFALL fall 0 pwl(0 {vdd} {4.2n-h} {vdd} {4.2n+h} 0)
VEVAL_FALL eval_fall 0 pwl(0 {vdd} {3.5n-h} {vdd} {3.5n+h} 0)

* clock parked low, each cell and its INV_X1 fanout on supplies of their own
XLOW_Y0_NONE vss vss clk_low y_low_y0_none vdd_low_y0_none vss SDOM_OR2
XFANOUT_LOW_Y0_NONE y_low_y0_none fanout_low_y0_none vdd_fanout_low_y0_none vss INV_X1
C_LOW_Y0_NONE y_low_y0_none 0 {cload}
VDD_LOW_Y0_NONE vdd_low_y0_none 0 {vdd}
VFANOUT_LOW_Y0_NONE vdd_fanout_low_y0_none 0 {vdd}
XLOW_Y0_A rise vss clk_low y_low_y0_a vdd_low_y0_a vss SDOM_OR2
XFANOUT_LOW_Y0_A y_low_y0_a fanout_low_y0_a vdd_fanout_low_y0_a vss INV_X1
C_LOW_Y0_A y_low_y0_a 0 {cload}
VDD_LOW_Y0_A vdd_low_y0_a 0 {vdd}
VFANOUT_LOW_Y0_A vdd_fanout_low_y0_a 0 {vdd}
XLOW_Y0_B vss rise clk_low y_low_y0_b vdd_low_y0_b vss SDOM_OR2
XFANOUT_LOW_Y0_B y_low_y0_b fanout_low_y0_b vdd_fanout_low_y0_b vss INV_X1
C_LOW_Y0_B y_low_y0_b 0 {cload}
VDD_LOW_Y0_B vdd_low_y0_b 0 {vdd}
VFANOUT_LOW_Y0_B vdd_fanout_low_y0_b 0 {vdd}
XLOW_Y0_AB rise rise clk_low y_low_y0_ab vdd_low_y0_ab vss SDOM_OR2
XFANOUT_LOW_Y0_AB y_low_y0_ab fanout_low_y0_ab vdd_fanout_low_y0_ab vss INV_X1
C_LOW_Y0_AB y_low_y0_ab 0 {cload}
VDD_LOW_Y0_AB vdd_low_y0_ab 0 {vdd}
VFANOUT_LOW_Y0_AB vdd_fanout_low_y0_ab 0 {vdd}
XLOW_Y1_NONE fall vss clk_low y_low_y1_none vdd_low_y1_none vss SDOM_OR2
XFANOUT_LOW_Y1_NONE y_low_y1_none fanout_low_y1_none vdd_fanout_low_y1_none vss INV_X1
C_LOW_Y1_NONE y_low_y1_none 0 {cload}
VDD_LOW_Y1_NONE vdd_low_y1_none 0 {vdd}
VFANOUT_LOW_Y1_NONE vdd_fanout_low_y1_none 0 {vdd}
XLOW_Y1_A high vss clk_low y_low_y1_a vdd_low_y1_a vss SDOM_OR2
XFANOUT_LOW_Y1_A y_low_y1_a fanout_low_y1_a vdd_fanout_low_y1_a vss INV_X1
C_LOW_Y1_A y_low_y1_a 0 {cload}
VDD_LOW_Y1_A vdd_low_y1_a 0 {vdd}
VFANOUT_LOW_Y1_A vdd_fanout_low_y1_a 0 {vdd}
XLOW_Y1_B vss high clk_low y_low_y1_b vdd_low_y1_b vss SDOM_OR2
XFANOUT_LOW_Y1_B y_low_y1_b fanout_low_y1_b vdd_fanout_low_y1_b vss INV_X1
C_LOW_Y1_B y_low_y1_b 0 {cload}
VDD_LOW_Y1_B vdd_low_y1_b 0 {vdd}
VFANOUT_LOW_Y1_B vdd_fanout_low_y1_b 0 {vdd}
XLOW_Y1_AB high high clk_low y_low_y1_ab vdd_low_y1_ab vss SDOM_OR2
XFANOUT_LOW_Y1_AB y_low_y1_ab fanout_low_y1_ab vdd_fanout_low_y1_ab vss INV_X1
C_LOW_Y1_AB y_low_y1_ab 0 {cload}
VDD_LOW_Y1_AB vdd_low_y1_ab 0 {vdd}
VFANOUT_LOW_Y1_AB vdd_fanout_low_y1_ab 0 {vdd}

* clock parked high
XHIGH_Y0_NONE vss vss clk_high y_high_y0_none vdd_high_y0_none vss SDOM_OR2
XFANOUT_HIGH_Y0_NONE y_high_y0_none fanout_high_y0_none vdd_fanout_high_y0_none vss INV_X1
C_HIGH_Y0_NONE y_high_y0_none 0 {cload}
VDD_HIGH_Y0_NONE vdd_high_y0_none 0 {vdd}
VFANOUT_HIGH_Y0_NONE vdd_fanout_high_y0_none 0 {vdd}
XHIGH_Y1_A high vss clk_high y_high_y1_a vdd_high_y1_a vss SDOM_OR2
XFANOUT_HIGH_Y1_A y_high_y1_a fanout_high_y1_a vdd_fanout_high_y1_a vss INV_X1
C_HIGH_Y1_A y_high_y1_a 0 {cload}
VDD_HIGH_Y1_A vdd_high_y1_a 0 {vdd}
VFANOUT_HIGH_Y1_A vdd_fanout_high_y1_a 0 {vdd}
XHIGH_Y1_B vss high clk_high y_high_y1_b vdd_high_y1_b vss SDOM_OR2
XFANOUT_HIGH_Y1_B y_high_y1_b fanout_high_y1_b vdd_fanout_high_y1_b vss INV_X1
C_HIGH_Y1_B y_high_y1_b 0 {cload}
VDD_HIGH_Y1_B vdd_high_y1_b 0 {vdd}
VFANOUT_HIGH_Y1_B vdd_fanout_high_y1_b 0 {vdd}
XHIGH_Y1_AB high high clk_high y_high_y1_ab vdd_high_y1_ab vss SDOM_OR2
XFANOUT_HIGH_Y1_AB y_high_y1_ab fanout_high_y1_ab vdd_fanout_high_y1_ab vss INV_X1
C_HIGH_Y1_AB y_high_y1_ab 0 {cload}
VDD_HIGH_Y1_AB vdd_high_y1_ab 0 {vdd}
VFANOUT_HIGH_Y1_AB vdd_fanout_high_y1_ab 0 {vdd}
XHIGH_Y1_NONE eval_fall vss clk_high y_high_y1_none vdd_high_y1_none vss SDOM_OR2
XFANOUT_HIGH_Y1_NONE y_high_y1_none fanout_high_y1_none vdd_fanout_high_y1_none vss INV_X1
C_HIGH_Y1_NONE y_high_y1_none 0 {cload}
VDD_HIGH_Y1_NONE vdd_high_y1_none 0 {vdd}
VFANOUT_HIGH_Y1_NONE vdd_fanout_high_y1_none 0 {vdd}

.control
set num_threads=1
set copies = ( low_y0_none low_y0_a low_y0_b low_y0_ab low_y1_none low_y1_a low_y1_b low_y1_ab high_y0_none high_y1_a high_y1_b high_y1_ab high_y1_none )
* only the vectors that the measures read
save v(high)
foreach copy $copies
  save i(vdd_{$copy}) i(vfanout_{$copy}) v(y_{$copy})
end
tran 0.5p 10.004u 0 10n
let park_end = 10.004e-6
let window_start = park_end - 1e-6
* a run that stopped early leaves the window empty, and its measures read 0
let reached = time[length(time) - 1]
if reached < park_end - 1e-12
  echo "parked: the transient stopped at $&reached s"
  quit 1
end
meas tran supply find v(high) at=$&park_end

* average over the last microsecond of the park
foreach copy $copies
  meas tran {$copy}_supply avg i(vdd_{$copy}) from=$&window_start to=$&park_end
  meas tran {$copy}_fanout_supply avg i(vfanout_{$copy}) from=$&window_start to=$&park_end
  meas tran {$copy}_y avg v(y_{$copy}) from=$&window_start to=$&park_end
  let {$copy}_na = -1e9*{$copy}_supply
  let {$copy}_fanout_na = -1e9*{$copy}_fanout_supply
  let {$copy}_y_pct = 100*{$copy}_y/supply
  unlet value
  let value = {$copy}_na
  echo "{$copy}_na = $&value"
  unlet value
  let value = {$copy}_fanout_na
  echo "{$copy}_fanout_na = $&value"
  unlet value
  let value = {$copy}_y_pct
  echo "{$copy}_y_pct = $&value"
end

* largest current over the smaller one with every input low and Y at 0
let reference_na = min(low_y0_none_na, high_y0_none_na)
if reference_na <= 0
  echo "parked: the reference current is not positive"
  quit 1
end
let largest_na = 0
foreach figure low_y0_none_na low_y0_a_na low_y0_b_na low_y0_ab_na low_y1_none_na low_y1_a_na low_y1_b_na low_y1_ab_na high_y0_none_na high_y1_a_na high_y1_b_na high_y1_ab_na
  unlet value
  let value = $figure
  let largest_na = max(largest_na, value)
end
let parked_ratio = largest_na/reference_na
echo "largest_na = $&largest_na"
echo "reference_na = $&reference_na"
echo "parked_ratio = $&parked_ratio"
.endc
.end
