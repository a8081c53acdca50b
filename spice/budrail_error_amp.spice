* Budrail error amplifier: NMOS-input folded cascode with adaptive bias
.subckt budrail_error_amp VIN VSS VREF FB GATE COMP SENSE IBIAS

* bias master, IBIAS sunk by the reference (2 uA)
XMPB IBIAS IBIAS VIN VIN sg13_lv_pmos w=16u l=2u ng=2  ; weak inversion, so the fold sources saturate within 0.15 V
XMPN NBIAS IBIAS VIN VIN sg13_lv_pmos w=16u l=2u ng=2  ; 2 uA into the NMOS side
XMNB NBIAS NBIAS VSS VSS sg13_lv_nmos w=2u l=2u

* cascode gate biases
* Both follow the load. PCAS takes a share of the sense current, so it falls from
* VIN - 0.57 V at light load to VIN - 0.86 V at 10 mA and the fold sources keep their
* headroom. NCAS takes a smaller share, so it rises with the mirror current and the
* mirror stays saturated at 10 mA, while at light load it sits low enough for XMN4
* to see about the VDS of XMN3 (about 6 mV of built-in offset left at fast and 0.1 mA).
XMPCA PCAS SENSE VSS VSS sg13_lv_nmos w=1u l=1u       ; 1/4 of the sense current
XMNPC PCAS NBIAS VSS VSS sg13_lv_nmos w=1u l=2u       ; 1 uA
XMPC PCAS PCAS VIN VIN sg13_lv_pmos w=2u l=4u         ; long diode, 1.2 to 5.7 uA
XMPNC NCAS IBIAS VIN VIN sg13_lv_pmos w=2u l=2u       ; 0.25 uA
XMNC NCAS NCAS VSS VSS sg13_lv_nmos w=0.5u l=8u       ; long, so NCAS moves 0.1 V for 1 uA
XMPNA NCAS PSENSE VIN VIN sg13_lv_pmos w=0.7u l=2u      ; about 0.9 uA at 10 mA

* tail, 2 uA at light load
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u

* input pair
* FB drives the mirror side, so a rising VOUT raises GATE.
XM1 FOLD1 FB TAIL VSS sg13_lv_nmos w=40u l=0.5u ng=4  ; wide for gm at 10 mA, which sets the 1 MHz rejection
XM2 FOLD2 VREF TAIL VSS sg13_lv_nmos w=40u l=0.5u ng=4

* fold sources, 3 uA each at light load
* They stay just above the tail current, so a saturated amplifier sinks little from GATE
* and the gate can rise close to VIN when the pass device leaks (fast corner, 0.1 mA).
* They run in weak inversion and stay saturated with FOLD2 0.18 V below VIN there.
XMF1 FOLD1 IBIAS VIN VIN sg13_lv_pmos w=24u l=2u ng=3
XMF2 FOLD2 IBIAS VIN VIN sg13_lv_pmos w=24u l=2u ng=3

* PMOS cascodes, 2 uA at light load to 37 to 53 uA at 10 mA
XMC1 MIRROR PCAS FOLD1 VIN sg13_lv_pmos w=20u l=0.5u ng=2
XMC2 GATE PCAS FOLD2 VIN sg13_lv_pmos w=20u l=0.5u ng=2

* NMOS cascode mirror, low-voltage form
XMN5 MIRROR NCAS SRC1 VSS sg13_lv_nmos w=48u l=0.5u ng=3   ; wide, so GATE reaches 0.45 V at slow and 10 mA
XMN3 SRC1 MIRROR VSS VSS sg13_lv_nmos w=16u l=2u      ; long for matching, 50 uA without leaving saturation
XMN6 GATE NCAS SRC2 VSS sg13_lv_nmos w=48u l=0.5u ng=3
XMN4 SRC2 MIRROR VSS VSS sg13_lv_nmos w=16u l=2u

* adaptive bias from the sense units (1/62.5 of the pass current)
* The tail grows by 3/8 of the sense current (about 80 uA at 10 mA) and each fold
* source by about 0.45 of it, so every fold carries more than the whole tail and each
* cascode keeps about as much current as an input device. The added fold sources
* are drawn in 10 um fingers, because one wide PMOS finger loses current in the model.
XMNS SENSE SENSE VSS VSS sg13_lv_nmos w=32u l=1u ng=8   ; 4 um fingers like the mirrors it feeds
XMTA TAIL SENSE VSS VSS sg13_lv_nmos w=14u l=1u
XMSF PSENSE SENSE VSS VSS sg13_lv_nmos w=3u l=1u
XMPS PSENSE PSENSE VIN VIN sg13_lv_pmos w=8u l=1u
XMF1A FOLD1 PSENSE VIN VIN sg13_lv_pmos w=48u l=1u ng=6   ; 45 mV above VDsat at slow and 10 mA
XMF2A FOLD2 PSENSE VIN VIN sg13_lv_pmos w=48u l=1u ng=6

* compensation from VOUT (COMP) to GATE
* A Miller capacitor is used, not a capacitor into the fold node. Above gm/C of the
* 3 uA cascode the fold-node path acts as a transconductance and the compensation
* loop rings near 3 MHz. The right-half-plane zero of the Miller form sits at
* gm(pass)/C, above 90 MHz at 0.1 mA.
XCC COMP GATE cap_cmim w=60.5u l=60.5u                ; 5.5 pF, 45 degrees at 0.1 mA down to ff and -20 C
.ends budrail_error_amp
