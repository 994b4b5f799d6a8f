* SDOM_OR2, extracted by Magic
.subckt SDOM_OR2 A B CLK Y VDD VSS
X0 n_stack__label7xt1 CLK__label2xt0 n_foot__label8xt0 VSS__label0xt0 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 VSS__label0xt2 CLK__label2xt0 n_stack__label7xt1 VSS__label0xt1 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 n_stack__label7xt0 CLK__label2xt1 VSS__label0xt3 VSS__label0xt1 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 VDD__label1xt7 n_dyn__label12xt3 Y__label3xt3 VDD__label1xt0 sg13_lv_pmos ad=0.3808p pd=2.92u as=0.5656p ps=3.25u w=1.12u l=0.13u pre_layout=0
Rw0 n_stack n_stack__label7xt0 8.55954
Rw1 n_stack n_stack__label7xt1 0.213625
Cw0 Y__label3xt3 n_dyn__label12xt3 1e-16
Cw1 Y__label3xn1 VSS 2.5e-16
Cw2 Y VDD__label1xt0 1.5e-16
Cw3 n_stack__label7xt0 n_stack__label7xt1 4e-17
Cw4 CLK__label2xt0 n_stack__label7xt1 3e-17
.ends SDOM_OR2
