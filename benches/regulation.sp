Budrail regulation at 0.1, 1 and 10 mA
.include spice/budrail.spice

vsupply vin 0 {vdd}
vreference reference_source 0 0.6
rreference reference_source vref 10k
xdut vin vout vref 0 budrail

vload vout load 0
iload load 0 0.1m

* steers the operating point away from the unpowered state
.nodeset v(vout)=0.8 v(xdut.fb)=0.6

.control
set wr_singlescale
set wr_vecnames
op
wrdata regulation.txt v(vout) i(vload)

* one row a load
unset wr_vecnames
set appendwrite
alter iload dc = 1m
op
wrdata regulation.txt v(vout) i(vload)
alter iload dc = 10m
op
wrdata regulation.txt v(vout) i(vload)
.endc
.end
