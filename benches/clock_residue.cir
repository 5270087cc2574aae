clock_residue: reset residue of S7 and S9 driven by the clock generator and its drivers
* ------------------------------------------------------------------------------
* clock_residue.cir    reset switches discharging one capacitor group each
* ------------------------------------------------------------------------------

* clk and rst_n
.param period=2n high=1.1n edge=40n/1000 first=0.5n
.param release=4.25n assert=1 stop=24n step=10p
Vvdd  vddd 0 {vdd}
Vvss  vss  0 0
Vvcm  vcm  0 {vdd/2}
Vclk  clk  0 pulse(0 {vdd} {first} {edge} {edge} {high-edge} {period})
Vrst  rst_n 0 pwl(0 0 {release} 0 {release+edge} {vdd} {assert} {vdd} {assert+edge} 0)

Xgen clk rst_n int1 int1_b int2 int2_b intov intov_b share1 share1_b share2 share2_b
+ share12 share12_b reset1 reset1_b reset2 reset2_b reset12 reset12_b strobe strobe_b vddd vss clock_generator

* one driver on the on line and one on the off line of every phase
Xd1n  int1     s1_on     vddd vss driver_integrate
Xd1f  int1_b   s1_off    vddd vss driver_integrate
Xd2n  int2     s2_on     vddd vss driver_integrate
Xd2f  int2_b   s2_off    vddd vss driver_integrate
Xd3n  intov    s3_on     vddd vss driver_integrate
Xd3f  intov_b  s3_off    vddd vss driver_integrate
Xd4n  share1   s4_on     vddd vss driver_share
Xd4f  share1_b s4_off    vddd vss driver_share
Xd5n  share2   s5_on     vddd vss driver_share
Xd5f  share2_b s5_off    vddd vss driver_share
Xd6n  share12  s6_on     vddd vss driver_share
Xd6f  share12_b s6_off   vddd vss driver_share
Xd7n  reset1   s7_on     vddd vss driver_reset
Xd7f  reset1_b s7_off    vddd vss driver_reset
Xd8n  reset2   s8_on     vddd vss driver_reset
Xd8f  reset2_b s8_off    vddd vss driver_reset
Xd9n  reset12  s9_on     vddd vss driver_reset_double
Xd9f  reset12_b s9_off   vddd vss driver_reset_double

* switch pairs; S7 and S9 each discharge the two capacitors of one group
Xs1  vcm vcm vcm vcm s1_on s1_off vddd vss switch_pair_integrate
Xs2  vcm vcm vcm vcm s2_on s2_off vddd vss switch_pair_integrate
Xs3  vcm vcm vcm vcm s3_on s3_off vddd vss switch_pair_integrate
Xs4  vcm vcm vcm vcm s4_on s4_off vddd vss switch_pair_share
Xs5  vcm vcm vcm vcm s5_on s5_off vddd vss switch_pair_share
Xs6  vcm vcm vcm vcm s6_on s6_off vddd vss switch_pair_share
Xs7  c7p vcm c7n vcm s7_on s7_off vddd vss switch_pair_reset
Xs8  vcm vcm vcm vcm s8_on s8_off vddd vss switch_pair_reset
Xs9  c9p vcm c9n vcm s9_on s9_off vddd vss switch_pair_reset
Xs10 vcm vcm vcm vcm s9_on s9_off vddd vss switch_pair_reset

* The capacitors are held at vcm plus and minus the swing until charged, in
* slot 2 of the second frame, and float from then on, through the reset of
* slot 3 and into slot 0.
.param load=1.32p swing=0.15 charged=19.5n
C7p c7p 0 {load}
C7n c7n 0 {load}
C9p c9p 0 {load}
C9n c9n 0 {load}
Vhigh high 0 {vdd/2+swing}
Vlow  low  0 {vdd/2-swing}
Vcharge charging 0 pwl(0 {vdd} {charged} {vdd} {charged+edge} 0)
S7p c7p high charging 0 charge
S7n c7n low  charging 0 charge
S9p c9p high charging 0 charge
S9n c9n low  charging 0 charge
.model charge sw vt={vdd/2} vh=0.1 ron=1 roff=1e15

* receiver input on strobe
.tran {step} {stop}
Cstrobe strobe vss 20f

.control
set num_threads=1
save clk s7_on s7_off s9_on s9_off c7p c7n c9p c9n vcm
run
set wr_singlescale
set wr_vecnames
wrdata residue.txt clk s7_on s7_off s9_on s9_off c7p c7n c9p c9n vcm
.endc
