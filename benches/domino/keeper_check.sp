keeper margin currents against the device currents, schematic only

* The operating point of keeper.sp with the device currents that only a schematic netlist names,
* so it runs with --schematic. Each ratio divides a figure of keeper.sp by the current of the
* devices that it stands for. The PDN's current is its channel current and the gate current
* from N_DYN, and its junction current to the body is left out, as keeper.sp cannot see it.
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
let dom_pdn_devices = abs(@n.xdom.xmna.nsg13_lv_nmos[ids]) + abs(@n.xdom.xmna.nsg13_lv_nmos[igd]) + abs(@n.xdom.xmnb.nsg13_lv_nmos[ids]) + abs(@n.xdom.xmnb.nsg13_lv_nmos[igd])
let dom_keeper_device = abs(@n.xdom.xmpk.nsg13_lv_pmos[ids])
let dom_precharge_device = abs(@n.xdom.xmpc.nsg13_lv_pmos[ids])
let dom_leakage_ratio = dom_leakage/dom_pdn_devices
let dom_keeper_ratio = dom_keeper/dom_keeper_device
let dom_margin_ratio = (dom_keeper/dom_leakage)/(dom_keeper_device/dom_pdn_devices)
let dom_pdn_devices_na = 1e9*dom_pdn_devices
let dom_precharge_na = 1e9*dom_precharge_device
echo "dom_or2_pdn_device_current_na = $&dom_pdn_devices_na"
echo "dom_or2_precharge_device_current_na = $&dom_precharge_na"
echo "dom_or2_leakage_over_devices = $&dom_leakage_ratio"
echo "dom_or2_keeper_over_device = $&dom_keeper_ratio"
echo "dom_or2_margin_over_devices = $&dom_margin_ratio"
let sdom_pdn_devices = abs(@n.xsdom.xmna.nsg13_lv_nmos[ids]) + abs(@n.xsdom.xmna.nsg13_lv_nmos[igd]) + abs(@n.xsdom.xmnb.nsg13_lv_nmos[ids]) + abs(@n.xsdom.xmnb.nsg13_lv_nmos[igd])
let sdom_keeper_device = abs(@n.xsdom.xmpk.nsg13_lv_pmos[ids])
let sdom_precharge_device = abs(@n.xsdom.xmpc.nsg13_lv_pmos[ids])
let sdom_leakage_ratio = sdom_leakage/sdom_pdn_devices
let sdom_keeper_ratio = sdom_keeper/sdom_keeper_device
let sdom_margin_ratio = (sdom_keeper/sdom_leakage)/(sdom_keeper_device/sdom_pdn_devices)
let sdom_pdn_devices_na = 1e9*sdom_pdn_devices
let sdom_precharge_na = 1e9*sdom_precharge_device
echo "sdom_or2_pdn_device_current_na = $&sdom_pdn_devices_na"
echo "sdom_or2_precharge_device_current_na = $&sdom_precharge_na"
echo "sdom_or2_leakage_over_devices = $&sdom_leakage_ratio"
echo "sdom_or2_keeper_over_device = $&sdom_keeper_ratio"
echo "sdom_or2_margin_over_devices = $&sdom_margin_ratio"
.endc
.end
