Budrail output noise
.include spice/budrail.spice

vsupply vin 0 dc {vdd} ac 1
vreference reference_source 0 0.6
rreference reference_source vref 10k
xdut vin vout vref 0 budrail
iload vout 0 {iload}

.noise v(vout) vsupply dec 50 100 100k

.control
set wr_vecnames
set wr_singlescale
run
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
