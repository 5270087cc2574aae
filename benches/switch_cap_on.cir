switch_cap_on: capacitance of ${cell} with the switch closed
* ------------------------------------------------------------------------------
* switch_cap_on.cir    channel, junction and overlap capacitance, switch closed
* ------------------------------------------------------------------------------
* Template: havsampler.measure.switch_ron fills in the dollar fields and runs it.
* Fields: cell, corner, temp, netlist, vdd, vcm, frequency.

.lib cornerMOSlv.lib ${corner}
.include ${netlist}
.temp ${temp}

* supplies, switch closed
Vdd   vdd 0 ${vdd}
Vss   vss 0 0
Von   on  0 ${vdd}
Voff  off 0 0

* both P-side terminals on one source, N side idle
Vab   ab 0 dc ${vcm} ac 1
Van   an 0 ${vcm}
Vbn   bn 0 ${vcm}
Xswitch ab ab an bn on off vdd vss ${cell}

.control
set num_threads=1
ac lin 1 ${frequency} ${frequency}
let c_on = -imag(i(vab)) / (2 * pi * ${frequency})
print c_on
quit
.endc
.end
