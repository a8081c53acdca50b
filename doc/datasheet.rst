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

The first three are the specification's corners. CI also holds every row at ss_hot_low and sf_hot_high, the crossings where the rejection at 1 MHz and the output voltage have the least room. Thirteen more crossings (ss and ff with the other temperature or supply, sf and fs hot and cold, passives at their own corners) run outside CI, and doc/crossings.md has their results.

How it works
------------

The error amplifier is an NMOS-input folded cascode. It compares FB, which the rppd divider sets to 0.75 VOUT, with VREF, and its single-ended output drives the gate of the pass device. The NMOS pair suits a 0.6 V reference on a 1.08 V supply. Four sense fingers spread through the pass array copy 1/62.5 of the pass current, and the amplifier adds a share of it to its tail and to its fold sources, so it gets faster as the load grows. At 0.1 mA the tail is 2 uA. Both cascode biases follow the sense current too, PCAS so that the added fold sources keep their headroom and NCAS so that the NMOS mirror stays saturated at full load.

The loop is compensated by a 5.5 pF Miller capacitor from VOUT to GATE. The crossover moves from 1.2 to 1.9 MHz at 0.1 mA to about 17 MHz at 10 mA, and the phase margin stays between 49.1 and 63.4 degrees over load at the three corners (curve below, full run). A 0.75 pF capacitor across the top of the divider keeps FB at 0.75 VOUT through the 10 mA crossover, which would otherwise lose about 15 degrees to the pole of the divider and the input pair.

The pass device is 125 units of the kit's sg13_lv_pmos (w=4u, l=0.13u, ng=2) on one n-well. Eleven more units, with their gates on VIN and source and drain joined as the anode, form the replica junction in their own well (REP), and about 25 nA is drawn out of it. A PMOS level shift at the same current density as a 1250 um driver copies REP onto WELL, and the driver takes the junction current that the pass sources inject. The forward bias is 0.69 V at -20 C and 0.42 V at 85 C at tt, so the pass-well current stays between 0.14 and 0.43 uA over process and temperature (well sweep of ``make datasheet``). A 12 pF cap_cmim from WELL to VIN keeps VSB steady at high frequency, and a 2 pF cap_cmim from GATE to VIN does the same for VSG.

The pass array also carries the regulator's minimum load. At fast and 0.1 mA the array passes 108 uA already at VSG 0.11 V, so with only the load and the divider the gate would have to sit within about 0.1 V of VIN, where the amplifier has little gain left. A replica of 25 pass units with their gates on VIN sits in the array's well, and an NMOS mirror, 35 times wider on its output side, takes a multiple of its off current out of VOUT (about 58 times at tt, because the output sits at VOUT and the diode at 0.21 V). The sink follows the array's own leakage over process, temperature and forward bias: 11 uA at tt, 26 uA at tt and 85 C, 150 uA at fast. At fast and 0.1 mA the gate then sits 0.165 V below VIN. The quiescent current that this costs is in the table below.

The reference is a beta multiplier in weak inversion with 48 kOhm of rppd. It sinks 2 uA from the amplifier (IEA) and 1 uA from the well-bias generator (IWELL). Its start-up pulls the PMOS mirror down while the NMOS diode is off and draws under 0.2 uA once the reference runs.

Results
-------

The table is written by ``make datasheet`` (tools/results_table.py) from the last ``signoff run signoff/budrail.toml``. The model row compares the model's output noise density at 10 kHz and 10 mA with the transistors' own .noise at the same corner.

.. results: written by tools/results_table.py, do not edit by hand

