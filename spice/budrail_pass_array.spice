* Budrail pass device, sense unit and gate-to-VIN capacitor
.subckt budrail_pass_array VIN GATE VOUT WELL SENSE

* pass units on one n-well
* 125 units of 2 x 2 um fingers: 10 mA near VSG 0.65 V at slow, and under 110 uA leakage
* at VSG 0.12 V when fast and hot, where the amplifier output tops out
XMP VOUT GATE VIN WELL sg13_lv_pmos w=4u l=0.13u ng=2 m=125

* sense unit, 1/500 of the pass width
XMS SENSE GATE VIN WELL sg13_lv_pmos w=1u l=0.13u ng=1

* gate-to-VIN capacitor
* 2 pF against about 2.5 pF of gate capacitance, so the gate follows VIN ripple at 1 MHz
XCGV GATE VIN cap_cmim w=36.5u l=36.5u

* wire loads across the array
XCWG GATE VIN cparasitic c=60f
XCWO VOUT VIN cparasitic c=40f
.ends budrail_pass_array
