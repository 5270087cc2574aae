* driver_reset_double: a shortened extraction in Magic's form, and a cell without devices
.subckt driver_other in out vdd vss
Cw0 in out 1f
.ends driver_other
.subckt driver_reset_double in out vdd vss
X0 out mid vss vss sg13_lv_nmos ad=2.89p pd=17.68u as=2.89p ps=17.68u w=8.5u l=0.13u pre_layout=0
X1 mid in vdd vdd sg13_lv_pmos ad=1.9278p pd=12.02u as=1.9278p ps=12.02u w=5.67u l=0.13u pre_layout=0
X2 out mid vdd vdd sg13_lv_pmos ad=1.615p pd=8.88u as=2.89p ps=17.68u w=8.5u l=0.13u pre_layout=0
X3 mid in vss vss sg13_lv_nmos ad=0.9639p pd=6.35u as=0.9639p ps=6.35u w=2.835u l=0.13u pre_layout=0
X4 vdd mid out vdd sg13_lv_pmos ad=2.89p pd=17.68u as=1.615p ps=8.88u w=8.5u l=0.13u pre_layout=0
Cw0 in mid 9.0047e-16
Cw6 out vdd 3.35683e-15
.ends driver_reset_double
