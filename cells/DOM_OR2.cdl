.SUBCKT DOM_OR2 A B CLK Y VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MPC N_DYN CLK VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1
MPK N_DYN Y VDD VDD sg13_lv_pmos w=1.12u l=1.1u ng=1 m=1
MNA N_DYN A N_FOOT VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MNB N_DYN B N_FOOT VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MN4 N_FOOT CLK VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MPO Y N_DYN VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1
MNO Y N_DYN VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
.ENDS
