gm_spread: Gm and supply current of ${cell} at ${corner}, ${bias_title}
* ------------------------------------------------------------------------------
* gm_spread.cir    gm-stage Gm and supply current against its bias
* ------------------------------------------------------------------------------
* Template: havsampler.measure.gm_spread fills in the dollar fields and runs it.

.lib cornerMOSlv.lib ${mos}
.lib cornerRES.lib ${res}
.include ${netlist}
.temp ${temp}
.option tnom=27

* supply and common-mode reference
Vdda  vdda 0 ${vdd}
Vss   vss  0 0
Vcm   vcm  0 ${vcm}

* bias current into the stage's ibias port, read by Vbias
Vbias ibias sink 0
${bias}

* differential input around the input common mode
Vic   ic  0 ${input_cm}
Vid   vid 0 0
Einp  vinp ic vid 0 0.5
Einn  vinn ic vid 0 -0.5

* output hold at vcm, open until the resistors are altered
Vhp   hp  vcm 0
Vhn   hn  vcm 0
Rop   voutp hp 1e15
Ron   voutn hn 1e15

Xstage vinp vinn voutp voutn vcm ibias vdda vss ${cell}

.control
set num_threads=1
set rndseed=${seed}
set wr_singlescale
set wr_vecnames

* outputs free, common mode set by the CMFB
op
let supply = -i(vdda)
let bias = i(vbias)
let reference = ${reference}
print supply bias reference

* outputs held at vcm
alter Rop = 1e-3
alter Ron = 1e-3
dc Vid -${span} ${span} ${step}
let iout = i(vhp) - i(vhn)
wrdata transfer.txt iout
quit
.endc
.end
