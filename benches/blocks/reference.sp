budrail_reference start-up and output currents
.include spice/budrail_reference.spice
.options method=gear reltol=1e-4

* ramp_us must be given on the command line (--param ramp_us=10), so that a
* run without it stops instead of taking a default ramp.

* supply ramp from 0 V
vsupply vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vsense vdd vin 0
vramp ramp 0 {ramp_us}  ; carries ramp_us into the control block

xref vin 0 iea iwell budrail_reference

* next-stage loads
xload_ea ea_load ea_load vdd vdd sg13_lv_pmos w=2u l=1u
vea ea_load iea 0
xload_well well_load well_load vdd vdd sg13_lv_pmos w=1u l=1u
vwell well_load iwell 0

.tran {ramp_us*5n} {ramp_us*1u+50u} 0 {ramp_us*5n}

.control
save v(ramp) i(vsense) i(vea) i(vwell)
run

* last 10 us
let tstop = time[length(time)-1]
let tfrom = tstop - 10u
let ramp_us = v(ramp)[0]

* a failed measure leaves its old value, so every result starts from a sentinel
let iea_avg = -1e30
let iwell_avg = -1e30
let ivin_avg = -1e30
let ready_t = -1e30
meas tran iea_avg avg i(vea) from=$&tfrom to=$&tstop
meas tran iwell_avg avg i(vwell) from=$&tfrom to=$&tstop
meas tran ivin_avg avg i(vsense) from=$&tfrom to=$&tstop
let target = 0.9*iea_avg
meas tran ready_t trig at=0 targ i(vea) val=$&target rise=1

let valid = (iea_avg gt -1e29) and (iwell_avg gt -1e29) and (ivin_avg gt -1e29)
let valid = valid and (ready_t gt -1e29)
if valid
  let iea_ua = iea_avg*1e6
  let iwell_ua = iwell_avg*1e6
  let ivin_ua = ivin_avg*1e6
  let ready_us = ready_t*1e6
  echo "ramp_us = $&ramp_us"
  echo "iea_ua = $&iea_ua"
  echo "iwell_ua = $&iwell_ua"
  echo "ivin_ua = $&ivin_ua"
  echo "ready_us = $&ready_us"
else
  echo "reference bench: a measure failed"
end
.endc
.end
