Budrail datasheet
=================

Budrail is a capacitor-less 0.8 V LDO on IHP SG13G2 for the analog rail of a wearable ECG and EEG front end. It runs from a noisy 1.08 to 1.32 V rail, delivers 0.1 to 10 mA into 200 pF of on-chip cap_cmim, and rejects supply ripple by at least 20 dB out to 1 MHz at full load. Its pass PMOS runs with its n-well forward biased below VIN, which lowers the threshold and raises gm and gmb. The forward bias comes from a replica junction held at a fixed current, so it follows temperature instead of being a fixed voltage.

The control core (reference, error amplifier, well-bias generator) is drawn, and every figure here comes from simulations with the core extracted from its layout and the pass array, the divider and the output capacitor from their schematics. Each figure names the run that made it. The model figures come from model/budrail_model.py, whose parameters are taken from block simulations at the same corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN
     - supply
     - 1.08 to 1.32 V, the noisy battery-side rail
   * - VOUT
     - output
     - regulated 0.8 V, 200 pF of cap_cmim to VSS inside the cell
   * - VREF
     - input
     - 0.6 V reference, driven through 10 kOhm (its noise counts)
   * - VSS
     - ground
     - substrate and return

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - -20 C
     - wcs (rppd 286 ohm/sq, cap_cmim 1.1 times)
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs (rppd 234 ohm/sq, cap_cmim 0.9 times)
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - sf_hot_high
     - sf
     - 1.32 V
     - 85 C
     - typical
   * - sf_cold_low_bcs
     - sf
     - 1.08 V
     - -20 C
     - bcs

The first three are the specification's corners. CI also holds every row at ss_hot_low and sf_hot_high, the crossings where the rejection at 1 MHz and the output voltage have the least room, and at sf_cold_low_bcs, where the light-load phase margin is least. Twelve more crossings (ss and ff with the other temperature or supply, sf and fs hot and cold, passives at their own corners) run outside CI, and doc/crossings.md has their results. The load range is 0.1 to 10 mA. Below 0.1 mA the margin with the loop cut at the gate falls: with no load it was 35.6 degrees at sf_cold_low_bcs and 38.7 degrees at tt in the design review's runs (schematic, before the gate-to-VIN capacitor was removed), and no row holds it there.

How it works
------------

The error amplifier is an NMOS-input folded cascode. It compares FB, which the rppd divider sets to 0.75 VOUT, with VREF, and its single-ended output drives the gate of the pass device. The NMOS pair suits a 0.6 V reference on a 1.08 V supply. Four sense fingers spread through the pass array copy 1/62.5 of the pass current, and the amplifier adds a share of it to its tail and to its fold sources, so it gets faster as the load grows. At 0.1 mA the tail is 2 uA. Both cascode biases follow the sense current too, PCAS so that the added fold sources keep their headroom and NCAS so that the NMOS mirror stays saturated at full load.

The loop is compensated in two parts. A 2.5 pF Miller capacitor runs from VOUT to GATE, and 3.5 pF runs from VOUT into SRC2, the source of the amplifier's output NMOS cascode, a low-impedance node referred to VSS. Through the cascode the second part splits the poles as a Miller capacitor does, but it does not tie GATE to VOUT, so above the loop the pass device no longer acts as a conductance from VIN to VOUT. A 3 pF capacitor from VIN into SRC2 lifts GATE with VIN by what the Miller part and Cgd hold back. With VOUT held, the gate follows VIN by 0.79 at 1 MHz and 10 mA at tt (extracted core, ``signoff sim design/datasheet.toml psrr_open --corner tt --at iload=0.01``; the model bench at tt gave 0.30 for the single 5.5 pF Miller capacitor used before), and the regulator nowhere amplifies its supply from 10 Hz to 100 MHz (at least 1.5 dB at every CI corner and load). The crossover at FB moves from 1.0 to 1.5 MHz at 0.1 mA to about 13.5 MHz at 10 mA. The phase margin at FB stays between 66.5 and 81.2 degrees over load at the three corners, and with the loop cut at the gate, where every loop of the regulator is cut, between 53.5 and 61.9 degrees (curve below, full run). A 0.75 pF capacitor across the top of the divider keeps FB at 0.75 VOUT through the 10 mA crossover, which would otherwise lose about 15 degrees to the pole of the divider and the input pair.

