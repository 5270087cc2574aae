* gm_stage in the extractor's form: pa left unlabelled
.subckt gm_stage vdda vss vinp vinn voutp voutn vcm ibias
X0 a_12_34# vcmfb vdda vdda sg13_lv_pmos ad=0.8797p pd=5.01u as=0.8797p ps=5.01u w=4.63u l=0.5u pre_layout=0
X1 vdda vcmfb a_12_34# vdda sg13_lv_pmos ad=0.8797p pd=5.01u as=1.5742p ps=9.94u w=4.63u l=0.5u pre_layout=0
X2 a_12_34# vcmfb vdda vdda sg13_lv_pmos ad=0.8797p pd=5.01u as=0.8797p ps=5.01u
+ w=4.63u l=0.5u pre_layout=0
X3 vdda vcmfb pb vdda sg13_lv_pmos ad=1.5742p pd=9.94u as=0.8797p ps=5.01u w=4.63u l=0.5u pre_layout=0
X4 pb vcmfb vdda vdda sg13_lv_pmos ad=0.8797p pd=5.01u as=0.8797p ps=5.01u w=4.63u l=0.5u pre_layout=0
X5 vdda vcmfb pb vdda sg13_lv_pmos ad=0.8797p pd=5.01u as=0.8797p ps=5.01u w=4.63u l=0.5u pre_layout=0
X6 y2 vcmfb vdda vdda sg13_lv_pmos ad=0.8797p pd=5.01u as=1.5742p ps=9.94u w=4.63u l=0.5u pre_layout=0
X7 vcmfb vbpc y2 vdda sg13_lv_pmos ad=1.0222p pd=5.76u as=1.0222p ps=5.76u w=5.38u l=0.25u pre_layout=0
X8 y2 vbpc vcmfb vdda sg13_lv_pmos ad=1.0222p pd=5.76u as=1.0222p ps=5.76u w=5.38u l=0.25u pre_layout=0
X9 vdda vdda vdda vdda sg13_lv_pmos ad=1.5742p pd=9.94u as=0 ps=0 w=4.63u l=0.5u pre_layout=0
X10 voutn vbpc a_12_34# vdda sg13_lv_pmos ad=1.0222p pd=5.76u as=1.0222p ps=5.76u w=5.38u l=0.25u pre_layout=0
X11 a_12_34# vbs vdda vdda sg13_lv_pmos ad=0.8408p pd=4.805u as=0.8408p ps=4.805u w=4.425u l=1u pre_layout=0
X12 vcmfb vcm ca vss sg13_lv_nmos ad=0.3439p pd=2.19u as=0.3439p ps=2.19u w=1.81u l=1u pre_layout=0
X13 fa vinp tail tail sg13_lv_pmos ad=0.9348p pd=5.3u as=0.9348p ps=5.3u w=4.92u l=0.5u pre_layout=0
Cw0 vcmfb vdda 2.41736e-15
Cw1 a_12_34# vcmfb 3.1207e-16
Cw2 a_12_34# vss 5.0612e-16
Cw3 voutn vss 1.2204e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends gm_stage
