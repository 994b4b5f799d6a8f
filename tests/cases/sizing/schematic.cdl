.SUBCKT SDOM_OR2 A B CLK Y VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MN2 N_FOOT CLK N_STACK VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MN4 N_STACK CLK VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=2
MPO Y N_DYN VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1
.ENDS
