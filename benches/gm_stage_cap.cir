gm_stage_cap: output capacitance of ${cell} at ${corner}
* ------------------------------------------------------------------------------
* gm_stage_cap.cir    capacitance of each output, outputs held at vcm
* ------------------------------------------------------------------------------
* Template: havsampler.measure.node_capacitance fills in the dollar fields and runs it.
* Fields: corner, mos, temp, netlist, cell, vdd, vcm, ibias, input_cm, frequency.

.lib cornerMOSlv.lib ${mos}
.include ${netlist}
.temp ${temp}
.option tnom=27

* supply, reference and bias sunk by the bench
Vdda  vdda 0 ${vdd}
Vss   vss  0 0
Vcm   vcm  0 ${vcm}
Ibias ibias 0 ${ibias}

* inputs at their common mode
Vinp  vinp 0 ${input_cm}
Vinn  vinn 0 ${input_cm}

* outputs held at vcm and driven in opposite phase, as the integrated signal moves them
Vp    voutp 0 dc ${vcm} ac 1 0
Vn    voutn 0 dc ${vcm} ac 1 180

Xstage vinp vinn voutp voutn vcm ibias vdda vss ${cell}

.control
set num_threads=1
ac lin 1 ${frequency} ${frequency}
let c_p = -imag(i(vp) / v(voutp)) / (2 * pi * ${frequency})
let c_n = -imag(i(vn) / v(voutn)) / (2 * pi * ${frequency})
print c_p
print c_n
quit
.endc
.end
