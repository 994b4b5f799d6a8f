.SUBCKT TIEHI Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MN0 LOW LOW VSS VSS sg13_lv_nmos w=500n l=130n ng=1 m=1
MP0 Y LOW VDD VDD sg13_lv_pmos w=1.12u l=130n ng=1 m=1
.ENDS
