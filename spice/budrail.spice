* Budrail regulator: five blocks and the output capacitor
.subckt budrail VIN VOUT VREF VSS
Xreference VIN VSS IEA IWELL budrail_reference
Xamp VIN VSS VREF FB GATE VOUT SENSE IEA budrail_error_amp
Xpass VIN GATE VOUT WELL SENSE VSS budrail_pass_array
Xwell VIN VSS IWELL WELL budrail_well_bias
Xdivider VOUT FB VSS budrail_divider

* output capacitor, 200 pF of cap_cmim
XCOUT VOUT VSS cap_cmim w=365.15u l=365.15u
.ends budrail
