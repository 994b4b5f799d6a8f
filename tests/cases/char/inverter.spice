* an inverter with its output port first, for the characteriser's tests
.subckt INVERTER Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends INVERTER
