delay arcs of DOM_OR2 and SDOM_OR2

* An ideal ramp of 31 ps from rail to rail takes 18.6 ps from 20 % to 80 %, the smallest slew
* index of the kit's Liberty, and 1 fF is its smallest load index.
* ngspice's default trtol and steps of up to 100 ps moved each delay by less than 0.5 ps from
* trtol=1 and 5 ps on the extracted cells.
.options trtol=7 reltol=1e-4 chgtol=1e-16
.param tr=31p
.param h={tr/2}
.param cload=1f

* clock at 50 % rising at 1, 3 and 5 ns and falling at 2 and 4 ns
VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {1n-h} {tr} {tr} {1n-tr} 2n)

* a rising in precharge, rising in evaluation, and falling in precharge
VA_PRE a_pre 0 pwl(0 0 {2.2n-h} 0 {2.2n+h} {vdd})
VA_EVAL a_eval 0 pwl(0 0 {3.3n-h} 0 {3.3n+h} {vdd})
VA_FALL a_fall 0 pwl(0 {vdd} {2.2n-h} {vdd} {2.2n+h} 0)

XDOM_CLK a_pre vss clk y_dom_clk vdd vss DOM_OR2
XDOM_A a_eval vss clk y_dom_a vdd vss DOM_OR2
XSDOM_CLK a_pre vss clk y_sdom_clk vdd vss SDOM_OR2
XSDOM_A a_eval vss clk y_sdom_a vdd vss SDOM_OR2
XSDOM_FALL a_fall vss clk y_sdom_fall vdd vss SDOM_OR2
C_DOM_CLK y_dom_clk 0 {cload}
C_DOM_A y_dom_a 0 {cload}
C_SDOM_CLK y_sdom_clk 0 {cload}
C_SDOM_A y_sdom_a 0 {cload}
C_SDOM_FALL y_sdom_fall 0 {cload}

.control
set num_threads=1
* only the vectors that the measures read
save v(vdd) v(y_dom_clk) v(y_dom_a) v(y_sdom_clk) v(y_sdom_a) v(y_sdom_fall) v(xsdom_clk.clk_e)
tran 0.5p 5.5n 0 100p
let reached = time[length(time) - 1]
if reached < 5.5e-9 - 1e-12
  echo "delay: the transient stopped at $&reached s"
  quit 1
end
meas tran supply find v(vdd) at=0
let half = supply/2

* second evaluation, SDOM_OR2 from its held level
meas tran dom_clk_rise trig at=3n targ v(y_dom_clk) val=$&half rise=1 td=3n
meas tran sdom_clk_rise trig at=3n targ v(y_sdom_clk) val=$&half rise=1 td=3n
meas tran dom_a_rise trig at=3.3n targ v(y_dom_a) val=$&half rise=1 td=3.3n
meas tran sdom_a_rise trig at=3.3n targ v(y_sdom_a) val=$&half rise=1 td=3.3n
meas tran sdom_clk_fall trig at=3n targ v(y_sdom_fall) val=$&half fall=1 td=3n
meas tran dom_reset trig at=4n targ v(y_dom_clk) val=$&half fall=1 td=4n

* clock delay inside SDOM_OR2
meas tran clk_e_rise trig at=3n targ v(xsdom_clk.clk_e) val=$&half rise=1 td=3n
meas tran clk_e_fall trig at=4n targ v(xsdom_clk.clk_e) val=$&half fall=1 td=4n

let dom_clk_rise_ps = 1e12*dom_clk_rise
let dom_a_rise_ps = 1e12*dom_a_rise
let dom_clk_fall_ps = 1e12*dom_reset
let sdom_clk_rise_ps = 1e12*sdom_clk_rise
let sdom_a_rise_ps = 1e12*sdom_a_rise
let sdom_clk_fall_ps = 1e12*sdom_clk_fall
let sdom_clk_e_rise_ps = 1e12*clk_e_rise
let sdom_clk_e_fall_ps = 1e12*clk_e_fall
echo "dom_or2_clk_rise_to_y_rise_ps = $&dom_clk_rise_ps"
echo "dom_or2_a_rise_to_y_rise_ps = $&dom_a_rise_ps"
echo "dom_or2_clk_fall_to_y_fall_ps = $&dom_clk_fall_ps"
echo "sdom_or2_clk_rise_to_y_rise_ps = $&sdom_clk_rise_ps"
echo "sdom_or2_a_rise_to_y_rise_ps = $&sdom_a_rise_ps"
echo "sdom_or2_clk_rise_to_y_fall_ps = $&sdom_clk_fall_ps"
echo "sdom_or2_clk_rise_to_clk_e_rise_ps = $&sdom_clk_e_rise_ps"
echo "sdom_or2_clk_fall_to_clk_e_fall_ps = $&sdom_clk_e_fall_ps"
.endc
.end
