DOM_OR2 pair into SDOM_OR2 on one clock, as in warden_central, and SDOM_OR2 into SDOM_OR2

* Each copy is the block's cascade with a clock of its own: INV_X1 makes the domino clock from
* the port clk for both DOM_OR2, the SDOM_OR2 and the DOM_OR2 of ready on its tie cells. clk has
* the block's period of 8 ns, and the domino clock rises at its falls. The function is 0 in the
* first two evaluations, a or c rises 200 ps into the next precharge and stays high, so Y rises in
* the third evaluation and is held through the fourth, where SDOM_OR2 sees both DOM outputs low
* until they evaluate. Y has 1 fF and an INV_X1 with 1 fF as fanout. A ramp of 31 ps takes 18.6 ps
* from 20 % to 80 %, the smallest slew index of the kit's Liberty, and 1 fF is its smallest load
* index.
.options trtol=1 reltol=1e-4 chgtol=1e-16
.param tr=31p
.param h={tr/2}
.param cload=1f
* half the period, which the control section repeats
.param phase=4n

* clk at 50 % falling at 4, 12, 20 and 28 ns and rising at 8, 16 and 24 ns
VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 pulse({vdd} 0 {phase-h} {tr} {tr} {phase-tr} {2*phase})
VSTEP step 0 pwl(0 0 {4*phase+0.2n-h} 0 {4*phase+0.2n+h} {vdd})

* held 1 through u_or_ab into A, through u_or_cd into B, and held 0 with every input low
* The schematic netlists dip below 50 % of VDD at tt and ss. The extracted wiring of Y holds the
* dip above it, so the margin depends on the layout of SDOM_OR2.
XCLOCK_A clk clock_a vdd vss INV_X1
XOR_AB_A step vss clock_a or_ab_a vdd vss DOM_OR2
XOR_CD_A vss vss clock_a or_cd_a vdd vss DOM_OR2
XOR_ABCD_A or_ab_a or_cd_a clock_a y_a vdd vss SDOM_OR2
XHIGH_A high_a vdd vss TIEHI
XLOW_A low_a vdd vss TIELO
XREADY_A high_a low_a clock_a ready_a vdd vss DOM_OR2
XFANOUT_A y_a fanout_a vdd vss INV_X1
C_Y_A y_a 0 {cload}
C_FANOUT_A fanout_a 0 {cload}
C_READY_A ready_a 0 {cload}

XCLOCK_C clk clock_c vdd vss INV_X1
XOR_AB_C vss vss clock_c or_ab_c vdd vss DOM_OR2
XOR_CD_C step vss clock_c or_cd_c vdd vss DOM_OR2
XOR_ABCD_C or_ab_c or_cd_c clock_c y_c vdd vss SDOM_OR2
XHIGH_C high_c vdd vss TIEHI
XLOW_C low_c vdd vss TIELO
XREADY_C high_c low_c clock_c ready_c vdd vss DOM_OR2
XFANOUT_C y_c fanout_c vdd vss INV_X1
C_Y_C y_c 0 {cload}
C_FANOUT_C fanout_c 0 {cload}
C_READY_C ready_c 0 {cload}

XCLOCK_HELD0 clk clock_held0 vdd vss INV_X1
XOR_AB_HELD0 vss vss clock_held0 or_ab_held0 vdd vss DOM_OR2
XOR_CD_HELD0 vss vss clock_held0 or_cd_held0 vdd vss DOM_OR2
XOR_ABCD_HELD0 or_ab_held0 or_cd_held0 clock_held0 y_held0 vdd vss SDOM_OR2
XHIGH_HELD0 high_held0 vdd vss TIEHI
XLOW_HELD0 low_held0 vdd vss TIELO
XREADY_HELD0 high_held0 low_held0 clock_held0 ready_held0 vdd vss DOM_OR2
XFANOUT_HELD0 y_held0 fanout_held0 vdd vss INV_X1
C_Y_HELD0 y_held0 0 {cload}
C_FANOUT_HELD0 fanout_held0 0 {cload}
C_READY_HELD0 ready_held0 0 {cload}

