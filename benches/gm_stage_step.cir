gm_stage_step: output common mode of ${cell} after a step of vcm on Cs per side at ${corner}
* ------------------------------------------------------------------------------
* gm_stage_step.cir    common-mode step response through the CMFB
* ------------------------------------------------------------------------------
* Template: havsampler.measure.gm_stage_bench fills in the dollar fields and runs it.
*
* The run starts from the operating point and holds it for ${delay} s, so the
* runner can check that nothing moves before vcm steps.

.lib cornerMOSlv.lib ${mos}
.lib cornerCAP.lib ${cap}
.include ${netlist}
.temp ${temp}
.option tnom=27

* supply and bias sunk by the bench
Vdda  vdda 0 ${vdd}
Vss   vss  0 0
Ibias ibias 0 ${ibias}

* reference, stepped once
Vcm   vcm  0 pwl(0 ${vcm} ${delay} ${vcm} ${risen} ${stepped})

* inputs at the common mode
Vinp  vinp 0 ${input_cm}
Vinn  vinn 0 ${input_cm}

Xstage vinp vinn voutp voutn vcm ibias vdda vss ${cell}

* Cs per side from cap_cmim units, bottom plate on vss as in the filter array
${load}

.control
set num_threads=1
set rndseed=${seed}
set wr_singlescale
set wr_vecnames
tran ${time_step} ${stop} 0 ${time_step}
let cm = (v(voutp) + v(voutn)) / 2
wrdata common.txt cm
quit
.endc
.end
