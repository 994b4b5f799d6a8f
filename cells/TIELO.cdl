.SUBCKT TIELO Y VDD VSS
*.PININFO Y:O VDD:B VSS:B
MP0 HIGH HIGH VDD VDD sg13_lv_pmos w=740n l=130n ng=1 m=1
MN0 Y HIGH VSS VSS sg13_lv_nmos w=740n l=130n ng=1 m=1
.ENDS
