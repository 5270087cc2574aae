* a cell other than gm_stage in the extractor's form
.subckt gm_stage_core vdda vss vinp vinn voutp voutn vcm ibias
X0 pa vcmfb vdda vdda sg13_lv_pmos ad=0.8797p pd=5.01u as=0.8797p ps=5.01u w=4.63u l=0.5u pre_layout=0
Cw0 vcmfb vdda 2.41736e-15
.ends gm_stage_core
