Budrail start-up from a VIN ramp
.include spice/budrail.spice
.param ramp_us=10

vsupply vin 0 pwl(0 0 {ramp_us*1u} {vdd})
vreference reference_source 0 0.6
rreference reference_source vref 10k
xdut vin vout vref 0 budrail

* resistive load, because a current sink would drag VOUT below VSS while VIN is still low
rload vout 0 800

.options method=gear reltol=1e-4 abstol=1e-13
* time step follows the ramp, so the 1 ms ramp costs about what the 10 us one does
.tran {ramp_us*2n} {ramp_us*1u+50u} 0 {ramp_us*5n}
.save v(vin) v(vout) v(xdut.well) @n.xdut.xamp.xmpb.nsg13_lv_pmos[ids]

.control
set wr_vecnames
set wr_singlescale
run
let iref = @n.xdut.xamp.xmpb.nsg13_lv_pmos[ids]
wrdata startup.txt v(vin) v(vout) v(xdut.well) iref
.endc
.end
