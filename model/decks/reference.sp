Budrail model: reference output currents
* Each output feeds a copy of the diode that takes it in the regulator, through a 0 V meter.
vin vin 0 dc {vdd} ac 0
xreference vin 0 iea iwell budrail_reference
viea amp_diode iea 0
viwell well_diode iwell 0
xmp_amp amp_diode amp_diode vin vin sg13_lv_pmos w=16u l=2u ng=2
xmp_well well_diode well_diode vin vin sg13_lv_pmos w=8u l=4u ng=8

.control
set wr_vecnames
set wr_singlescale
op
let iea_a = i(viea)
let iwell_a = i(viwell)
wrdata reference_op.txt iea_a iwell_a
.endc
.end
