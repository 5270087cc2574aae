switch_share: share of two capacitors through ${cell} at ${level} V
* ------------------------------------------------------------------------------
* switch_share.cir    difference decay of two capacitors in a share
* ------------------------------------------------------------------------------
* Template: havsampler.measure.switch_ron fills in the dollar fields and runs it.
* Fields: cell, corner, temp, netlist, vdd, vcm, level, high, low, load, readout,
* edge, width, period, step, stop, first, second.

.lib cornerMOSlv.lib ${corner}
.include ${netlist}
.temp ${temp}

* supplies and phases, both switches close from t = 0
Vdd   vdd 0 ${vdd}
Vss   vss 0 0
Von   on  0 pulse(0 ${vdd} 0 ${edge} ${edge} ${width} ${period})
Voff  off 0 pulse(${vdd} 0 0 ${edge} ${edge} ${width} ${period})

* Cs1 and Cov a small step apart around the level, the readout node between them
C1    c1  0 ${load}
Cov   cov 0 ${load}
Cro   ro  0 ${readout}
X4    c1  ro n nr on off vdd vss ${cell}
X6    cov ro n nr on off vdd vss ${cell}

* N sides idle at the level
Vn    n   0 ${level}
Vnr   nr  0 ${level}
Ediff diff 0 c1 cov 1

* The switches are open at t = 0, so the operating point keeps these starting values.
.ic v(c1)=${high} v(cov)=${low} v(ro)=${level}

.control
set num_threads=1
tran ${step} ${stop}
meas tran cross_first when v(diff)=${first} fall=1
meas tran cross_second when v(diff)=${second} fall=1
let tau = cross_second - cross_first
print tau
quit
.endc
.end
