driver_edge: gate line edges of ${cell} on ${load}
* ------------------------------------------------------------------------------
* driver_edge.cir    switch gate edges from a kit inverter and a driver
* ------------------------------------------------------------------------------
* Template: havsampler.measure.driver_edge fills in the dollar fields and runs it.

.lib cornerMOSlv.lib ${corner}
.include ${stdcells}
.include ${driver}
.include ${switch}
.temp ${temp}

* supplies and switch terminals
Vdd   vdd 0 ${vdd}
Vss   vss 0 0
Vcm   vcm 0 ${vcm}

* phase and complement, each through a kit inverter into a driver
Vpon  phase_on  0 pulse(${phase_start} ${phase_end} ${delay} ${edge} ${edge} ${width} ${period})
Vpoff phase_off 0 pulse(${phase_end} ${phase_start} ${delay} ${edge} ${edge} ${width} ${period})
Xkon  kit_on  phase_on  vdd vss sg13g2_inv_1
Xkoff kit_off phase_off vdd vss sg13g2_inv_1
Xdon  kit_on  drive_on  vdd vss ${cell}
Xdoff kit_off drive_off vdd vss ${cell}

* sense sources between each driver and its gate line
Vson  drive_on  on  0
Vsoff drive_off off 0

* switch pairs on the gate lines
${switches}

* drive current and own output capacitance at mid-swing, pulling up and down
Vhin  hold_up_in   0 ${up_level}
Vlin  hold_down_in 0 ${down_level}
Xhup  hold_up_in   hold_up   vdd vss ${cell}
Xhdn  hold_down_in hold_down vdd vss ${cell}
Vhup  hold_up   0 dc ${mid} ac 1
Vhdn  hold_down 0 dc ${mid} ac 1

.control
set num_threads=1
tran ${step} ${stop}

* off to on: on line rising, off line falling
meas tran on_rise   trig v(on)  val=${low}  rise=1 targ v(on)  val=${high} rise=1
meas tran off_fall  trig v(off) val=${high} fall=1 targ v(off) val=${low}  fall=1

* on to off
meas tran on_fall   trig v(on)  val=${high} fall=1 targ v(on)  val=${low}  fall=1
meas tran off_rise  trig v(off) val=${low}  rise=1 targ v(off) val=${high} rise=1

* phase edge to the switch starting to conduct
meas tran on_delay  trig v(phase_on)  val=${mid} cross=1 targ v(on)  val=${low}  rise=1
meas tran off_delay trig v(phase_off) val=${mid} cross=1 targ v(off) val=${high} fall=1

* charge into each line over its off-to-on swing
meas tran on_start  when v(on)=${low} rise=1
meas tran on_end    when v(on)=${high} rise=1
meas tran off_start when v(off)=${high} fall=1
meas tran off_end   when v(off)=${low} fall=1
meas tran q_on  integ i(vson)  from=on_start  to=on_end
meas tran q_off integ i(vsoff) from=off_start to=off_end
let c_on = q_on / (${high} - ${low})
let c_off = -q_off / (${high} - ${low})
print c_on c_off

op
let i_up = i(vhup)
let i_down = -i(vhdn)
print i_up i_down
ac lin 1 ${frequency} ${frequency}
let c_own_up = -imag(i(vhup)) / (2 * pi * ${frequency})
let c_own_down = -imag(i(vhdn)) / (2 * pi * ${frequency})
print c_own_up c_own_down
quit
.endc
.end
