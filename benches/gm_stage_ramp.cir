gm_stage_ramp: output capacitance of ${cell} at ${corner} from a triangle
* ------------------------------------------------------------------------------
* gm_stage_ramp.cir    output current on a rising and a falling ramp
* ------------------------------------------------------------------------------
* Template: havsampler.measure.node_capacitance fills in the dollar fields and runs it.
* Fields: corner, mos, temp, netlist, cell, vdd, vcm, ibias, input_cm, start, slope,
* top, end, rising, falling, high, low, time_step.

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

* outputs held, one triangle of opposite sense on each
Vp    voutp 0 pwl(0 ${vcm} ${start} ${vcm} ${top} ${high} ${end} ${vcm})
Vn    voutn 0 pwl(0 ${vcm} ${start} ${vcm} ${top} ${low} ${end} ${vcm})

Xstage vinp vinn voutp voutn vcm ibias vdda vss ${cell}

* The output current is read at the middle of each ramp, where the two
* ramps pass the same voltage, so the resistive part cancels in the difference.
.control
set num_threads=1
tran ${time_step} ${end} 0 ${time_step}
meas tran up_p find i(vp) at=${rising}
meas tran down_p find i(vp) at=${falling}
meas tran up_n find i(vn) at=${rising}
meas tran down_n find i(vn) at=${falling}
let c_p = -(up_p - down_p) / (2 * ${slope})
let c_n = (up_n - down_n) / (2 * ${slope})
print c_p
print c_n
quit
.endc
.end
