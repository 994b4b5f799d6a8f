* case 5 at ss, supply 1.08 V, 125 C

.lib cornerMOSlv.lib mos_ss
.include sdom_stage.inc
.param vdd=1.08
.temp 125

.control
set corner = ss
.endc

.include case5_pulse.inc
.end