The pass device is 125 units of the kit's sg13_lv_pmos (w=4u, l=0.13u, ng=2) on one n-well. Eleven more units, with their gates on VIN and source and drain joined as the anode, form the replica junction in their own well (REP), and about 25 nA is drawn out of it. A PMOS level shift at the same current density as a 1250 um driver copies REP onto WELL, and the driver takes the junction current that the pass sources inject. The forward bias is 0.69 V at -20 C and 0.42 V at 85 C at tt, so the pass-well current stays between 0.14 and 0.43 uA over process and temperature (well sweep of ``make datasheet``). A 12 pF cap_cmim from WELL to VIN keeps VSB steady at high frequency.

The pass array also carries the regulator's minimum load. At fast and 0.1 mA the array passes 108 uA already at VSG 0.11 V, so with only the load and the divider the gate would have to sit within about 0.1 V of VIN, where the amplifier has little gain left. A replica of 25 pass units with their gates on VIN sits in the array's well, and an NMOS mirror, 35 times wider on its output side, takes a multiple of its off current out of VOUT (about 58 times at tt, because the output sits at VOUT and the diode at 0.21 V). The sink follows the array's own leakage over process, temperature and forward bias: 11 uA at tt, 26 uA at tt and 85 C, 150 uA at fast. At fast and 0.1 mA the gate then sits 0.165 V below VIN. The quiescent current that this costs is in the table below.

The reference is a beta multiplier in weak inversion with 48 kOhm of rppd. It sinks 2 uA from the amplifier (IEA) and 1 uA from the well-bias generator (IWELL). Its start-up pulls the PMOS mirror down while the NMOS diode is off and draws under 0.2 uA once the reference runs.

Results
-------

The table is written by ``make datasheet`` (tools/results_table.py) from the last ``signoff run signoff/budrail.toml``. The model row compares the model's output noise density at 10 kHz and 10 mA with the transistors' own .noise at the same corner.

.. results: written by tools/results_table.py, do not edit by hand

