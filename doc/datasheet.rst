Budrail datasheet
=================

Budrail is a capacitor-less 0.8 V LDO for IHP SG13G2, for the analog rail of a wearable ECG and EEG front end. It runs from 1.08 to 1.32 V, delivers 0.1 to 10 mA into 200 pF of on-chip cap_cmim, and needs no external capacitor. The control core (reference, error amplifier, well-bias generator) is drawn, and its figures here come from its extracted layout in ``signoff run signoff/budrail.toml`` of 2026-12-25 01:39 UTC, with the pass array, the divider and the output capacitor simulated from their schematics. The results table of README.md is the current one, and rows that are still open are listed in signoff/pending.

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

CI also holds every row at two crossings of these ranges, ss at 85 C and 1.08 V (ss_hot_low) and sf at 85 C and 1.32 V (sf_hot_high). The same benches run at thirteen more crossings (ss and ff with the other temperature or supply, sf and fs hot and cold, passives at their own corners), outside CI, and doc/crossings.md has the results.

How it works
------------

The error amplifier compares FB, which the rppd divider sets to 0.75 VOUT, with VREF. Its NMOS input pair suits a 0.6 V reference on a 1.08 V supply, and its single-ended output drives the gate of the pass device. Part of the pass current is copied by four sense fingers spread through the pass array (1/62.5 of it) and added to the tail and the fold sources, so the amplifier gets faster as the load grows. At 0.1 mA the tail is 2 uA and the whole regulator draws 56.8 uA at tt. The loop is compensated by a 5.5 pF Miller capacitor from VOUT to GATE, which gives 50.6 to 67.6 degrees of phase margin at 0.1 mA and 58.8 to 62.5 degrees at 10 mA over the locked corners, where the crossover reaches 17 to 18 MHz. A 0.75 pF capacitor across the top of the divider keeps FB at 0.75 VOUT through that crossover. Both cascode biases follow the sense current, PCAS so that the added fold sources keep their headroom and NCAS so that the NMOS mirror stays saturated at full load.

The pass device is 125 units of the kit's sg13_lv_pmos (w=4u, l=0.13u, ng=2) on one n-well. Its well sits below VIN by the forward voltage of a replica junction: eleven pass units with their gates on VIN, source and drain joined as the anode, carry about 25 nA out of their own well (REP). A PMOS at the same current density as a 1250 um driver copies REP onto WELL, and the driver takes the junction current that the pass sources inject (0.10 uA at slow to 0.37 uA at fast at 10 mA). The forward bias is 0.68 V at slow, 0.59 V at tt and 0.44 V at fast, so the junction current stays near the replica's density over temperature. A 12 pF cap_cmim from WELL to VIN keeps VSB steady at high frequency, and a 2 pF cap_cmim from GATE to VIN does the same for VSG.

The divider (eight 12.5 kOhm rppd segments) also carries a bleeder, an NMOS in weak inversion from VOUT to VSS with its gate on the 0.1 V tap. Its current rises with process and temperature the way the leakage of the pass array does, from under 1 uA when cold to about 23 uA at tt, 40 uA at ss and 85 C and several hundred uA at ff and 85 C. The quiescent current is therefore 56.8 uA at tt and 28.3 uA at slow, but 531 uA at fast, 75 uA at ss_hot_low, 120 uA at sf and 316 uA at fs (both at 85 C and 1.08 V), from ``signoff sim design/crossings.toml quiescent`` at those corners on the extracted core. The specification limits it at tt only. At fast and 0.1 mA the pass array passes the minimum load only with its gate within about 0.1 V of VIN, where the amplifier has little gain left, and the bleeder keeps the gate below that point.

The reference is a beta multiplier in weak inversion with 48 kOhm of rppd. Its start-up pulls the PMOS mirror down while the NMOS diode is off and draws under 0.2 uA once the reference runs.

Curves
------

The curves are drawn by ``make datasheet`` (tools/plots.py) from the runs of the last ``signoff run signoff/budrail.toml``, with the core extracted, at the three locked corners.

.. figure:: plots/psrr.png

   Supply rejection at 10 mA. The row asks for 20 dB up to 1 MHz. It is 24.6 to 24.9 dB at the three corners and 21.5 dB at ss_hot_low, the worst crossing.

.. figure:: plots/loop_gain.png

   Loop gain broken between the divider tap and FB, tt, at 0.1 and 10 mA.

.. figure:: plots/load_step.png

   Load step from 0.5 to 10 mA and back with 1 us edges.

.. figure:: plots/startup.png

   Start-up from a 10 us VIN ramp into 800 ohm, with VIN drawn lighter.

Drawn core
----------

layout/core.py draws the three cells of the control core with the kit's PCells, placed and wired by gdstk, and ``make layout`` writes their GDS into build/gds/ and the pictures below. The input pair is a common centroid with dummies, the NMOS mirror, its cascodes and the fold sources are interdigitated with dummies, and the replica units are drawn exactly like the pass units. Each cell passes the kit's DRC and an LVS match in its own configuration (signoff/budrail_error_amp.toml and the others), and layout/rules.py checks LU.b and the wide-metal spacing on all three.

.. figure:: plots/core_error_amp.png

   Error amplifier, 74.7 um by 196.0 um, with the 5.5 pF Miller capacitor at the bottom.

.. figure:: plots/core_well_bias.png

   Well-bias generator, 103.8 um by 168.4 um, with the 12 pF WELL-to-VIN bypass.

.. figure:: plots/core_reference.png

   Current reference, 57.3 um by 187.9 um.

Changes from the 90-nm design
-----------------------------

The starting point is the bulk-modulated LDO of 'High PSRR LDO Regulator by Varying Substrate Voltage on 90-nm CMOS Technology' (section IV, The Proposed LDO Structure), which holds the substrate of a 70 um / 90 nm pass PMOS at 0.5 V below a 1 V source and regulates 0.9 V with a folded-cascode amplifier.

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - well at VIN minus a replica junction voltage instead of a fixed 0.5 V
     - a fixed forward bias conducts strongly when hot on SG13G2 and ignores VIN; the replica holds the junction current near 0.5 uA
   * - 1.2 V to 0.8 V, 10 mA, 200 pF
     - the front end's rail and load
   * - adaptive bias from a sense unit and a Miller capacitor on the gate
     - stability from 0.1 to 10 mA with 200 pF at the output
   * - gate-to-VIN and WELL-to-VIN capacitors
     - the gate and the well follow supply ripple at high frequency
   * - ngspice on SG13G2 with corners, mismatch and crossings
     - the 90-nm results were given at one corner

The 90-nm design reports 43.6 dB of rejection at 1 MHz with 100 fF on the output (section V, Experimental Results). Budrail has 200 pF and reaches 24.6 to 24.9 dB at 1 MHz at the three corners, at least 21.46 dB at every crossing (ss_hot_low is the worst), and at least 21.32 dB over 30 mismatch samples there.

Estimates and limits of the models
----------------------------------

The forward-biased p+/n-well junction of the pass sources also forms a vertical PNP to the substrate, which PSP does not model. With the beta near 1 of the kit's pnpMPA, the substrate current is estimated to be about equal to the well current (0.10 to 0.37 uA). It is not yet simulated with the pnpMPA. The n-well capacitance of the pass array to the substrate is not in the netlist, because the pass array has no VSS port. The well-bias block carries 0.15 pF of estimated well capacitance on WELL.
