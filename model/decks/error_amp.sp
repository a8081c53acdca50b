Budrail model: error amplifier with its output and inputs held
* GATE is held through an inductor: a short for the admittance runs, and a large
* value for the noise run, so that GATE is free at AC while its DC stays put.
vin vin 0 dc {vdd} ac 0
vgate gate_hold 0 dc {gate} ac 0
lgate gate_hold gate {gate_inductance}
vcomp comp 0 dc {vout} ac 0
vfb fb 0 dc {vref} ac 0
vref vref 0 dc {vref} ac 0
ibias ibias 0 dc {iea} ac 0
isense vin sense dc {sense}
xamp vin 0 vref fb gate comp sense ibias budrail_error_amp

.control
set wr_vecnames
set wr_singlescale
op
let gate_a = i(vgate)
let sense_v = v(sense)
wrdata amp_op.txt gate_a sense_v

* one port driven at a time, the currents of the held ports read
alter @vfb[acmag] = 1
ac dec {points} {fstart} {fstop}
wrdata amp_from_fb.txt i(vgate) i(vcomp) i(vfb) i(vref)
alter @vfb[acmag] = 0
alter @vgate[acmag] = 1
ac dec {points} {fstart} {fstop}
wrdata amp_from_gate.txt i(vgate) i(vcomp) i(vfb) i(vref)
alter @vgate[acmag] = 0
alter @vcomp[acmag] = 1
ac dec {points} {fstart} {fstop}
wrdata amp_from_comp.txt i(vgate) i(vcomp) i(vfb) i(vref)
alter @vcomp[acmag] = 0
alter @vin[acmag] = 1
ac dec {points} {fstart} {fstop}
wrdata amp_from_vin.txt i(vgate) i(vcomp) i(vfb) i(vref)
alter @vin[acmag] = 0
.endc
.end
