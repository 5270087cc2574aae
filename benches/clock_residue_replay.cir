clock_residue_replay: reset residue of ${switch} under its own gate waveforms replayed
* ------------------------------------------------------------------------------
* clock_residue_replay.cir    one reset switch pair on ideal gate sources
* ------------------------------------------------------------------------------
* Template: havsampler.measure.clock_residue fills in the dollar fields and runs it.

.param load=${load} swing=0.15 charged=${charged} start=${start} stop=${stop} step=${step}
Vvdd  vddd 0 {vdd}
Vvss  vss  0 0
Vvcm  vcm  0 {vdd/2}

* the gate lines of the clock bench's run, sample by sample
Von   s_on  0 pwl(${on})
Voff  s_off 0 pwl(${off})
Xs    cp vcm cn vcm s_on s_off vddd vss switch_pair_reset

Cp cp 0 {load}
Cn cn 0 {load}
Vhigh high 0 {vdd/2+swing}
Vlow  low  0 {vdd/2-swing}
Vcharge charging 0 pwl(0 {vdd} {charged} {vdd} {charged+10p} 0)
Sp cp high charging 0 charge
Sn cn low  charging 0 charge
.model charge sw vt={vdd/2} vh=0.1 ron=1 roff=1e15

.tran {step} {stop}
.meas tran before_p find v(cp) at={start}
.meas tran before_n find v(cn) at={start}
.meas tran after_p  find v(cp) at={stop-step}
.meas tran after_n  find v(cn) at={stop-step}
