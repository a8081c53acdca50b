* Budrail feedback divider, FB = 0.75 VOUT
.subckt budrail_divider VOUT FB VSS

* four equal 25 kOhm segments
* 96 squares of rppd at 1 um width: 100 kOhm in all, 8 uA at 0.8 V
XR1 VOUT FB VSS rppd w=1u l=96u
XR2 FB TAP1 VSS rppd w=1u l=96u
XR3 TAP1 TAP2 VSS rppd w=1u l=96u
XR4 TAP2 VSS VSS rppd w=1u l=96u

* tap wire to the amplifier input
XCWF FB VSS cparasitic c=20f
.ends budrail_divider