Figures from ``signoff run signoff/budrail.toml`` on 2026-12-25 19:19 UTC, with budrail_reference, budrail_error_amp, budrail_well_bias simulated from their extracted layout and the other blocks from their schematics. Typical is the worst value at tt, and the worst corner is the value nearest to or furthest past a limit (for a three-sigma row, mean plus or minus three sigma).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst corner
     - Status
     - Source
   * - function_typical
     - 0.775 to 0.825 V
     - 0.8015
     - 0.8015 at tt ramp_us=10
     - met
     - extracted core
   * - function
     - 0.775 to 0.825 V
     - 0.8015
     - 0.8057 at fast ramp_us=10
     - met
     - extracted core
   * - bias_startup
     - 0.775 to 0.825 V
     - 0.8015
     - 0.8057 at fast ramp_us=1000
     - met
     - extracted core
   * - vout
     - 0.775 to 0.825 V
     - 0.8068
     - 0.817 at fast sample 18
     - met
     - extracted core
   * - load_regulation (stretch)
     - at most 5 mV
     - 1.563
     - 9.672 at fast
     - missed
     - extracted core
   * - psrr_1k
     - at least 40 dB
     - 50.4
     - 43.68 at ss_hot_low iload=0.01
     - met
     - extracted core
   * - psrr_1meg
     - at least 20 dB
     - 40.42
     - 33.81 at ss_hot_low iload=0.01
     - met
     - extracted core
   * - psrr_1meg_stretch (stretch)
     - at least 30 dB
     - 40.42
     - 33.81 at ss_hot_low iload=0.01
     - met
     - extracted core
   * - phase_margin
     - at least 45 deg
     - 66.49
     - 64.89 at sf_cold_low_bcs iload=0.0001
     - met
     - extracted core
   * - undershoot
     - at most 60 mV
     - 23.74
     - 30.07 at ss_hot_low
     - met
     - extracted core
   * - overshoot
     - at most 60 mV
     - 21.88
     - 28.88 at ss_hot_low
     - met
     - extracted core
   * - well_current
     - at most 2 uA
     - 0.2097
     - 0.4289 at fast iload=0.01
     - met
     - extracted core
   * - noise
     - at most 60 uVrms
     - 37.79
     - 44.33 at ss_hot_low iload=0.0001
     - met
     - extracted core
   * - quiescent
     - at most 120 uA
     - 46.87
     - 46.87 at tt iload=0.0001
     - met
     - extracted core
   * - model_noise
     - at most 20 %
     - 1.309
     - 1.562 at fast iload=0.01
     - met
     - model against the extracted core
   * - logic_bench
     - at most 0 count
     - 0
     - 0 at tt
     - met
     - controller RTL in Icarus
   * - logic_reset
     - at most 0 count
     - 0
     - 0 at tt
     - met
     - controller RTL in Icarus
   * - flow_setup_slow
     - at least 0 ns
     - 478.2
     - 478.2 at tt
     - met
     - routed controller, slow and fast Liberty
   * - flow_setup_fast
     - at least 0 ns
     - 479.2
     - 479.2 at tt
     - met
     - routed controller, slow and fast Liberty
   * - flow_hold_slow
     - at least 0 ns
     - 0.233
     - 0.233 at tt
     - met
     - routed controller, slow and fast Liberty
   * - flow_hold_fast
     - at least 0 ns
     - 0.069
     - 0.069 at tt
     - met
     - routed controller, slow and fast Liberty
   * - flow_violations
     - at most 0 count
     - 0
     - 0 at tt
     - met
     - routed controller, slow and fast Liberty
   * - startup_forward_bias
     - 0.35 to 0.75 V
     - 0.5877
     - 0.4046 at ss_hot_low ramp_us=10
     - met
     - extracted core
   * - startup_reference_current
     - 1.2 to 3.0 uA
     - 1.995
     - 1.616 at slow ramp_us=10
     - met
     - extracted core
   * - well_forward_bias
     - 0.35 to 0.75 V
     - 0.5877
     - 0.4046 at ss_hot_low iload=0.01
     - met
     - extracted core
   * - well_current_floor
     - at least 0.05 uA
     - 0.2097
     - 0.1397 at slow iload=0.01
     - met
     - extracted core
   * - well_replica_headroom
     - at least 50 mV
     - 365.3
     - 62.96 at slow iload=0.01
     - met
     - extracted core
   * - well_driver_headroom
     - at least 0 mV
     - 505.6
     - 302.5 at sf_cold_low_bcs iload=0.01
     - met
     - extracted core
   * - well_source_headroom
     - at least 0 mV
     - 448.6
     - 242.7 at ss_hot_low iload=0.01
     - met
     - extracted core
   * - startup_peak
     - at most 60 mV
     - 12.75
     - 14.91 at sf_hot_high ramp_us=10
     - met
     - extracted core
   * - startup_full_load
     - 0.775 to 0.825 V
     - 0.8009
     - 0.8034 at fast ramp_us=10 rload=80
     - met
     - extracted core
   * - quiescent_temperature
     - at most 120 uA
     - 66.2
     - 66.2 at tt iload=0.0001 temp=85
     - met
     - extracted core
   * - quiescent_corners
     - at most 120 uA
     - 46.87
     - 204.4 at fast iload=0.0001
     - missed
     - extracted core
   * - gate_phase_margin
     - at least 45 deg
     - 56.53
     - 52.64 at sf_cold_low_bcs iload=0.0001
     - met
     - extracted core
   * - psrr_1meg_margin
     - at least 24 dB
     - 40.42
     - 33.81 at ss_hot_low iload=0.01
     - met
     - extracted core
   * - psrr_no_gain
     - at least 0 dB
     - 1.926
     - 1.522 at sf_cold_low_bcs iload=0.01
     - met
     - extracted core
   * - psrr_no_gain_stretch (stretch)
     - at least 6 dB
     - 1.926
     - 1.522 at sf_cold_low_bcs iload=0.01
     - missed
     - extracted core
   * - psrr_1meg_light (stretch)
     - at least 20 dB
     - 12.56
     - 10.11 at ss_hot_low iload=0.0001
     - missed
     - extracted core
   * - line_step
     - at most 10 mV
     - 7.374
     - 9.002 at ss_hot_low iload=0.0001
     - met
     - extracted core
   * - pass_junction_area
     - at least 100 um2
     - 170
     - 170 at tt iload=0.01
     - met
     - extracted core
   * - model_psrr_1k
     - at most 3 dB
     - 0.5222
     - 1.569 at fast iload=0.01
     - met
     - model against the extracted core
   * - model_psrr_1meg
     - at most 3 dB
     - 1.198
     - 2.095 at sf_hot_high iload=0.01
     - met
     - model against the extracted core
   * - model_vout_agreement
     - at most 3 mV
     - 0.00323
     - 0.09279 at fast iload=0.0001
     - met
     - model against the extracted core
   * - model_vout
     - 0.775 to 0.825 V
     - 0.8025
     - 0.8132 at fast iload=0.0001
     - met
     - model against the extracted core
   * - vout_3sigma_light
     - 0.775 to 0.825 V
     - 0.8096
     - 0.8198 at fast, 3sigma of 30 samples
     - met
     - extracted core
   * - vout_3sigma_mid
     - 0.775 to 0.825 V
     - 0.8075
     - 0.812 at fast, 3sigma of 30 samples
     - met
     - extracted core
   * - vout_3sigma_full
     - 0.775 to 0.825 V
     - 0.8063
     - 0.8089 at fast, 3sigma of 30 samples
     - met
     - extracted core
   * - well_current_samples
     - at most 2 uA
     - 0.2395
     - 0.4611 at fast iload=0.01 sample 2
     - met
     - extracted core
   * - well_forward_bias_samples
     - 0.35 to 0.75 V
     - 0.5919
     - 0.6832 at slow iload=0.01 sample 2
     - met
     - extracted core
   * - reference_current_samples
     - 1.2 to 3.0 uA
     - 1.888
     - 2.722 at fast ramp_us=10 sample 17
     - met
     - extracted core
   * - psrr_1k_samples
     - at least 40 dB
     - 
     - 42.66 at ss_hot_low iload=0.01 sample 8
     - met
     - extracted core
   * - psrr_1meg_samples
     - at least 20 dB
     - 
     - 33.47 at ss_hot_low iload=0.01 sample 23
     - met
     - extracted core
   * - phase_margin_samples
     - at least 45 deg
     - 
     - 62.04 at sf_cold_low_bcs iload=0.0001 sample 13
     - met
     - extracted core
   * - gate_phase_margin_samples
     - at least 45 deg
     - 
     - 48.9 at sf_cold_low_bcs iload=0.0001 sample 9
     - met
     - extracted core
   * - undershoot_samples
     - at most 60 mV
     - 
     - 31.36 at ss_hot_low sample 19
     - met
     - extracted core
   * - overshoot_samples
     - at most 60 mV
     - 
     - 30.51 at ss_hot_low sample 19
     - met
     - extracted core

