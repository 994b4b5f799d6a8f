* case 5 at ff, supply 1.32 V, -40 C

.lib cornerMOSlv.lib mos_ff
.include sdom_stage.inc
.param vdd=1.32
.temp -40

.control
set corner = ff
.endc

.include case5_pulse.inc
.end
