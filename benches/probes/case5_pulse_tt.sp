* case 5 at tt, supply 1.2 V, 25 C

.lib cornerMOSlv.lib mos_tt
.include sdom_stage.inc
.param vdd=1.2
.temp 25

.control
set corner = tt
.endc

.include case5_pulse.inc
.end
