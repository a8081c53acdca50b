Design notes
============

Each note is a failure met while building the first cut, with its cause and its fix. Figures come from the schematic netlists (no layout is extracted). "Full run" means ``signoff run signoff/budrail.toml`` on the netlist as it stood after the change named, and "crossings" means ``make crossings``. Runs on netlists that were changed again are not in the history; the change is described so that it can be repeated.

Pass array leaks at the fast corner
-----------------------------------

The first array had 250 units (1000 um). With the well held 0.42 V below VIN, the regulator sat at 0.912 V at fast and 0.1 mA, because the error amplifier cannot take GATE above about VIN - 0.1 V and the array still passed more than the 108 uA of minimum load there (load plus divider). The kit's PSP model gives 118 uA for 1000 um at VSG 0.1 V, ff, 85 C and 0.42 V of forward bias, and a longer channel helps little (84 uA at L = 0.18 um, 69 uA at 0.25 um). The array was halved to 125 units, which still carries 10 mA at VSG 0.63 V at slow.

The vout row was missed at fast and 0.1 mA. The attempts:

1. Array from 250 to 125 units: 0.912 V to 0.835 V nominal (scratch bench with the well held by a source, then full run with the well-bias generator, 0.847 V worst mismatch sample).
2. Fold sources and PMOS cascodes four times wider, to lower the top of the output swing: the bias diodes were scaled with them, the tail current then exceeded the fold current and the amplifier latched with VOUT near VIN. This attempt says nothing about the swing and must be repeated with the tail left alone.
3. Fold base current from 6 uA to 3 uA, so that a saturated amplifier sinks less from GATE: 0.848 V worst sample (full run, unchanged). The output top is set by the fold sources, which leave weak inversion about 0.1 V below VIN at 85 C.
4. Array from 125 to 100 units, with the replica cut to 9 units to keep its ratio: 0.841 V worst sample (full run), but psrr_1k at slow fell from 42.7 to 37.1 dB because the smaller array runs deeper in triode at 1.08 V. Taken back.

With the final amplifier bias the figure was 0.836 V nominal and 0.845 V in the worst sample (full run). The loop runs out of gain before the gate reaches the leakage point.

5. A bleeder in the divider block: an NMOS from VOUT to VSS in weak inversion with its gate on a 0.1 V divider tap (the divider is now eight 12.5 kOhm segments, still 0.75). Its current rises with process and temperature much as the pass leakage does, 20 times from tt to ff at 85 C. With 600 um it draws about 7 uA at tt and 150 uA at fast (sweep of the device alone): 0.821 V nominal and 0.828 V in the worst sample (full run).
6. The bleeder at 1800 um (23 uA at tt from the quiescent run, about 450 uA at fast from a sweep of the device alone): 0.815 V nominal and 0.822 V in the worst sample, and 0.8 V within 25 mV at the crossings as well (full run, make crossings). The quiescent current at tt rises from 31 to 55 uA against the 120 uA limit.

The vout row is met. The bleeder costs 23 uA at tt and lowers the output resistance at light load, which raised the light-load margin from 48.5 to 52.5 degrees.

Cascode compensation rang at light load
---------------------------------------

With the compensation capacitor from VOUT into the output-side fold node, the loop broken at FB had 17 to 46 degrees of margin at 0.1 and 0.3 mA (4 pF, tt and slow), and the compensation loop alone had 9 to 47 degrees from 0.3 to 10 mA (4 to 16 pF, tt), all from the stability bench. The phase of the compensation loop turned through 180 degrees within about 20% of frequency near 3.5 MHz. Above gm/C of the 3.5 uA cascode the capacitor current is limited by the cascode, so the path acts as a transconductance from VOUT into GATE, and with the gate and output capacitances it forms a double integrator with almost no damping. Keeping the cascode pole above the crossover would need about 1 mS of cascode gm at light load, which the quiescent budget does not allow.

The capacitor now goes from VOUT (COMP) to GATE. The right-half-plane zero gm(pass)/C is above 90 MHz at 0.1 mA. With 5 pF the loop has 49 to 80 degrees at the three corners (full run) and at least 46.7 degrees at the crossings, and the compensation loop alone has more than 96 degrees.

The stability bench opens the outer loop for AC (a 1 ohm, 1 F hold on the amplifier input) while the compensation loop is probed. Without it the compensation loop includes the uncompensated outer loop and its Bode margin means nothing.

NMOS mirror out of saturation at slow and 10 mA
-----------------------------------------------

