* switch_case: a two-device switch in the extractor's form, written for the hand sum tests
.subckt switch_case ap bp on off vdd vss
X0 bp on ap vss sg13_lv_nmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.25u pre_layout=0
X1 ap off bp vdd sg13_lv_pmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.25u pre_layout=0
C0 ap vss 10f
C1 ap bp 2.5f
C2 bp vdd 4f
C3 on vss 1f
.ends switch_case
