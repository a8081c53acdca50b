Budrail model: error amplifier noise referred to FB
vin vin 0 dc {vdd}
vgate gate_hold 0 dc {gate}
lgate gate_hold gate {gate_inductance}
vcomp comp 0 dc {vout}
vfb fb 0 dc {vref} ac 0
vref vref 0 dc {vref}
ibias ibias 0 dc {iea}
isense vin sense dc {sense}
xamp vin 0 vref fb gate comp sense ibias budrail_error_amp

.control
set wr_vecnames
set wr_singlescale
destroy all
noise v(gate) vfb dec {points} {fstart} {fstop}
setplot noise1
wrdata amp_noise.txt inoise_spectrum
.endc
.end