.. end of results

Curves
------

The curves are drawn by ``make datasheet`` (tools/plots.py). The transistor curves at the locked corners come from the runs of the last ``signoff run signoff/budrail.toml``, the model curves from ``make model`` (doc/model_records.md), and the temperature curve from ``signoff sim design/crossings.toml well_current`` with the temperature swept.

.. figure:: plots/psrr_model.png

   Supply rejection from 10 Hz to 100 MHz at 0.1, 1 and 10 mA at tt, slow and fast, transistors (solid) against the model (dotted), from ``make model`` (doc/model_records.md). At 1 MHz the transistors give 11.2 to 18.0 dB at 0.1 mA, 23.9 to 25.3 dB at 1 mA and 39.4 to 40.4 dB at 10 mA. The least rejection is 1.6 to 7.8 dB, near 3 to 6 MHz at 0.1 mA and near 50 to 60 MHz at 10 mA, where the loop has run out and the 200 pF has not yet taken over. The model is within 1.2 dB at 1 MHz and 10 mA, 1.8 to 4.4 dB optimistic at 1 MHz at 0.1 and 1 mA, 1.5 to 4.0 dB pessimistic about the least rejection, and up to 6.8 dB optimistic near 3 MHz at 10 mA, where its constant capacitances at GATE no longer hold.

.. figure:: plots/psrr.png

   Supply rejection at 10 mA at the three corners (full run): 39.4 to 40.4 dB at 1 MHz, and 33.8 dB at ss_hot_low, the worst CI corner.

.. figure:: plots/noise_model.png

   Output noise density at tt, transistors against the model. At 10 kHz the amplifier's flicker noise dominates, times the noise gain of the divider.

