Budrail line step, VIN 1.08 to 1.32 V and back with 1 us edges
.include spice/budrail.spice

* The step spans the specification's supply range at every corner, so it does not
* take the corner's supply: VIN ramps up to 1.08 V, settles, steps to 1.32 V and back.
vsupply vin 0 pwl(0 0 10u 1.08 40u 1.08 41u 1.32 80u 1.32 81u 1.08)
vreference reference_source 0 0.6
rreference reference_source vref 10k
xdut vin vout vref 0 budrail
* load sink, fading out below 0.1 V so the ramp cannot park VOUT below ground
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 0.02))

.options method=gear reltol=1e-4
.tran 5n 120u 0 20n
.save v(vout) v(vin)

.control
set wr_vecnames
set wr_singlescale
run
wrdata line_step.txt v(vout) v(vin)
.endc
.end
