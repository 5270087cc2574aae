* ------------------------------------------------------------------------------
* sampler_ideal.cir    the sampler schedule in ideal elements
* ------------------------------------------------------------------------------
* The phases come from XSPICE gates of 1 ps. A phase that begins waits for
* the gap, so every change is break-before-make, and strobe falls 5 ps ahead
* of the shares it marks. The gm-stage is a VCCS on each side, Cp takes its
* current during the gaps, and every switch is ideal.

.subckt sampler_sinc2_down2 vinp vinn clk rst_n vcm ibias voutp voutn strobe vdda vddd vss
.param gm=0.588m cs1=1.2p cs2=1.2p cov=1.2p cp=2f readout=70f
.param gap=10p late=5p ron=10

* bias input of the real block
Rbias vdda ibias 60k

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

Aedges [clk rst_n] [clk_d rst_d] sense
Aclk_b clk_d clk_b gate_inv
Aclk_late clk_d clk_late delay_late
Aclk_later clk_late clk_later delay_late

* rst_n taken at a falling edge of clk, passed on at the next rising edge
Anext rst_d clk_b NULL NULL next_run NULL flop
Arun next_run clk_d NULL NULL run run_b flop

* slot counter, slot 0 in the first period with run high
Ad0 [run count0_b] d0 gate_and
Acarry [count1 count0] carry gate_xor
Ad1 [run carry] d1 gate_and
Acount0 d0 clk_d NULL NULL count0 count0_b flop
Acount1 d1 clk_d NULL NULL count1 count1_b flop

* decode
Aint1 [run_b count1_b] int1_sel gate_or
Aint2 [run count1] int2_sel gate_and
Aintov [run count0_b] intov_sel gate_and
Aslot3 [run count1 count0] slot3 gate_and
Aslot1 [run count1_b count0] slot1 gate_and
Ashare1 [slot3 clk_later] share1_sel gate_and
Ashare2 [slot1 clk_later] share2_sel gate_and
Aend1 [slot3 clk_b] end1 gate_and
Aend2 [slot1 clk_b] end2 gate_and
Areset1 [end1 run_b] reset1_sel gate_or
Areset2 [end2 run_b] reset2_sel gate_or
Ashare12 [share1_sel share2_sel] share12_sel gate_or
Areset12 [reset1_sel reset2_sel] reset12_sel gate_or

* strobe with clk on share1, and on share2 once a share1 has passed
Amark [slot3 valid] mark_next gate_or
Akeep [run mark_next] keep gate_and
Avalid keep clk_d NULL NULL valid NULL flop
Ashare2_marked [slot1 valid] marked2 gate_and
Astrobe_any [slot3 marked2] strobe_any gate_or
Astrobe_sel [strobe_any clk_late] strobe_sel gate_and

* break before make
Ag1 int1_sel int1 make
Ag2 int2_sel int2 make
Ag3 intov_sel intov make
Ag4 share1_sel share1 make
Ag5 share2_sel share2 make
Ag6 share12_sel share12 make
Ag7 reset1_sel reset1 make
Ag8 reset2_sel reset2 make
Ag9 reset12_sel reset12 make

Aout [int1 int2 intov share1 share2 share12 reset1 reset2 reset12 strobe_sel]
+ [p1 p2 p3 p4 p5 p6 p7 p8 p9 strobe] drive

.model sense adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p)
.model gate_and d_and(rise_delay=1p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
.model gate_xor d_xor(rise_delay=1p fall_delay=1p)
.model delay_late d_buffer(rise_delay={late} fall_delay={late})
.model make d_buffer(rise_delay={gap} fall_delay=1p)

* ------------------------------------------------------------------------------
* Gm-stage, capacitors and switches of each side
* ------------------------------------------------------------------------------

Gp vcm gp vinp vinn {gm/2}
Gn vcm gn vinn vinp {gm/2}
Cpp gp vcm {cp}
Cpn gn vcm {cp}

C1p c1p vcm {cs1}
C2p c2p vcm {cs2}
Cop cop vcm {cov}
C1n c1n vcm {cs1}
C2n c2n vcm {cs2}
Con con vcm {cov}
Crp voutp vcm {readout}
Crn voutn vcm {readout}

S1p gp c1p p1 vss switch
S2p gp c2p p2 vss switch
S3p gp cop p3 vss switch
S4p c1p voutp p4 vss switch
S5p c2p voutp p5 vss switch
S6p cop voutp p6 vss switch
S7p c1p vcm p7 vss switch
S8p c2p vcm p8 vss switch
S9p cop vcm p9 vss switch
S10p voutp vcm p9 vss switch
S1n gn c1n p1 vss switch
S2n gn c2n p2 vss switch
S3n gn con p3 vss switch
S4n c1n voutn p4 vss switch
S5n c2n voutn p5 vss switch
S6n con voutn p6 vss switch
S7n c1n vcm p7 vss switch
S8n c2n vcm p8 vss switch
S9n con vcm p9 vss switch
S10n voutn vcm p9 vss switch

.model switch sw vt=0.6 vh=0 ron={ron} roff=1e12
.ends sampler_sinc2_down2
