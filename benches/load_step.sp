Budrail load step, 0.5 to 10 mA and back with 1 us edges
.include spice/budrail.spice

vsupply vin 0 pwl(0 0 10u {vdd})
vreference reference_source 0 0.6
rreference reference_source vref 10k
xdut vin vout vref 0 budrail

vload vout load 0
iload load 0 pwl(0 0 12u 0 13u 0.5m 40u 0.5m 41u 10m 70u 10m 71u 0.5m)

.options method=gear reltol=1e-4
.tran 5n 100u 0 20n
.save v(vout) i(vload)

.control
set wr_vecnames
set wr_singlescale
run
wrdata load_step.txt v(vout) i(vload)
.endc
.end
