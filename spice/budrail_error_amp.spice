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
XMNC NCAS NCAS VSS VSS sg13_lv_nmos w=0.85u l=8u      ; long, so NCAS moves with the mirror current; sets SRC2 between XMN4 and XMN6
XMPNA NCAS PSENSE VIN VIN sg13_lv_pmos w=0.7u l=2u      ; about 0.9 uA at 10 mA

* tail, 2 uA at light load
XMT TAIL NBIAS VSS VSS sg13_lv_nmos w=2u l=2u

* input pair
* FB drives the mirror side, so a rising VOUT raises GATE.
XM1 FOLD1 FB TAIL VSS sg13_lv_nmos w=40u l=0.5u ng=4  ; wide for gm at 10 mA, which sets the 1 MHz rejection
XM2 FOLD2 VREF TAIL VSS sg13_lv_nmos w=40u l=0.5u ng=4

* fold sources, 4 uA each at light load
* They stay just above the tail current, so a saturated amplifier sinks little from GATE
* and the gate can rise close to VIN when the pass device leaks (fast corner, 0.1 mA).
* They run in weak inversion. There FOLD2 sits 0.14 V below VIN, 7 mV short of saturation.
* The 3 uA above the input device is the cascode current that SRC2 is fed from at light
* load (see the compensation below): 4 uA rather than 3 for the light-load line step,
* not more, because the fold and mirror noise and the offset at fast grow with it.
XMF1 FOLD1 IBIAS VIN VIN sg13_lv_pmos w=32u l=2u ng=4
XMF2 FOLD2 IBIAS VIN VIN sg13_lv_pmos w=32u l=2u ng=4

* PMOS cascodes, 3 uA at light load to 48 to 56 uA at 10 mA
XMC1 MIRROR PCAS FOLD1 VIN sg13_lv_pmos w=20u l=0.5u ng=2
XMC2 GATE PCAS FOLD2 VIN sg13_lv_pmos w=20u l=0.5u ng=2

* NMOS cascode mirror, low-voltage form
XMN5 MIRROR NCAS SRC1 VSS sg13_lv_nmos w=192u l=0.5u ng=12 ; wide for gm per uA: SRC2 is the compensation node; GATE reaches 0.43 V
XMN3 SRC1 MIRROR VSS VSS sg13_lv_nmos w=16u l=2u      ; long for matching, 50 uA without leaving saturation
XMN6 GATE NCAS SRC2 VSS sg13_lv_nmos w=192u l=0.5u ng=12
XMN4 SRC2 MIRROR VSS VSS sg13_lv_nmos w=16u l=2u

* adaptive bias from the sense units (1/62.5 of the pass current)
* The tail grows with the sense current (to about 70 uA at 10 mA, tt) and each fold
* source more (to about 90 uA), so every fold carries more than the whole tail and each
* cascode keeps more current than an input device (55 uA at 10 mA). The added fold sources
* are drawn in 8 um fingers, because one wide PMOS finger loses current in the model.
XMNS SENSE SENSE VSS VSS sg13_lv_nmos w=32u l=1u ng=8   ; 4 um fingers like the mirrors it feeds
XMTA TAIL SENSE VSS VSS sg13_lv_nmos w=10u l=1u      ; 5/16 of the sense current; a larger share costs 17 degrees at slow and 0.1 mA
XMSF PSENSE SENSE VSS VSS sg13_lv_nmos w=3u l=1u
XMPS PSENSE PSENSE VIN VIN sg13_lv_pmos w=8u l=1u
XMF1A FOLD1 PSENSE VIN VIN sg13_lv_pmos w=40u l=1u ng=5   ; 90 mV above VDsat at ss, 85 C, 1.08 V and 10 mA
XMF2A FOLD2 PSENSE VIN VIN sg13_lv_pmos w=40u l=1u ng=5

* compensation from VOUT (COMP), and supply feed-forward
* Part of the compensation is a Miller capacitor to GATE and part goes into SRC2, the
* source of the output NMOS cascode, a low-impedance node referred to VSS. That part
* splits the poles without tying GATE to VOUT, so above the loop the pass device no
* longer acts as a conductance from VIN to VOUT. The Miller part holds the margin at
* high load, where 1/gm(XMN6) against the SRC2 capacitance would lag the local loop.
* The capacitor from VIN into SRC2 lifts GATE with VIN by what the Miller capacitor and
* Cgd hold back, out to gm(XMN6) over the SRC2 capacitance. The gate has no capacitor
* of its own to VIN: it slowed the local loop and cost light-load margin.
* The three are set together on the gate-loop margin at 0.1 mA (sf, -20 C, 1.08 V,
* passives bcs) and at 3 and 10 mA, and on the line step at 0.1 mA. SRC2 and GATE take
* the top plates, so the bottom plates' substrate capacitance lands on VOUT and VIN.
XCC SRC2 COMP cap_cmim w=48.3u l=48.3u                ; 3.5 pF into the cascode source
XCM GATE COMP cap_cmim w=40.8u l=40.8u                ; 2.5 pF Miller
XCFV SRC2 VIN cap_cmim w=44.7u l=44.7u                ; 3 pF supply feed-forward, for what the Miller part and Cgd hold back
.ends budrail_error_amp