.. figure:: plots/loop_gain.png

   Loop gain broken between the divider tap and FB, tt, at 0.1 and 10 mA.

.. figure:: plots/margin_load.png

   Phase margin at FB and crossover frequency against load at the three corners.

.. figure:: plots/load_step.png

   Load step from 0.5 to 10 mA and back with 1 us edges.

.. figure:: plots/well_temperature.png

   Forward bias of the pass well and pass-well current against temperature at 10 mA.

.. figure:: plots/startup.png

   Start-up from a 10 us VIN ramp into 800 ohm, with VIN drawn lighter.

Quiescent current
-----------------

The specification limits the quiescent current at tt, 1.2 V and 0.1 mA, where it is 46.9 uA (full run, extracted core). Project rows hold it from -20 to 85 C at tt (36.2 to 66.2 uA) and at every CI corner. It grows with the pass leakage when hot, because the minimum load follows that leakage: 204 uA at fast, which misses the every-corner row and stands in signoff/pending. The current at each of the 18 corners of design/crossings.toml is in the quiescent table of doc/crossings.md, written by ``make crossings``.

The model
---------

model/budrail_model.py writes the regulator's small-signal and DC behaviour in named parameters, and model/bench.py takes each parameter from a block run at the same corner, with every block held at the operating point that the blocks settle to together. The regulator's own .ac, .noise and operating point are run only to be compared with. With s = jw, the amplifier's transconductance is Gm(s) = gm / ((1 + s/p1)(1 + s/p2)), the divider gives FB = beta(s) VOUT with the amplifier's input capacitance on FB, and the well follows VIN by

.. code-block:: text

   kw(s) = (gw kw0 / (1 + s/ww) + gj + s (Cbypass + Cws)) / (gw / (1 + s/ww) + gj + s (Cbypass + Cwell))

Part of the compensation enters SRC2, the source of the output cascode, whose conductance gc and capacitance Cc (both capacitors into it included) pass a current on to GATE by H(s) = gc / (gc + s Cc). The gate node has Yg(s) = go + s (Co + Cm + Cgs + Cgd), and with Cx = Cm + Cgd

.. code-block:: text

   A(s)    = (Gm(s) beta(s) + s Cx + s Ci H(s)) / Yg(s)               gate per volt of VOUT
   B(s)    = (gsupply + s (Csupply + Cgs) + s Cffw H(s)) / Yg(s)     gate per volt of VIN, loop open
   Yo(s)   = Gload + gds + s (Cout + Cdrain + Cx) + s Ci (1 - s Ci / (gc + s Cc))
   T(s)    = (gm - s Cx) A(s) / Yo(s)                                loop gain
   I(s)    = gm (1 - B) + s Cx B + gds + (gmb + s Cwd)(1 - kw) + s Ci s Cffw / (gc + s Cc)
   VOUT/VIN = I(s) / (Yo(s) (1 + T(s)))                               Zout = 1 / (Yo(s) (1 + T(s)))

so the supply reaches VOUT through gds and through whatever share of the ripple the gate and the well fail to follow, divided by the loop. The output noise is the noise at FB (the amplifier's input noise en^2 = ew^2 (1 + fc/f), 4kTR of the 10 kOhm VREF source behind the input capacitance, 4kTR of the divider's Thevenin resistance) times (gm - s Cx) Gm(s) / (Yg Yo (1 + T)), plus the well-bias generator's open-circuit noise times gmb / (Yo (1 + T)). The DC output is VOUT = (VREF + Vos) / beta, where Vos is the offset at which the amplifier holds the pass gate that the load needs: its systematic offset and its finite gain against that gate voltage together.

Ci is the capacitor from VOUT into SRC2 and Cffw the one from VIN into it. The bench takes Cm from the COMP current with GATE driven, Ci at 10 kHz, below the node's pole, and Cffw, gc and Cc from the GATE and COMP currents with COMP and VIN driven (one pole fitted, then two linear fits), and the amplifier's capacitances at GATE at 1 MHz, because above the loop the rejection rests on how closely GATE follows VIN and those capacitances rise by a few percent over the band. Cws is the well's capacitance to VIN within the array and Cwell its capacitance to every node there. Gload is the divider's current per volt of VOUT, the minimum-load sink is in gds, and Cff is the divider's effective feed-forward capacitance, lowered by the rppd body's own capacitance to the substrate. Cwd is a transcapacitance of the PSP model from the well to the drain current.