Figures from ``signoff run signoff/budrail.toml`` on 2026-12-25 06:48 UTC, with budrail_reference, budrail_error_amp, budrail_well_bias simulated from their extracted layout and the other blocks from their schematics. Typical is the worst value at tt, and the worst corner is the value nearest to or furthest past a limit (for a three-sigma row, mean plus or minus three sigma).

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
     - 0.801
     - 0.801 at tt ramp_us=10
     - met
     - extracted core
   * - function
     - 0.775 to 0.825 V
     - 0.801
     - 0.805 at fast ramp_us=10
     - met
     - extracted core
   * - bias_startup
     - 0.775 to 0.825 V
     - 0.801
     - 0.805 at fast ramp_us=1000
     - met
     - extracted core
   * - vout
     - 0.775 to 0.825 V
     - 0.8061
     - 0.8152 at fast sample 8
     - met
     - extracted core
   * - load_regulation (stretch)
     - at most 5 mV
     - 1.053
     - 7.79 at fast
     - missed
     - extracted core
   * - psrr_1k
     - at least 40 dB
     - 52.17
     - 45.17 at ss_hot_low iload=0.01
     - met
     - extracted core
   * - psrr_1meg
     - at least 20 dB
     - 24.86
     - 21.39 at ss_hot_low iload=0.01
     - met
     - extracted core
   * - psrr_1meg_stretch (stretch)
     - at least 30 dB
     - 24.86
     - 21.39 at ss_hot_low iload=0.01
     - missed
     - extracted core
   * - phase_margin
     - at least 45 deg
     - 49.06
     - 49.06 at tt iload=0.0001
     - met
     - extracted core
   * - undershoot
     - at most 60 mV
     - 33.53
     - 43.64 at ss_hot_low
     - met
     - extracted core
   * - overshoot
     - at most 60 mV
     - 32.78
     - 43.77 at ss_hot_low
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
     - 28.03
     - 33.36 at ss_hot_low iload=0.0001
     - met
     - extracted core
   * - quiescent
     - at most 120 uA
     - 45.74
     - 45.74 at tt iload=0.0001
     - met
     - extracted core
   * - model_noise
     - at most 20 %
     - 0.2014
     - 0.706 at fast iload=0.01
     - met
     - model against the extracted core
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
     - 311.3 at slow iload=0.01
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
     - 13.16
     - 17.74 at sf_hot_high ramp_us=10
     - met
     - extracted core
   * - startup_full_load
     - 0.775 to 0.825 V
     - 0.8008
     - 0.8032 at fast ramp_us=10 rload=80
     - met
     - extracted core
   * - quiescent_temperature
     - at most 120 uA
     - 64.96
     - 64.96 at tt iload=0.0001 temp=85
     - met
     - extracted core
   * - quiescent_corners
     - at most 120 uA
     - 45.74
     - 203.7 at fast iload=0.0001
     - missed
     - extracted core
   * - gate_phase_margin
     - at least 45 deg
     - 50.36
     - 50.36 at tt iload=0.0001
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
     - 0.5463
     - 1.586 at fast iload=0.01
     - met
     - model against the extracted core
   * - model_psrr_1meg
     - at most 3 dB
     - 0.03297
     - 0.1301 at fast iload=0.01
     - met
     - model against the extracted core
   * - model_vout_agreement
     - at most 3 mV
     - 0.002197
     - 0.0712 at fast iload=0.0001
     - met
     - model against the extracted core
   * - model_vout
     - 0.775 to 0.825 V
     - 0.8018
     - 0.8111 at fast iload=0.0001
     - met
     - model against the extracted core
   * - vout_3sigma_light
     - 0.775 to 0.825 V
     - 0.8076
     - 0.8168 at fast, 3sigma of 30 samples
     - met
     - extracted core
   * - vout_3sigma_mid
     - 0.775 to 0.825 V
     - 0.8067
     - 0.8107 at fast, 3sigma of 30 samples
     - met
     - extracted core
   * - vout_3sigma_full
     - 0.775 to 0.825 V
     - 0.8063
     - 0.8087 at fast, 3sigma of 30 samples
     - met
     - extracted core
   * - well_current_samples
     - at most 2 uA
     - 0.2324
     - 0.4524 at fast iload=0.01 sample 2
     - met
     - extracted core
   * - well_forward_bias_samples
     - 0.35 to 0.75 V
     - 0.5909
     - 0.6824 at slow iload=0.01 sample 2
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
     - 44.31 at ss_hot_low iload=0.01 sample 21
     - met
     - extracted core
   * - psrr_1meg_samples
     - at least 20 dB
     - 
     - 21.25 at ss_hot_low iload=0.01 sample 1
     - met
     - extracted core
   * - undershoot_samples
     - at most 60 mV
     - 
     - 45.38 at ss_hot_low sample 27
     - met
     - extracted core
   * - overshoot_samples
     - at most 60 mV
     - 
     - 45.67 at ss_hot_low sample 27
     - met
     - extracted core

.. end of results

Curves
------

The curves are drawn by ``make datasheet`` (tools/plots.py). The transistor curves at the locked corners come from the runs of the last ``signoff run signoff/budrail.toml``, the model curves from ``make model`` (doc/model_records.md), and the temperature curve from ``signoff sim design/crossings.toml well_current`` with the temperature swept.

.. figure:: plots/psrr_model.png

   Supply rejection at tt from 10 Hz to 100 MHz at 0.1 and 10 mA, transistors against the model. The row asks for 20 dB up to 1 MHz at 10 mA. At 0.1 mA the loop crosses over near 1.2 MHz and the rejection dips to -0.5 dB near 1.6 MHz (doc/model_records.md).

.. figure:: plots/psrr.png

   Supply rejection at 10 mA at the three corners: 24.5 to 24.9 dB at 1 MHz, and 21.4 dB at ss_hot_low, the worst crossing.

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

