* Budrail error amplifier: NMOS-input folded cascode with adaptive bias
.subckt budrail_error_amp VIN VSS VREF FB GATE COMP SENSE IBIAS

* bias master, IBIAS sunk by the reference
XMPB IBIAS IBIAS VIN VIN sg13_lv_pmos w=4u l=2u
XMPN NBIAS IBIAS VIN VIN sg13_lv_pmos w=4u l=2u
XMNB NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u

* cascode gate biases
* long thin diodes, so each cascode gate sits one saturation voltage above its source device
XMNPC PCAS NBIAS VSS VSS sg13_lv_nmos w=1u l=2u
XMPC PCAS PCAS VIN VIN sg13_lv_pmos w=1u l=4u
XMPNC NCAS IBIAS VIN VIN sg13_lv_pmos w=2u l=2u
XMNC NCAS NCAS VSS VSS sg13_lv_nmos w=0.5u l=8u

* tail, 5 uA at light load
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=2.5u l=2u

* input pair
* FB drives the mirror side, so a rising VOUT raises GATE
* weak inversion at 2.5 uA for gm/ID near 25
XM1 FOLD1 FB TAIL VSS sg13_lv_nmos w=10u l=0.5u
XM2 FOLD2 VREF TAIL VSS sg13_lv_nmos w=10u l=0.5u

* fold sources, 6 uA each at light load
XMF1 FOLD1 IBIAS VIN VIN sg13_lv_pmos w=6u l=2u
XMF2 FOLD2 IBIAS VIN VIN sg13_lv_pmos w=6u l=2u

* PMOS cascodes
XMC1 MIRROR PCAS FOLD1 VIN sg13_lv_pmos w=10u l=0.5u
XMC2 GATE PCAS FOLD2 VIN sg13_lv_pmos w=10u l=0.5u

* NMOS cascode mirror, low-voltage form
XMN5 MIRROR NCAS SRC1 VSS sg13_lv_nmos w=16u l=0.5u
XMN3 SRC1 MIRROR VSS VSS sg13_lv_nmos w=16u l=2u
XMN6 GATE NCAS SRC2 VSS sg13_lv_nmos w=16u l=0.5u
XMN4 SRC2 MIRROR VSS VSS sg13_lv_nmos w=16u l=2u

* adaptive bias from the sense unit
* tail grows by the sense current, each fold source by 1.25 times it
XMNS SENSE SENSE VSS VSS sg13_lv_nmos w=4u l=1u
XMTA TAIL SENSE VSS VSS sg13_lv_nmos w=12u l=1u
XMSF PSENSE SENSE VSS VSS sg13_lv_nmos w=3u l=1u
XMPS PSENSE PSENSE VIN VIN sg13_lv_pmos w=2u l=1u
XMF1A FOLD1 PSENSE VIN VIN sg13_lv_pmos w=10u l=1u
XMF2A FOLD2 PSENSE VIN VIN sg13_lv_pmos w=10u l=1u

* cascode compensation into the output-side fold node
XCC COMP GATE cap_cmim w=53u l=53u
.ends budrail_error_amp