With 4 um mirror devices the loop gain broken at FB was 0.2 at slow and 10 mA, and the 1 kHz rejection at that point was -2.3 dB once the operating point was right. The mirror carries several tens of uA there because of the adaptive fold current, and at 4 um it left saturation with 0.13 V of VDS. The mirror and its cascodes are now 16 um wide (stability and psrr benches, slow).

False operating points with an ideal load sink
----------------------------------------------

A DC operating point with an ideal 10 mA sink on VOUT can settle with VOUT at -8 V, the sink fed through forward-biased junctions, and ngspice reports it without error. One regulation sample gave -7.81 V this way, and the psrr bench gave -2.9 dB at slow. The regulation bench now steps its load in a transient after a VIN ramp. The small-signal benches use a sink that fades out below 0.1 V, which is ideal at the operating point, and a nodeset of 0.8 V on VOUT.

Negative return ratio at FB
---------------------------

At some loads (3 mA at tt and 1 and 3 mA at slow with the earlier bias, 10 mA at tt and fast and 3 mA at slow now) the Tian return ratio at FB is about -2400 at 100 Hz and its phase rises from -177 to -90 degrees near 2 kHz, which is the mark of a right-half-plane pole in the loop opened at FB. The sense current feeds both fold sources and the tail, and any difference between the two fold branches makes the output current grow with the sense current. With GATE at several megaohms the local loop through the pass device and SENSE has a gain well above one, so the amplifier alone latches when FB is held. The whole loop still settles: a 0.3 mA step at 3 mA recovers in about 4 us without ringing (transient at tt and slow).

A Bode margin at FB is not a stability test for such a loop. The first measurement referred the phase to its value at the lowest frequency and printed 69 to 77 degrees for these loads, but the same rule printed 320 degrees for a compensation capacitor returned to FOLD1, and with the DC phase near zero it printed 44 to 58 degrees for that same unstable circuit at other loads. The stability bench now also breaks the loop at GATE, which every loop of the regulator passes through, so the loop opened there has no right-half-plane pole. An unstable loop at GATE makes pm_deg negative. When the loop at GATE is stable and the return ratio at FB is negative at low frequency, pm_deg is the distance of the FB crossing from -1. The margin at GATE is printed as gate_pm_deg and held to 45 degrees by a project row. The planted fault tests/faults/compensation_to_fold1.patch gives -22 to -108 degrees and is caught.

Start-up transient stopped on the 1 ms ramp
-------------------------------------------

At ss_hot_low the start-up bench stopped with "Timestep too small" at 813 us of the 1 ms ramp (make crossings), and once at fast with an intermediate amplifier bias (full run). A maximum step of ramp/500 got through, ramp/1000 did not, so the step size was not the cause. A tighter current tolerance (abstol=1e-13 next to reltol=1e-4) lets the run finish at every corner and crossing, and the bench keeps its maximum step of ramp/200.

Phase unwrapping on a resonant loop
-----------------------------------

At 40 points per decade the Tian loop gain of the ringing compensation loop was unwrapped the wrong way and gave 386 degrees of margin. The stability bench now sweeps 200 points per decade, and the margin is referred to the start of the band where the gain is above one, so a band-pass loop is handled.

Wide single fingers of sg13_lv_pmos
-----------------------------------

One 32 um finger of sg13_lv_pmos carries less current than one 8 um finger in the kit's PSP model (11.6 uA against 13.7 uA at slow and VSG 0.6 V), while four 8 um fingers carry four times as much. Current per um falls from 1.70 uA at 10 um to 1.36 uA at 20 um. A fold source drawn as one 32 um finger therefore added almost nothing. Fingers of PMOS devices are kept at 10 um or less (use ng), and NMOS fingers stay at 16 um or less, where the model is still linear.

Adaptive bias latches when the fold sources grow
------------------------------------------------

Making the adaptive fold sources stronger, so that the cascodes keep their share at 10 mA, first latched the amplifier with VOUT near VIN in three tries (full runs): fold 1.5 times the sense current with 48 um sources (B), 3.75 times with 40 um sources (C), and 2.5 times with a PCAS that also followed the sense current (D). In B and C the regulator settled with the pass device fully on. The tail took more current than either fold source, the cascodes were off and nothing pulled GATE up, which keeps the pass device on. In D the adaptive PCAS sink pulled the cascode gates to 0.1 V. Each fold source must carry more than the whole tail in every state, including start-up, and the PCAS diode must be sized for the adaptive current. The fourth try (psrr attempt 5 below) does both, with a 2 um by 4 um PCAS diode taking 1/8 of the sense current.

