* a stand-in for a domino cell whose Y and N_DYN sit at set shares of VDD, for tests of the second simulation
.subckt STUB A B CLK Y VDD VSS
.param y_share=0.5 dyn_share=0.5
EY Y VSS VDD VSS {y_share}
ED n_dyn VSS VDD VSS {dyn_share}
.ends STUB