The bench prints the model's figures beside the transistors' at every load, and project rows hold the rejection within 3 dB at 10 mA and the DC output within 3 mV at 0.1, 1 and 10 mA. ``make model`` records the rejection from 10 Hz to 100 MHz, the noise spectrum and VOUT at 0.1, 1 and 10 mA at the three corners, and VOUT at -20 and 85 C at tt, in doc/model_records.md.

.. model tables: written by tools/model_tables.py, do not edit by hand

The parameters at 10 mA, from the model bench of ``signoff run signoff/budrail.toml`` on 2026-12-25 12:38 UTC (control core extracted):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - amplifier gm (uS), p1, p2 (MHz)
     - 724, 61, none
     - 820, 60, none
     - 641, 71, none
   * - go (uS), Co, Cm (pF)
     - 2.55, 0.41, 2.70
     - 2.12, 0.45, 2.98
     - 14.1, 0.44, 2.43
   * - Ci, Cffw (pF), gcascode (uS), Ccascode (pF)
     - 3.34, 2.86, 1184, 6.53
     - 3.65, 3.15, 1216, 7.40
     - 3.02, 2.53, 1148, 5.79
   * - gsupply (uS), Csupply, Cin (pF)
     - 1, 0.07, 0.10
     - 0.125, 0.06, 0.10
     - 12.5, 0.13, 0.09
   * - input noise floor (nV/rtHz), flicker corner (kHz), offset (mV)
     - 14.7, 219, 0.70
     - 12.4, 226, 0.00
     - 17.1, 225, 2.54
   * - pass gm, gmb, gds (mS)
     - 76.1, 21.1, 5.36
     - 76.2, 20.2, 8.79
     - 75.1, 19.6, 4.38
   * - Cgs, Cgd, Cdrain, Cwd (pF)
     - 0.48, 0.22, 2.31, 7.1
     - 0.49, 0.23, 2.56, 6.99
     - 0.48, 0.22, 1.74, 11.8
   * - gj (uS), Cws, Cwell (pF)
     - 6.6, 0.48, 0.79
     - 6.22, 0.51, 0.84
     - 8.47, 0.43, 0.71
   * - well gw (uS), ww (kHz), kw0, Cbypass (pF)
     - 10.1, 91.6, 0.965, 12.9
     - 8.88, 86.1, 0.960, 14.1
     - 14.4, 114, 0.969, 11.7
   * - divider beta, Rth (kOhm), Cff (pF), Gload (uS)
     - 0.750, 18.6, 0.63, 10.1
     - 0.750, 20.3, 0.70, 9.23
     - 0.750, 16.9, 0.56, 11.1
   * - Cout (pF)
     - 200
     - 220
     - 180

The agreement at every load and corner of the same run:

