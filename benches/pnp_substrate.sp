Budrail parasitic vertical PNP of the pass array at the well bias
* VIN - WELL and the well current at 10 mA and tt 27 C, from the well_current bench
* Other corners set both with --at, because the bias follows the corner.
.param forward=0.587 well_ua=0.170

vsupply vin 0 {vdd}
vbase base 0 {vdd - forward}
vcollector collector 0 0
vdesign design_well 0 {well_ua}

* PNP as 85 copies of the kit's 2 um2 device, the 170 um2 of pass sources
* The array is scaled with m because one a=170p instance squares the IS/BR term in ngspice,
* which leaks 49 nA from well to substrate at 85 C and turns the base current negative.
xpnp collector base vin pnpMPA a=2p m=85

* PSP pass array at the same bias, switched off
* The drain sits at the well voltage, so only the source junction conducts into the bulk.
vpspwell pspwell 0 {vdd - forward}
vpspdrain pspdrain 0 {vdd - forward}
xpsp pspdrain vin vin pspwell sg13_lv_pmos w=4u l=0.13u ng=2 m=125

.control
op
let base_ua = i(vbase) * 1e6
let collector_ua = i(vcollector) * 1e6
let beta = collector_ua / base_ua
let psp_well_ua = i(vpspwell) * 1e6
let base_to_psp = base_ua / psp_well_ua
let forward_v = v(vin) - v(base)
let well_ua = v(design_well)
let substrate_ua = beta * well_ua
let source_area_um2 = @n.xpsp.nsg13_lv_pmos[as] * @n.xpsp.nsg13_lv_pmos[mult] * 1e12
echo "forward_v = $&forward_v"
echo "base_ua = $&base_ua"
echo "collector_ua = $&collector_ua"
echo "beta = $&beta"
echo "psp_well_ua = $&psp_well_ua"
echo "base_to_psp = $&base_to_psp"
echo "well_ua = $&well_ua"
echo "substrate_ua = $&substrate_ua"
echo "source_area_um2 = $&source_area_um2"
.endc
.end
