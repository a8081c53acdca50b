Budrail start-up from a VIN ramp
.include spice/budrail.spice
.param ramp_us=10 rload=800

vsupply vin 0 pwl(0 0 {ramp_us*1u} {vdd})
vreference reference_source 0 0.6
rreference reference_source vref 10k

* the regulator wired as in spice/budrail.spice, with a meter on the reference current
Xreference vin 0 iea iwell budrail_reference
Xamp vin 0 vref fb gate vout sense iea_amp budrail_error_amp
Xpass vin gate vout well sense 0 budrail_pass_array
Xwell vin 0 iwell well budrail_well_bias
Xdivider vout fb 0 budrail_divider
XCOUT vout 0 cap_cmim w=365.15u l=365.15u
viea iea_amp iea 0

* resistive load, because a current sink would drag VOUT below VSS while VIN is still low
rload vout 0 {rload}

.options method=gear reltol=1e-4 abstol=1e-13
* time step follows the ramp, so the 1 ms ramp costs about what the 10 us one does
.tran {ramp_us*2n} {ramp_us*1u+50u} 0 {ramp_us*5n}
.save v(vin) v(vout) v(well) i(viea)

.control
set wr_vecnames
set wr_singlescale
run
let iref = i(viea)
wrdata startup.txt v(vin) v(vout) v(well) iref
.endc
.end