.. list-table::
   :header-rows: 1

   * - Corner, load
     - PSRR 1 kHz, model / transistors (dB)
     - PSRR 1 MHz (dB)
     - Noise 10 kHz (nV/rtHz)
     - VOUT (V)
   * - tt, 0.1 mA
     - 52.9 / 53.8
     - 14.89 / 12.56
     - 148.9 / 136.1
     - 0.8025 / 0.8025
   * - tt, 1 mA
     - 54.0 / 54.8
     - 28.73 / 24.25
     - 113.7 / 111.7
     - 0.8015 / 0.8015
   * - tt, 10 mA
     - 49.9 / 50.4
     - 41.62 / 40.42
     - 98.2 / 99.5
     - 0.8009 / 0.8009
   * - fast, 0.1 mA
     - 46.3 / 58.6
     - 20.70 / 18.03
     - 148.9 / 142.4
     - 0.8132 / 0.8131
   * - fast, 1 mA
     - 48.6 / 50.4
     - 29.34 / 25.26
     - 129.5 / 128.2
     - 0.8057 / 0.8057
   * - fast, 10 mA
     - 45.6 / 47.2
     - 40.44 / 39.38
     - 114.5 / 116.3
     - 0.8034 / 0.8034
   * - sf_cold_low_bcs, 0.1 mA
     - 54.6 / 55.1
     - 17.43 / 14.73
     - 127.8 / 118.2
     - 0.8015 / 0.8015
   * - sf_cold_low_bcs, 1 mA
     - 54.7 / 55.4
     - 30.91 / 26.49
     - 94.9 / 93.6
     - 0.8009 / 0.8009
   * - sf_cold_low_bcs, 10 mA
     - 49.4 / 49.7
     - 41.75 / 41.86
     - 84.2 / 85.4
     - 0.8005 / 0.8005
   * - sf_hot_high, 0.1 mA
     - 47.6 / 52.0
     - 16.28 / 13.81
     - 163.9 / 151.3
     - 0.8075 / 0.8075
   * - sf_hot_high, 1 mA
     - 51.1 / 52.1
     - 27.55 / 23.06
     - 133.8 / 131.3
     - 0.8029 / 0.8029
   * - sf_hot_high, 10 mA
     - 48.3 / 49.3
     - 40.33 / 38.24
     - 115.9 / 117.5
     - 0.8019 / 0.8019
   * - slow, 0.1 mA
     - 54.7 / 55.0
     - 12.95 / 11.16
     - 134.3 / 121.4
     - 0.8010 / 0.8010
   * - slow, 1 mA
     - 54.6 / 55.0
     - 27.85 / 23.87
     - 95.3 / 93.7
     - 0.8006 / 0.8006
   * - slow, 10 mA
     - 48.7 / 48.4
     - 40.01 / 40.17
     - 84.8 / 86.0
     - 0.8000 / 0.8000
   * - ss_hot_low, 0.1 mA
     - 50.8 / 51.5
     - 11.29 / 10.11
     - 176.8 / 159.1
     - 0.8031 / 0.8031
   * - ss_hot_low, 1 mA
     - 51.1 / 51.6
     - 23.86 / 20.42
     - 132.3 / 129.1
     - 0.8013 / 0.8013
   * - ss_hot_low, 10 mA
     - 44.3 / 43.7
     - 34.23 / 33.81
     - 116.6 / 118.2
     - 0.7999 / 0.7999

.. end of model tables

At 0.1 mA and the hot fast corners the model misses the rejection at 1 kHz by up to 12.4 dB (fast). It leaves out the ripple path through the sense fingers, which feed the supply into the amplifier's adaptive bias, and at light load with the gate near VIN that path sets the low-frequency rejection. Above the loop the model follows the transistors at 1 MHz and 10 mA to within 1.2 dB at the three corners and 2.4 dB at every crossing (make crossings), while the feed-forward cancels most of the gate's shortfall, and it is optimistic by 1.8 to 4.4 dB at 1 MHz at 0.1 and 1 mA, where the residual of that cancellation is larger. With a deeper cancellation (a 3.5 pF feed-forward, tried and taken back) it was optimistic by up to 6.5 dB at 10 mA as well (design notes). The reference's output-current noise and the pass array's own noise are left out too. Both are small at 10 kHz, where the loop gain is large.

A planted wiring fault (FB of the amplifier on VOUT at the top level) moves the transistors' noise while the model, built from the blocks, does not, so the model_noise row catches it. A planted slip inside the divider (FB taken one segment too high, 7/8 of VOUT) reaches the model through the divider's block run, and the model's own VOUT (row model_vout) leaves 0.8 V +-25 mV at every corner.

Drawn core
----------

layout/core.py draws the three cells of the control core with the kit's PCells, placed and wired by gdstk, and ``make layout`` writes their GDS into build/gds/ and the pictures below. The input pair is a common centroid with dummies, the NMOS mirror, its cascodes and the fold sources are interdigitated with dummies, and the replica units are drawn exactly like the pass units. Each cell passes the kit's DRC and an LVS match in its own configuration (signoff/budrail_error_amp.toml and the others), and layout/rules.py checks LU.b and the wide-metal spacing on all three.

.. figure:: plots/core_error_amp.png

   Error amplifier, 62.0 um by 275.3 um, with the compensation capacitors stacked at the bottom: 3.5 pF from VOUT into SRC2, the 2.5 pF Miller capacitor and the 3 pF feed-forward from VIN into SRC2.

