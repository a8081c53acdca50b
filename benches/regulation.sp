Budrail regulation at 0.1, 1 and 10 mA
.include spice/budrail.spice

vsupply vin 0 pwl(0 0 10u {vdd})
vreference reference_source 0 0.6
rreference reference_source vref 10k
xdut vin vout vref 0 budrail

* loads in steps, each held 30 us, on once VIN is up
* A transient is used because a DC operating point can land on the unpowered state of the reference.
vload vout load 0
iload load 0 pwl(0 0 12u 0 13u 0.1m 40u 0.1m 41u 1m 70u 1m 71u 10m)

.options method=gear reltol=1e-4
.tran 10n 100u 0 50n
.save v(vout) i(vload)

.control
set wr_vecnames
set wr_singlescale
run
wrdata regulation.txt v(vout) i(vload)
.endc
.end
