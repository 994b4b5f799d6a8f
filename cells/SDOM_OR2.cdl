.SUBCKT SDOM_OR2 A B CLK Y VDD VSS
*.PININFO A:I B:I CLK:I Y:O VDD:B VSS:B
MPC N_DYN CLK VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1
MPK N_DYN Y VDD VDD sg13_lv_pmos w=1.12u l=1.1u ng=1 m=1
MNA N_DYN A N_FOOT VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MNB N_DYN B N_FOOT VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MN2 N_FOOT CLK N_STACK VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MN3 N_FOOT Y N_STACK VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MN4 N_STACK CLK VSS VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MPO Y N_DYN VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1
MN5 Y CLK_E N_BUF VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MNO N_BUF N_DYN N_FOOT VSS sg13_lv_nmos w=1u l=130n ng=1 m=1
MPI Y_N Y VDD VDD sg13_lv_pmos w=300n l=130n ng=1 m=1
MNI Y_N Y VSS VSS sg13_lv_nmos w=300n l=130n ng=1 m=1
MPH Y Y_N VDD VDD sg13_lv_pmos w=300n l=300n ng=1 m=1
MNH Y Y_N VSS VSS sg13_lv_nmos w=300n l=600n ng=1 m=1
MPD1 CLK_N CLK VDD VDD sg13_lv_pmos w=900n l=200n ng=1 m=1
MND1 CLK_N CLK VSS VSS sg13_lv_nmos w=300n l=130n ng=1 m=1
MPD2 CLK_E CLK_N VDD VDD sg13_lv_pmos w=900n l=130n ng=1 m=1
MND2 CLK_E CLK_N VSS VSS sg13_lv_nmos w=300n l=130n ng=1 m=1
.ENDS
