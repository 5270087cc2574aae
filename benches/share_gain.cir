share_gain: share of Cs1 and Cov onto the readout node through ${share} at ${corner}
* ------------------------------------------------------------------------------
* share_gain.cir    readout voltage after a share, P and N side in opposite sense
* ------------------------------------------------------------------------------
* Template: havsampler.measure.node_capacitance fills in the dollar fields and runs it.
* Fields: share, reset, corner, mos, temp, share_netlist, reset_netlist, vdd, vcm,
* capacitance, load, high, low, delay, edge, width, period, stop, sample, time_step,
* switches.

.lib cornerMOSlv.lib ${mos}
.include ${share_netlist}
.include ${reset_netlist}
.temp ${temp}

* supplies; S4 and S6 close after the delay, S5 and S10 stay open
Vdd   vdd  0 ${vdd}
Vss   vss  0 0
Vcm   vcm  0 ${vcm}
Von   on   0 pulse(0 ${vdd} ${delay} ${edge} ${edge} ${width} ${period})
Voff  off  0 pulse(${vdd} 0 ${delay} ${edge} ${edge} ${width} ${period})
Vopen open 0 0
Vshut shut 0 ${vdd}

* Cs1, Cov and Cs2 of each side, and the receiver load on each readout node
C1p   c1p  0 ${capacitance}
Covp  covp 0 ${capacitance}
C2p   c2p  0 ${capacitance}
CLp   rop  0 ${load}
C1n   c1n  0 ${capacitance}
Covn  covn 0 ${capacitance}
C2n   c2n  0 ${capacitance}
CLn   ron  0 ${load}

${switches}

* The switches are open at t = 0, so the operating point keeps these starting values.
.ic v(c1p)=${high} v(covp)=${high} v(c1n)=${low} v(covn)=${low} v(c2p)=${vcm} v(c2n)=${vcm} v(rop)=${vcm} v(ron)=${vcm}

.control
set num_threads=1
tran ${time_step} ${stop}
meas tran out_p find v(rop) at=${sample}
meas tran out_n find v(ron) at=${sample}
let gain = (out_p - out_n) / (${high} - ${low})
print gain
quit
.endc
.end
