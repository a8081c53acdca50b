Budrail load step, 0.5 to 10 mA and back with 1 us edges
.include spice/budrail.spice

vsupply vin 0 {vdd}
vreference reference_source 0 0.6
rreference reference_source vref 10k
xdut vin vout vref 0 budrail

* starts from the operating point at 0.5 mA
vload vout load 0
iload load 0 pwl(0 0.5m 5u 0.5m 6u 10m 20u 10m 21u 0.5m)

.nodeset v(vout)=0.8 v(xdut.fb)=0.6

.options method=gear reltol=1e-4
.tran 5n 35u 0 20n
.save v(vout) i(vload)

.control
set wr_vecnames
set wr_singlescale
run
wrdata load_step.txt v(vout) i(vload)
.endc
.end
