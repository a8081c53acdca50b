* Budrail pass device, sense unit and gate-to-VIN capacitor
.subckt budrail_pass_array VIN GATE VOUT WELL SENSE

* pass units on one n-well
* 125 units of 2 x 2 um fingers carry 10 mA at VSG 0.63 V at slow (gate near 0.45 V).
* A wider array leaks more at fast and light load, where this one already passes
* 108 uA at VSG 0.11 V and the divider's bleeder has to take up the rest.
XMP VOUT GATE VIN WELL sg13_lv_pmos w=4u l=0.13u ng=2 m=125

* sense units, four 2 um fingers against 250, 1/62.5 of the pass current
* Separate instances, placed at the four quarters of the array in a common centroid,
* so their mismatch averages. One 1 um finger spread the adaptive currents by 4% per sigma.
XMS1 SENSE GATE VIN WELL sg13_lv_pmos w=2u l=0.13u ng=1
XMS2 SENSE GATE VIN WELL sg13_lv_pmos w=2u l=0.13u ng=1
XMS3 SENSE GATE VIN WELL sg13_lv_pmos w=2u l=0.13u ng=1
XMS4 SENSE GATE VIN WELL sg13_lv_pmos w=2u l=0.13u ng=1

* gate-to-VIN capacitor
* With the Miller capacitor on GATE it moves the 1 MHz rejection by about 1 dB
* between 0 and 10 pF, so it is kept small.
XCGV GATE VIN cap_cmim w=36.5u l=36.5u                ; 2 pF

* wire loads across the array
XCWG GATE VIN cparasitic c=60f
XCWO VOUT VIN cparasitic c=40f
.ends budrail_pass_array
