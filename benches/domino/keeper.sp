keeper-to-leakage margin of DOM_OR2 and SDOM_OR2

* Each cell is in evaluation with every input low and Y held at 0 by a source, so its keeper is
* on, while sources hold N_DYN at 0.9 VDD and N_FOOT at 0 V, the level that the on footers give
* it. The PDN leakage is its channel current, which the N_FOOT source sinks less what it sinks in
* a copy whose inputs sit 0.3 V below VSS, and its gate current, which the input sources sink.
* The subtraction removes the gate current of the on footers and of MNO into N_FOOT, which
* exceeds the channel current at -40 C. The keeper current is what the N_DYN source sinks plus
* that leakage, by the current law at N_DYN. It includes the off current of MPC, under 0.1 % of
* the keeper's. keeper_check.sp compares both with the device currents of a schematic netlist.
.options abstol=1e-15
.param off_input=-0.3

VSS vss 0 0
VDD vdd 0 {vdd}
VCLK clk 0 {vdd}
VOFF off_input 0 {off_input}

XDOM a_dom b_dom clk y_dom vdd vss DOM_OR2
VA_DOM a_dom 0 0
VB_DOM b_dom 0 0
VY_DOM y_dom 0 0
VDYN_DOM xdom.n_dyn 0 {0.9*vdd}
VFOOT_DOM xdom.n_foot 0 0
XDOM_OFF off_input off_input clk y_dom_off vdd vss DOM_OR2
VY_DOM_OFF y_dom_off 0 0
VDYN_DOM_OFF xdom_off.n_dyn 0 {0.9*vdd}
VFOOT_DOM_OFF xdom_off.n_foot 0 0

XSDOM a_sdom b_sdom clk y_sdom vdd vss SDOM_OR2
VA_SDOM a_sdom 0 0
VB_SDOM b_sdom 0 0
VY_SDOM y_sdom 0 0
VDYN_SDOM xsdom.n_dyn 0 {0.9*vdd}
VFOOT_SDOM xsdom.n_foot 0 0
XSDOM_OFF off_input off_input clk y_sdom_off vdd vss SDOM_OR2
VY_SDOM_OFF y_sdom_off 0 0
VDYN_SDOM_OFF xsdom_off.n_dyn 0 {0.9*vdd}
VFOOT_SDOM_OFF xsdom_off.n_foot 0 0

.control
set num_threads=1
op
* a source's branch current is positive where the source sinks current from its node
let dom_leakage = i(vfoot_dom) - i(vfoot_dom_off) + i(va_dom) + i(vb_dom)
let dom_keeper = i(vdyn_dom) + dom_leakage
let sdom_leakage = i(vfoot_sdom) - i(vfoot_sdom_off) + i(va_sdom) + i(vb_sdom)
let sdom_keeper = i(vdyn_sdom) + sdom_leakage
* a leakage that is not positive gives no margin, so the run stops
if dom_leakage <= 0 | sdom_leakage <= 0
  echo "keeper: the PDN leakage is not positive"
  quit 1
end
let dom_margin = dom_keeper/dom_leakage
let sdom_margin = sdom_keeper/sdom_leakage
let dom_keeper_ua = 1e6*dom_keeper
let dom_leakage_na = 1e9*dom_leakage
let sdom_keeper_ua = 1e6*sdom_keeper
let sdom_leakage_na = 1e9*sdom_leakage
echo "dom_or2_keeper_ua = $&dom_keeper_ua"
echo "dom_or2_pdn_leakage_na = $&dom_leakage_na"
echo "dom_or2_keeper_margin = $&dom_margin"
echo "sdom_or2_keeper_ua = $&sdom_keeper_ua"
echo "sdom_or2_pdn_leakage_na = $&sdom_leakage_na"
echo "sdom_or2_keeper_margin = $&sdom_margin"
.endc
.end