The specification limits the quiescent current at tt, 1.2 V and 0.1 mA, where it is 45.7 uA (full run, extracted core). Project rows hold it from -20 to 85 C at tt (35.2 to 65.0 uA) and at every CI corner. It grows with the pass leakage when hot, because the minimum load follows that leakage: 204 uA at fast, which misses the every-corner row and stands in signoff/pending. The current at each of the 18 corners of design/crossings.toml is in the quiescent table of doc/crossings.md, written by ``make crossings``.

The model
---------

model/budrail_model.py writes the regulator's small-signal and DC behaviour in named parameters, and model/bench.py takes each parameter from a block run at the same corner, with every block held at the operating point that the blocks settle to together. The regulator's own .ac, .noise and operating point are run only to be compared with. With s = jw, the amplifier's transconductance is Gm(s) = gm / ((1 + s/p1)(1 + s/p2)), the divider gives FB = beta(s) VOUT with the amplifier's input capacitance on FB, and the well follows VIN by

.. code-block:: text

   kw(s) = (gw kw0 / (1 + s/ww) + gj + s (Cbypass + Cws)) / (gw / (1 + s/ww) + gj + s (Cbypass + Cwell))

The gate node has Yg(s) = go + s (Co + Cc + Cgs + Cgd), and with Cm = Cc + Cgd

.. code-block:: text

   A(s)    = (Gm(s) beta(s) + s Cm) / Yg(s)            gate per volt of VOUT
   B(s)    = (gsupply + s (Csupply + Cgs)) / Yg(s)     gate per volt of VIN, loop open
   Yo(s)   = Gload + gds + s (Cout + Cdrain + Cm)      VOUT with the gate held
   T(s)    = (gm - s Cm) A(s) / Yo(s)                  loop gain
   I(s)    = gm (1 - B) + s Cm B + gds + (gmb + s Cwd)(1 - kw)
   VOUT/VIN = I(s) / (Yo(s) (1 + T(s)))                 Zout = 1 / (Yo(s) (1 + T(s)))

so the supply reaches VOUT through gds and through whatever share of the ripple the gate and the well fail to follow, divided by the loop. The output noise is the noise at FB (the amplifier's input noise en^2 = ew^2 (1 + fc/f), 4kTR of the 10 kOhm VREF source behind the input capacitance, 4kTR of the divider's Thevenin resistance) times (gm - s Cm) Gm(s) / (Yg Yo (1 + T)), plus the well-bias generator's open-circuit noise times gmb / (Yo (1 + T)). The DC output is VOUT = (VREF + Vos) / beta, where Vos is the offset at which the amplifier holds the pass gate that the load needs: its systematic offset and its finite gain against that gate voltage together.

Cws is the well's capacitance to VIN within the array and Cwell its capacitance to every node there. Gload is the divider's current per volt of VOUT, the minimum-load sink is in gds, and Cff is the divider's effective feed-forward capacitance, lowered by the rppd body's own capacitance to the substrate. Cwd is a transcapacitance of the PSP model from the well to the drain current.

The bench prints the model's figures beside the transistors' at every load, and project rows hold the rejection within 3 dB at 10 mA and the DC output within 3 mV at 0.1, 1 and 10 mA. ``make model`` records the rejection from 10 Hz to 100 MHz, the noise spectrum and VOUT at 0.1, 1 and 10 mA at the three corners, and VOUT at -20 and 85 C at tt, in doc/model_records.md.

.. model tables: written by tools/model_tables.py, do not edit by hand

