* budrail_reference: self-biased beta-multiplier current reference on rppd

.subckt budrail_reference VIN VSS IEA IWELL

* pmos mirror
xmp_load pg pg VIN VIN sg13_lv_pmos w=2u l=2u m=2  ; 2 units, about 2 uA per branch
xmp_feed ng pg VIN VIN sg13_lv_pmos w=2u l=2u m=2  ; matches xmp_load
xmp_bias vc pg VIN VIN sg13_lv_pmos w=2u l=2u      ; 1 unit, half current for the cascode stack

* nmos pair, 1:8 in width
xmn_diode ng ng VSS VSS sg13_lv_nmos w=4u l=2u m=4     ; weak inversion, so the resistor sees about Ut*ln(8)
xmn_wide s2 ng nr VSS sg13_lv_nmos w=16u l=2u m=8      ; see note below
xmc_wide pg vc s2 VSS sg13_lv_nmos w=16u l=1u m=8      ; holds xmn_wide at the diode's VDS

* The wide side is drawn with 16 um fingers against 4 um for the diode and the
* outputs. Its lower threshold adds a nearly fixed offset to the resistor
* voltage, which flattens the PTAT slope from +20 % to +14 % at 85 C. The
* offset comes from the kit's narrow-width model, so it is a corner quantity
* that must be checked again against silicon data.

* cascode bias stack
xmb_top vc vc b1 VSS sg13_lv_nmos w=4u l=1u m=2     ; same density as the output cascodes
xmb_bottom b1 b1 VSS VSS sg13_lv_nmos w=4u l=2u m=2 ; same density as xmn_diode, so the outputs sit at VDS = VGS

* degeneration resistor, 186 squares, about 48 kohm typical
xr_a nr r1 VSS rppd w=1u l=62u
xr_b r1 r2 VSS rppd w=1u l=62u
xr_c r2 VSS VSS rppd w=1u l=62u

* output sinks
xmn_ea e1 ng VSS VSS sg13_lv_nmos w=4u l=2u m=4     ; 1:1 with xmn_diode, 2 uA
xmc_ea IEA vc e1 VSS sg13_lv_nmos w=4u l=1u m=4     ; cascode, 0.27 V of VDS left at 1.08 V
xmn_well w1 ng VSS VSS sg13_lv_nmos w=4u l=2u m=2   ; 1:2, 1 uA
xmc_well IWELL vc w1 VSS sg13_lv_nmos w=4u l=1u m=2

* start-up
* With no current, ng is low, x is pulled up and xms_kick drags pg down until
* the mirror conducts. Once ng rises, xms_sense holds x near VSS, so only the
* weak pull-up current is left.
xms_pull x ng VIN VIN sg13_lv_pmos w=0.15u l=40u   ; long and narrow, under 0.2 uA at fast
xms_sense x ng VSS VSS sg13_lv_nmos w=4u l=2u      ; 1 uA capable, ten times the pull-up
xms_kick pg x VSS VSS sg13_lv_nmos w=1u l=1u

.ends budrail_reference
