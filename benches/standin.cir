standin: clock generator, drivers, switch pairs, gm-stage and capacitor array for the simulation cost
* ------------------------------------------------------------------------------
* standin.cir    stand-in of the sampler for the simulation rate
* ------------------------------------------------------------------------------
* Template: havsampler.measure.cost fills in the dollar fields and runs it.

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include cells.spice
.temp 27
.option tnom=27

* supplies, reference, bias and a 10 MHz input of 80 mV peak at the 0.40 V
* input common mode of the gm-stage
Vdda  vdda  0 1.2
Vddd  vddd  0 1.2
Vss   vss   0 0
Vcm   vcm   0 0.6
Ibias ibias 0 10u
Vic   ic    0 0.40
Vid   vid   0 dc 0 sin(0 80m 10meg)
Einp  vinp ic vid 0 0.5
Einn  vinn ic vid 0 -0.5

* clk and rst_n
Vclk  clk   0 pulse(0 1.2 0.5n 40p 40p 0.96n 2n)
Vrst  rst_n 0 pwl(0 0 4.25n 0 4.29n 1.2)

Xgm  vinp vinn voutp voutn vcm ibias vdda vss gm_stage
Xcap cs1p cs1n cs2p cs2n covp covn vss cap_array_filter

Xgen clk rst_n int1 int1_b int2 int2_b intov intov_b share1 share1_b share2 share2_b
+ share12 share12_b reset1 reset1_b reset2 reset2_b reset12 reset12_b strobe strobe_b vddd vss clock_generator

Xd1n  int1      s1_on  vddd vss driver_integrate
Xd1f  int1_b    s1_off vddd vss driver_integrate
Xd2n  int2      s2_on  vddd vss driver_integrate
Xd2f  int2_b    s2_off vddd vss driver_integrate
Xd3n  intov     s3_on  vddd vss driver_integrate
Xd3f  intov_b   s3_off vddd vss driver_integrate
Xd4n  share1    s4_on  vddd vss driver_share
Xd4f  share1_b  s4_off vddd vss driver_share
Xd5n  share2    s5_on  vddd vss driver_share
Xd5f  share2_b  s5_off vddd vss driver_share
Xd6n  share12   s6_on  vddd vss driver_share
Xd6f  share12_b s6_off vddd vss driver_share
Xd7n  reset1    s7_on  vddd vss driver_reset
Xd7f  reset1_b  s7_off vddd vss driver_reset
Xd8n  reset2    s8_on  vddd vss driver_reset
Xd8f  reset2_b  s8_off vddd vss driver_reset
Xd9n  reset12   s9_on  vddd vss driver_reset_double
Xd9f  reset12_b s9_off vddd vss driver_reset_double

* switch network, P side a to b and N side a to b
Xs1  voutp cs1p voutn cs1n s1_on s1_off vddd vss switch_pair_integrate
Xs2  voutp cs2p voutn cs2n s2_on s2_off vddd vss switch_pair_integrate
Xs3  voutp covp voutn covn s3_on s3_off vddd vss switch_pair_integrate
Xs4  cs1p  rop  cs1n  ron  s4_on s4_off vddd vss switch_pair_share
Xs5  cs2p  rop  cs2n  ron  s5_on s5_off vddd vss switch_pair_share
Xs6  covp  rop  covn  ron  s6_on s6_off vddd vss switch_pair_share
Xs7  cs1p  vcm  cs1n  vcm  s7_on s7_off vddd vss switch_pair_reset
Xs8  cs2p  vcm  cs2n  vcm  s8_on s8_off vddd vss switch_pair_reset
Xs9  covp  vcm  covn  vcm  s9_on s9_off vddd vss switch_pair_reset
Xs10 rop   vcm  ron   vcm  s9_on s9_off vddd vss switch_pair_reset

* receiver load per side
Clp   rop vss 0.5p
Cln   ron vss 0.5p

.control
set num_threads=1
save rop ron strobe vdda#branch
tran ${step} 100n
meas tran ivdda avg i(Vdda) from=${frames_from} to=${frames_to}
set wr_singlescale
set wr_vecnames
wrdata standin.txt rop ron strobe
quit
.endc
.end