The parameters at 10 mA, from the model bench of ``signoff run signoff/budrail.toml`` on 2026-12-25 06:44 UTC (control core extracted):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - amplifier gm (uS), p1, p2 (MHz)
     - 947, 158, 1120
     - 1074, 162, 1064
     - 831, 135, 2966
   * - go (uS), Co, Cc (pF)
     - 2.9, 0.15, 5.51
     - 2.06, 0.16, 6.05
     - 17.4, 0.21, 4.96
   * - gsupply (uS), Csupply, Cin (pF)
     - 1.26, 0.03, 0.11
     - 0.166, 0.03, 0.11
     - 15.5, 0.04, 0.11
   * - input noise floor (nV/rtHz), flicker corner (kHz), offset (mV)
     - 8.9, 484, 0.58
     - 7.3, 546, 0.02
     - 11.0, 430, 2.39
   * - pass gm, gmb, gds (mS)
     - 76.1, 21.1, 5.36
     - 76.2, 20.2, 8.79
     - 75.1, 19.6, 4.38
   * - Cgs, Cgd, Cdrain, Cwd (pF)
     - 2.49, 0.22, 2.31, 7.1
     - 2.69, 0.23, 2.56, 6.99
     - 2.28, 0.22, 1.74, 11.8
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
     - 55.4 / 56.2
     - 2.06 / 2.02
     - 102.6 / 100.2
     - 0.8018 / 0.8018
   * - tt, 1 mA
     - 56.7 / 57.8
     - 13.83 / 13.72
     - 87.5 / 87.6
     - 0.8010 / 0.8010
   * - tt, 10 mA
     - 51.6 / 52.2
     - 24.82 / 24.86
     - 88.3 / 88.5
     - 0.8008 / 0.8008
   * - fast, 0.1 mA
     - 51.0 / 65.9
     - 6.75 / 6.89
     - 112.5 / 110.8
     - 0.8111 / 0.8110
   * - fast, 1 mA
     - 50.4 / 52.9
     - 14.20 / 14.06
     - 102.9 / 103.0
     - 0.8050 / 0.8050
   * - fast, 10 mA
     - 46.5 / 48.1
     - 24.60 / 24.47
     - 102.2 / 102.9
     - 0.8032 / 0.8032
   * - sf_hot_high, 0.1 mA
     - 51.5 / 57.8
     - 3.04 / 3.14
     - 118.0 / 115.2
     - 0.8066 / 0.8066
   * - sf_hot_high, 1 mA
     - 53.3 / 54.7
     - 12.63 / 12.53
     - 103.9 / 103.8
     - 0.8024 / 0.8023
   * - sf_hot_high, 10 mA
     - 49.6 / 50.6
     - 23.42 / 23.42
     - 104.0 / 104.2
     - 0.8016 / 0.8016
   * - slow, 0.1 mA
     - 58.1 / 58.3
     - 1.71 / 1.67
     - 87.1 / 84.9
     - 0.8005 / 0.8005
   * - slow, 1 mA
     - 58.3 / 59.1
     - 14.04 / 13.95
     - 73.1 / 73.3
     - 0.8004 / 0.8004
   * - slow, 10 mA
     - 51.5 / 51.2
     - 24.66 / 24.75
     - 77.4 / 77.6
     - 0.8000 / 0.8000
   * - ss_hot_low, 0.1 mA
     - 53.8 / 54.5
     - -0.23 / -0.05
     - 123.1 / 119.1
     - 0.8026 / 0.8026
   * - ss_hot_low, 1 mA
     - 54.5 / 55.2
     - 11.12 / 11.04
     - 103.0 / 103.0
     - 0.8010 / 0.8010
   * - ss_hot_low, 10 mA
     - 45.8 / 45.2
     - 21.39 / 21.39
     - 105.4 / 105.7
     - 0.8000 / 0.8000

.. end of model tables

At 0.1 mA and the hot fast corners the model misses the rejection at 1 kHz by up to 15 dB (fast). It leaves out the ripple path through the sense fingers, which feed the supply into the amplifier's adaptive bias, and at light load with the gate near VIN that path sets the low-frequency rejection. The reference's output-current noise and the pass array's own noise are left out too. Both are small at 10 kHz, where the loop gain is large.

A planted wiring fault (FB of the amplifier on VOUT at the top level) moves the transistors' noise while the model, built from the blocks, does not, so the model_noise row catches it. A planted slip inside the divider (FB taken one segment too high, 7/8 of VOUT) reaches the model through the divider's block run, and the model's own VOUT (row model_vout) leaves 0.8 V +-25 mV at every corner.

Drawn core
----------

layout/core.py draws the three cells of the control core with the kit's PCells, placed and wired by gdstk, and ``make layout`` writes their GDS into build/gds/ and the pictures below. The input pair is a common centroid with dummies, the NMOS mirror, its cascodes and the fold sources are interdigitated with dummies, and the replica units are drawn exactly like the pass units. Each cell passes the kit's DRC and an LVS match in its own configuration (signoff/budrail_error_amp.toml and the others), and layout/rules.py checks LU.b and the wide-metal spacing on all three.

.. figure:: plots/core_error_amp.png

   Error amplifier, 74.7 um by 196.0 um, with the 5.5 pF Miller capacitor at the bottom.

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
   * - Miller capacitor from VOUT to GATE, adaptive bias from a sense copy, and a divider capacitor
     - stability from 0.1 to 10 mA with 200 pF on the output, where the 90-nm design needs none with 100 fF
   * - gate-to-VIN and WELL-to-VIN capacitors
     - the gate and the well follow supply ripple at high frequency

The 90-nm design reports 43.6 dB of rejection at 1 MHz with 100 fF on the output (section V). Budrail has 200 pF, which puts its loop crossover near 17 MHz at 10 mA, and it reaches 24.6 to 24.9 dB at 1 MHz at the three corners and at least 21.46 dB at every crossing (21.32 dB over 30 mismatch samples at ss_hot_low).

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
