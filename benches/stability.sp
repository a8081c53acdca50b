Budrail loop stability, Tian probes in the feedback and compensation paths
.include spice/budrail.spice

vsupply vin 0 {vdd}
vreference reference_source 0 0.6
rreference reference_source vref 10k
* load sink, fading out below 0.1 V so the operating point cannot park VOUT below ground
bload vout 0 i = {iload} * (1 - exp(-max(v(vout), 0) / 0.02))

* steers the operating point away from the unpowered state
.nodeset v(vout)=0.8 v(fb)=0.6

* the regulator wired as in spice/budrail.spice, with the two probes cut in
Xreference vin 0 iea iwell budrail_reference
Xamp vin 0 vref fb_amp gate_amp comp_amp sense iea budrail_error_amp
Xpass vin gate vout well sense 0 budrail_pass_array
Xwell vin 0 iwell well budrail_well_bias
Xdivider vout fb 0 budrail_divider
XCOUT vout 0 cap_cmim w=365.15u l=365.15u

* outer probe: divider tap to amplifier input
vouter fb fb_probe dc 0 ac 0
iouter 0 fb dc 0 ac 0

* outer loop opened for AC while the inner loop is probed
* The capacitor is switched between runs. With 1 ohm and 1 F the corner sits at 0.16 Hz.
rhold fb_probe fb_amp 1
chold fb_amp 0 1e-18

* gate probe: amplifier output to the pass gate, which every loop passes through
vgate gate_amp gate dc 0 ac 0
igate 0 gate_amp dc 0 ac 0

* inner probe: output to the compensation capacitor
vinner vout comp_amp dc 0 ac 0
iinner 0 vout dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

alter vouter ac = 1
ac dec 200 100 1g
let v_x = v(fb)
let i_x = i(vouter)
wrdata outer_voltage.txt v_x i_x
alter vouter ac = 0
alter iouter ac = 1
ac dec 200 100 1g
let v_x = v(fb)
let i_x = i(vouter)
wrdata outer_current.txt v_x i_x
alter iouter ac = 0

alter chold = 1
alter vinner ac = 1
ac dec 200 100 1g
let v_x = v(vout)
let i_x = i(vinner)
wrdata inner_voltage.txt v_x i_x
alter vinner ac = 0
alter iinner ac = 1
ac dec 200 100 1g
let v_x = v(vout)
let i_x = i(vinner)
wrdata inner_current.txt v_x i_x
alter iinner ac = 0
alter chold = 1e-18

alter vgate ac = 1
ac dec 200 100 1g
let v_x = v(gate_amp)
let i_x = i(vgate)
wrdata gate_voltage.txt v_x i_x
alter vgate ac = 0
alter igate ac = 1
ac dec 200 100 1g
let v_x = v(gate_amp)
let i_x = i(vgate)
wrdata gate_current.txt v_x i_x
.endc
.end