* SDOM_OR2 into SDOM_OR2, the first holding 1 from the same step
* The operating point may leave the first at 1. Its fall in the first evaluation is then the late
* input of rule 2, and the second stage wrongly holds 1 until the next, so the function is 0 twice.
XCLOCK_SDOM clk clock_sdom vdd vss INV_X1
XFIRST_SDOM step vss clock_sdom first_sdom vdd vss SDOM_OR2
XSECOND_SDOM first_sdom vss clock_sdom y_sdom vdd vss SDOM_OR2
XFANOUT_SDOM y_sdom fanout_sdom vdd vss INV_X1
C_Y_SDOM y_sdom 0 {cload}
C_FANOUT_SDOM fanout_sdom 0 {cload}

.control
set num_threads=1
* only the vectors that the measures read
save v(vdd) v(y_held0)
foreach copy a c sdom
  save v(y_{$copy}) v(clock_{$copy}) v(fanout_{$copy})
end
tran 0.5p 32n 0 5p
* a run that stopped early leaves the last window empty
let reached = time[length(time) - 1]
if reached < 32e-9 - 1e-12
  echo "cascade: the transient stopped at $&reached s"
  quit 1
end
meas tran supply find v(vdd) at=0
let half = supply/2

* Y is read as clk starts to rise after the third evaluation, and the held 1 through the fourth
let phase = 4e-9
let h = 15.5e-12
let rise_end = 6*phase - h
let held_start = 7*phase - h
let held_end = 8*phase - h
foreach copy a c sdom
  meas tran {$copy}_risen find v(y_{$copy}) at=$&rise_end
  meas tran {$copy}_low min v(y_{$copy}) from=$&held_start to=$&held_end
  meas tran {$copy}_low_at min_at v(y_{$copy}) from=$&held_start to=$&held_end
  meas tran {$copy}_clock_rise when v(clock_{$copy})=$&half rise=1 td=$&held_start
  meas tran {$copy}_fanout_high max v(fanout_{$copy}) from=$&held_start to=$&held_end
  let {$copy}_first_eval_pct = 100*{$copy}_risen/supply
  let {$copy}_dip_pct = 100*{$copy}_low/supply
  let {$copy}_dip_after_clock_ps = 1e12*({$copy}_low_at - {$copy}_clock_rise)
  let {$copy}_fanout_rise_pct = 100*{$copy}_fanout_high/supply
end

* held 0 from the end of the first evaluation to the end of the last with every input low, and
* through the precharge before the rise on the other copies
let zero_start = 2*phase - h
let precharge_start = 4*phase - h
let precharge_end = 5*phase - h
meas tran held0_high max v(y_held0) from=$&zero_start to=$&held_end
let cascade_held0_pct = 100*held0_high/supply
foreach copy a c sdom
  meas tran {$copy}_zero_high max v(y_{$copy}) from=$&precharge_start to=$&precharge_end
  let cascade_held0_pct = max(cascade_held0_pct, 100*{$copy}_zero_high/supply)
end

foreach kind first_eval_pct dip_pct dip_after_clock_ps fanout_rise_pct
  foreach copy a c
    unlet value
    let value = {$copy}_{$kind}
    echo "cascade_{$copy}_{$kind} = $&value"
  end
  unlet value
  let value = sdom_{$kind}
  echo "sdom_cascade_{$kind} = $&value"
end
let cascade_first_eval_pct = min(a_first_eval_pct, c_first_eval_pct)
let cascade_dip_pct = min(a_dip_pct, c_dip_pct)
let cascade_fanout_rise_pct = max(a_fanout_rise_pct, c_fanout_rise_pct)
echo "cascade_first_eval_pct = $&cascade_first_eval_pct"
echo "cascade_dip_pct = $&cascade_dip_pct"
echo "cascade_fanout_rise_pct = $&cascade_fanout_rise_pct"
echo "cascade_held0_pct = $&cascade_held0_pct"
.endc
.end