Fast path upset the DC balance of GATE
--------------------------------------

A class-AB fast path (a PMOS and an NMOS whose gates are coupled to VOUT by 0.5 pF and biased through diode-connected long devices, with 1:4 mirrors onto GATE) took VOUT to 0.49 V at slow and 0.72 V at tt (full run). A diode-connected device only discharges its node down to about one threshold above the bias, and the start-up ramp coupled through the 0.5 pF left the gates there, so the standby currents of the two sides were far apart and the loop could not absorb the difference.

A second cut tied each coupled gate to its bias diode through a long device in triode (0.15 um by 40 um, about 9 MOhm), which fixes the DC level. It met the load step with 18 to 29 mV of undershoot, but the noise of those resistors on the fast-path gates reached GATE: 153 uVrms at tt and 0.1 mA. VOUT spread to 0.846 V over the mismatch samples at tt, psrr_1meg fell to 17.7 dB and the margin at GATE to 37 degrees at slow (full run). It was taken out as well. The load-step rows are met without a fast path (40 mV at most since the bleeder), and the fast path stays in signoff/pending.

Follower pair of the well-bias generator
----------------------------------------

An NMOS follower shifting REP down, then a PMOS follower driving WELL, left WELL 68 mV below REP at fast (2.16 uA into the pass well) and 18 mV above it at slow, where the NMOS source fell to 0.06 V and the tracking at 1 kHz dropped to 0.80 (block bench benches/blocks/well_bias.sp). The threshold of the NMOS and that of the PMOS do not follow each other over process and temperature. The replica current now leaves REP through a diode-connected PMOS with its well on REP, and the PMOS driver runs at the same current density with its well on WELL, so neither has body effect and WELL stays within 17 mV of REP.

Replica ratio after the array was halved
----------------------------------------

The replica was first 22 units, set against 250 pass units. When the array went to 125 units the replica was halved to 11 units, which keeps the area ratio of 7.3 and the well current at 0.24 to 0.61 uA over the corners (full run).

Supply rejection at 1 MHz
-------------------------

psrr_1meg was missed at every corner and is now met at the three corners with little room. The rejection at 1 MHz is about the loop gain there, because the pass device alone rejects nothing at 1 MHz (the output pole of 200 pF is below its output conductance). The gate follows VIN by 1.08 to 1.13 at 1 MHz and the well by 0.92 to 0.93. The attempts:

1. Miller capacitor of 6.9 pF, tail 5 uA, fold sources 6 uA: 9.2 dB at slow, 11.3 dB at tt, 12.6 dB at fast (full run).
2. Gate-to-VIN capacitor of 0, 5 and 10 pF on a 6 pF version of attempt 1: 12.7, 12.2 and 11.7 dB at tt (psrr bench). It does not help while the Miller capacitor ties the gate to VOUT.
3. Adaptive fold sources in 8 um fingers (four times 8 um) and 20 um cascodes in two fingers: 11.1 dB at slow (full run), with the overshoot up to 83 mV.
4. Tail 2.5 uA and fold sources 3 uA at light load, so that the capacitor can shrink to 4.2 pF at the same light-load margin: 12.7 dB at slow, 15.0 dB at tt, 16.2 dB at fast (full run). With 5 pF, needed for 45 degrees at the cold crossings, it is 11.4, 13.7 and 14.9 dB.
5. The added fold sources in triode shunted about 70% of the input-pair signal current away from the cascodes at 10 mA (VSD 0.14 V against 0.31 V of VDsat at slow), which held the crossover at 3.7 to 5.7 MHz. They are now 40 um in 10 um fingers, PCAS falls with the sense current (1/8 of it into a 2 um by 4 um diode), and the cascodes are 20 um in two fingers: 18.9 dB at slow, 20.1 dB at tt, 20.3 dB at fast (full run), with the crossover at 8.6 to 10.2 MHz at 10 mA. The fold sources still sat 40 mV inside triode at slow.
6. A quarter of the sense current into the PCAS diode instead of an eighth, so PCAS falls to VIN - 0.86 V at 10 mA and the fold sources are 45 mV above VDsat at slow: 20.4 dB at slow, 21.1 dB at tt, 20.8 dB at fast (full run). The row is met at the three corners, with little room. At the hot low-supply crossings it is still missed (17.4 dB at ss_hot_low, 18.7 and 18.8 dB at sf_hot_low and fs_hot_low), and those cases are listed in signoff/pending.