.. figure:: plots/core_well_bias.png

   Well-bias generator, 106.2 um by 169.5 um, with the 12 pF WELL-to-VIN bypass and VSS guard rings around the REP and WELL wells.

.. figure:: plots/core_reference.png

   Current reference, 57.3 um by 187.9 um.

Changes from the 90-nm design
-----------------------------

The starting point is the bulk-modulated LDO of 'High PSRR LDO Regulator by Varying Substrate Voltage on 90-nm CMOS Technology' (section IV, The Proposed LDO Structure). It holds the substrate of a 70 um / 90 nm pass PMOS at 0.5 V below a 1 V source and regulates 0.9 V with a folded-cascode amplifier, into 100 fF (section V, Experimental Results).

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - well at VIN minus a replica junction voltage instead of a fixed 0.5 V bulk
     - a fixed forward bias conducts strongly when hot on SG13G2 and ignores VIN, while the replica holds the pass-well current between 0.10 and 0.37 uA
   * - 1.08 to 1.32 V in, 0.8 V out, 10 mA
     - the front end's rail and load
   * - 200 pF of on-chip cap_cmim on VOUT instead of 100 fF
     - the front end's rail needs charge for its own load steps, and no pin is free for an external capacitor
   * - compensation split between a Miller capacitor and the output cascode's source, adaptive bias from a sense copy, and a divider capacitor
     - stability from 0.1 to 10 mA with 200 pF on the output, where the 90-nm design needs none with 100 fF
   * - supply feed-forward into the output cascode's source, and a WELL-to-VIN capacitor
     - the gate and the well follow supply ripple at high frequency

The 90-nm design reports 43.6 dB of rejection at 1 MHz with 100 fF on the output (section V). Budrail has 200 pF, which puts its loop crossover near 13.5 MHz at 10 mA, and it reaches 39.4 to 40.4 dB at 1 MHz at the three corners and at least 33.81 dB at every crossing (33.47 dB over 30 mismatch samples at ss_hot_low, make crossings and full run).

Estimates and limits of the models
----------------------------------

The forward-biased p+/n-well junction of the pass sources also forms a vertical PNP to the substrate, which PSP does not model. It was estimated with the kit's pnpMPA, as 85 copies of its 2 um2 device for the 170 um2 of pass sources, with the emitter at VIN, the base at the well voltage and the collector at 0 V (benches/pnp_substrate.sp, ``signoff sim design/datasheet.toml pnp_substrate`` with the forward bias and well current of each corner given by ``--at``, extracted-core figures of the well_current bench). pnpMPA's beta is near 1 and grows with temperature. Its saturation current rises with temperature differently from PSP's junction, so at 85 C its base current is only a tenth of the PSP well current. The substrate current is therefore also given as beta times the well current that the design carries.

.. list-table::
   :header-rows: 1

   * - Corner
     - Forward bias (V)
     - PSP well current (uA)
     - pnpMPA beta
     - Substrate current, pnpMPA as simulated (uA)
     - Substrate current, beta times the well current (uA)
   * - tt, -20 C
     - 0.680
     - 0.13
     - 0.73
     - 0.090
     - 0.094
   * - tt, 27 C
     - 0.587
     - 0.170
     - 1.10
     - 0.145
     - 0.187
   * - tt, 85 C
     - 0.418
     - 0.243
     - 1.77
     - 0.043
     - 0.431
   * - slow
     - 0.676
     - 0.099
     - 0.55
     - 0.065
     - 0.055
   * - fast
     - 0.436
     - 0.374
     - 2.17
     - 0.085
     - 0.811

If the PSP junction current is read as the PNP's emitter current instead, the substrate current is beta / (1 + beta) of the well current, 0.09 uA at tt and 0.26 uA at fast. Either way it is under 1 uA, small against the quiescent current. The kit's pnpMPA has a buried layer under its well, which the pass well does not, so its beta is an estimate for this structure.

The pass array's n-well junction to the substrate is in its schematic, as the kit's ddnwpsub junction for an estimated 40 um by 40 um well. The kit's Magic rules extract no such junction for the drawn REP and WELL wells. Added to a copy of the generator's schematic, it moves the rejection at 1 MHz by 0.03 to 0.05 dB, because the 12 pF WELL-to-VIN capacitor sets the well's tracking of VIN.
