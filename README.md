# Budrail

Budrail is a capacitor-less 0.8 V low-dropout regulator for IHP SG13G2. It feeds the analog rail of a wearable ECG and EEG front end from a noisy 1.08 to 1.32 V supply, delivers up to 10 mA into 200 pF of on-chip cap_cmim, and is meant to reject supply ripple by 20 dB out to 1 MHz. The pass PMOS runs with its n-well forward biased below VIN, which lowers its threshold and raises gm and gmb. The forward bias comes from a replica p+/n-well junction held at a fixed current, so it follows temperature instead of being a fixed 0.5 V.

Every block is a hand-written SPICE subcircuit on sg13_lv devices, rppd and cap_cmim. The control core (reference, error amplifier and well-bias generator) is drawn by layout/core.py and signed off from its extracted netlist. Magic gives the replica fingers of the well-bias generator no source area, so that block is simulated from Magic's netlist with the replica's areas declared from the GDS (layout/replica_area.py), and `make check` holds the simulated replica to the drawn one. The pass array, the divider and the 200 pF output capacitor stay schematic. A numpy and scipy model (model/) writes the loop gain, the supply rejection, the output impedance, the output noise and the DC output voltage in named parameters (the amplifier's gm, poles and output conductance, the pass array's gm, gmb, gds and capacitances, the well generator's conductance and bypass, the divider's ratio) that it takes from block simulations at the same corner. It is held to the transistors' output noise at 10 kHz, their rejection at 1 kHz and 1 MHz, and their DC output voltage.

## Block diagram

```
 VIN ─────┬──────────────────┬───────────────────────┬──────────────────
          │                  │                       │ source
   ┌──────┴──────┐ IEA ┌─────┴───────┐  GATE  ┌──────┴───────┐
   │  reference  ├────►│  error amp  ├───────►│  pass array  ├─┬─ VOUT ─┬─ 200 pF
   │ beta mult.  │     │ folded casc.│◄───────┤ units + sense│ │        │  cap_cmim
   └──────┬──────┘     └──┬──┬──┬────┘ SENSE  └──────┬───────┘ │        │
          │ IWELL   VREF ─┘  │  └── COMP ◄── VOUT    │ WELL    │    ┌───┴────┐
   ┌──────┴──────┐           └── FB ◄────────────────┼─────────┼────┤divider │
   │  well bias  ├─── WELL ──────────────────────────┘         │    │ rppd   │
   │ replica + follower                                        │    └───┬────┘
   └─────────────┘                                    VSS ─────┴────────┘
```

| Cell | File | Function |
|---|---|---|
| budrail | spice/budrail.spice | top level: the five blocks and 200 pF of cap_cmim on VOUT |
| budrail_reference | spice/budrail_reference.spice | beta-multiplier current reference on rppd with start-up, sinks 2 uA (IEA) and 1 uA (IWELL) |
| budrail_error_amp | spice/budrail_error_amp.spice | NMOS-input folded cascode, tail, fold sources and both cascode biases adapted from SENSE; 2.5 pF Miller capacitor from VOUT to GATE, 3.5 pF from VOUT into the output cascode's source and 3 pF of supply feed-forward into that node |
| budrail_pass_array | spice/budrail_pass_array.spice | 125 pass units of the kit's sg13_lv_pmos on one n-well, four sense fingers (1/62.5) and the minimum load: a leakage replica of 25 units whose off current a 1:35 NMOS mirror takes out of VOUT |
| budrail_well_bias | spice/budrail_well_bias.spice | replica junction of 11 pass units at about 25 nA, PMOS level shift and well driver, 12 pF WELL-to-VIN bypass |
| budrail_divider | spice/budrail_divider.spice | eight 12.5 kOhm rppd segments, FB = 0.75 VOUT, and a 0.75 pF capacitor across the top segments |

The design is explained in doc/datasheet.rst, the failures met on the way in doc/design_notes.rst, and the findings of the plan review with their covering runs in doc/design_review.rst.

## Results

Each row of the specification is run by `signoff` at the three locked corners (tt; slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 85 C) and at the three crossings that signoff/budrail.toml adds (ss_hot_low, sf_hot_high, sf_cold_low_bcs), with 30 fixed-seed mismatch samples for the vout row. The rows below the specification's own come from signoff/budrail.toml. They hold the bias blocks inside a range and repeat the loop, VOUT and bias rows over 30 mismatch samples. A row that is missed is listed with its reason in signoff/pending, and doc/crossings.md gives the same benches at twelve more crossings of the ranges (outside CI). The Source column says whether a figure comes from the schematic, from the extracted core, or from the model against the extracted core.

<!-- results: written by tools/results_table.py, do not edit by hand -->

Figures from `signoff run signoff/budrail.toml` on 2026-12-25 17:12 UTC, with budrail_reference, budrail_error_amp, budrail_well_bias simulated from their extracted layout and the other blocks from their schematics. Typical is the worst value at tt, and the worst corner is the value nearest to or furthest past a limit (for a three-sigma row, mean plus or minus three sigma).

| Row | Limit | Typical | Worst corner | Status | Source |
|---|---|---|---|---|---|
| function_typical | 0.775 to 0.825 V | 0.8015 | 0.8015 at tt ramp_us=10 | met | extracted core |
| function | 0.775 to 0.825 V | 0.8015 | 0.8057 at fast ramp_us=10 | met | extracted core |
| bias_startup | 0.775 to 0.825 V | 0.8015 | 0.8057 at fast ramp_us=1000 | met | extracted core |
| vout | 0.775 to 0.825 V | 0.8068 | 0.817 at fast sample 18 | met | extracted core |
| load_regulation (stretch) | at most 5 mV | 1.563 | 9.672 at fast | missed | extracted core |
| psrr_1k | at least 40 dB | 50.4 | 43.68 at ss_hot_low iload=0.01 | met | extracted core |
| psrr_1meg | at least 20 dB | 40.42 | 33.81 at ss_hot_low iload=0.01 | met | extracted core |
| psrr_1meg_stretch (stretch) | at least 30 dB | 40.42 | 33.81 at ss_hot_low iload=0.01 | met | extracted core |
| phase_margin | at least 45 deg | 66.49 | 64.89 at sf_cold_low_bcs iload=0.0001 | met | extracted core |
| undershoot | at most 60 mV | 23.74 | 30.07 at ss_hot_low | met | extracted core |
| overshoot | at most 60 mV | 21.88 | 28.88 at ss_hot_low | met | extracted core |
| well_current | at most 2 uA | 0.2097 | 0.4289 at fast iload=0.01 | met | extracted core |
| noise | at most 60 uVrms | 37.79 | 44.33 at ss_hot_low iload=0.0001 | met | extracted core |
| quiescent | at most 120 uA | 46.87 | 46.87 at tt iload=0.0001 | met | extracted core |
| model_noise | at most 20 % | 1.309 | 1.562 at fast iload=0.01 | met | model against the extracted core |
| logic_bench | at most 0 count | | | not measured | |
| logic_reset | at most 0 count | | | not measured | |
| flow_setup_slow | at least 0 ns | | | not measured | |
| flow_setup_fast | at least 0 ns | | | not measured | |
| flow_hold_slow | at least 0 ns | | | not measured | |
| flow_hold_fast | at least 0 ns | | | not measured | |
| flow_violations | at most 0 count | | | not measured | |
| startup_forward_bias | 0.35 to 0.75 V | 0.5877 | 0.4046 at ss_hot_low ramp_us=10 | met | extracted core |
| startup_reference_current | 1.2 to 3.0 uA | 1.995 | 1.616 at slow ramp_us=10 | met | extracted core |
| well_forward_bias | 0.35 to 0.75 V | 0.5877 | 0.4046 at ss_hot_low iload=0.01 | met | extracted core |
| well_current_floor | at least 0.05 uA | 0.2097 | 0.1397 at slow iload=0.01 | met | extracted core |
| well_replica_headroom | at least 50 mV | 365.3 | 62.96 at slow iload=0.01 | met | extracted core |
| well_driver_headroom | at least 0 mV | 505.6 | 302.5 at sf_cold_low_bcs iload=0.01 | met | extracted core |
| well_source_headroom | at least 0 mV | 448.6 | 242.7 at ss_hot_low iload=0.01 | met | extracted core |
| startup_peak | at most 60 mV | 12.75 | 14.91 at sf_hot_high ramp_us=10 | met | extracted core |
| startup_full_load | 0.775 to 0.825 V | 0.8009 | 0.8034 at fast ramp_us=10 rload=80 | met | extracted core |
| quiescent_temperature | at most 120 uA | 66.2 | 66.2 at tt iload=0.0001 temp=85 | met | extracted core |
| quiescent_corners | at most 120 uA | 46.87 | 204.4 at fast iload=0.0001 | missed | extracted core |
| gate_phase_margin | at least 45 deg | 56.53 | 52.64 at sf_cold_low_bcs iload=0.0001 | met | extracted core |
| psrr_1meg_margin | at least 24 dB | 40.42 | 33.81 at ss_hot_low iload=0.01 | met | extracted core |
| psrr_no_gain | at least 0 dB | 1.926 | 1.522 at sf_cold_low_bcs iload=0.01 | met | extracted core |
| psrr_no_gain_stretch (stretch) | at least 6 dB | 1.926 | 1.522 at sf_cold_low_bcs iload=0.01 | missed | extracted core |
| psrr_1meg_light (stretch) | at least 20 dB | 12.56 | 10.11 at ss_hot_low iload=0.0001 | missed | extracted core |
| line_step | at most 10 mV | 7.374 | 9.002 at ss_hot_low iload=0.0001 | met | extracted core |
| pass_junction_area | at least 100 um2 | 170 | 170 at tt iload=0.01 | met | extracted core |
| model_psrr_1k | at most 3 dB | 0.5222 | 1.569 at fast iload=0.01 | met | model against the extracted core |
| model_psrr_1meg | at most 3 dB | 1.198 | 2.095 at sf_hot_high iload=0.01 | met | model against the extracted core |
| model_vout_agreement | at most 3 mV | 0.00323 | 0.09279 at fast iload=0.0001 | met | model against the extracted core |
| model_vout | 0.775 to 0.825 V | 0.8025 | 0.8132 at fast iload=0.0001 | met | model against the extracted core |
| vout_3sigma_light | 0.775 to 0.825 V | 0.8096 | 0.8198 at fast, 3sigma of 30 samples | met | extracted core |
| vout_3sigma_mid | 0.775 to 0.825 V | 0.8075 | 0.812 at fast, 3sigma of 30 samples | met | extracted core |
| vout_3sigma_full | 0.775 to 0.825 V | 0.8063 | 0.8089 at fast, 3sigma of 30 samples | met | extracted core |
| well_current_samples | at most 2 uA | 0.2395 | 0.4611 at fast iload=0.01 sample 2 | met | extracted core |
| well_forward_bias_samples | 0.35 to 0.75 V | 0.5919 | 0.6832 at slow iload=0.01 sample 2 | met | extracted core |
| reference_current_samples | 1.2 to 3.0 uA | 1.888 | 2.722 at fast ramp_us=10 sample 17 | met | extracted core |
| psrr_1k_samples | at least 40 dB |  | 42.66 at ss_hot_low iload=0.01 sample 8 | met | extracted core |
| psrr_1meg_samples | at least 20 dB |  | 33.47 at ss_hot_low iload=0.01 sample 23 | met | extracted core |
| phase_margin_samples | at least 45 deg |  | 62.04 at sf_cold_low_bcs iload=0.0001 sample 13 | met | extracted core |
| gate_phase_margin_samples | at least 45 deg |  | 48.9 at sf_cold_low_bcs iload=0.0001 sample 9 | met | extracted core |
| undershoot_samples | at most 60 mV |  | 31.36 at ss_hot_low sample 19 | met | extracted core |
| overshoot_samples | at most 60 mV |  | 30.51 at ss_hot_low sample 19 | met | extracted core |

<!-- end of results -->

## Tools and commands

`signoff` is required. It is the project's sign-off tool, installed on every machine, and only a last line of `SIGNOFF PASS` is signed off. While rows are still listed in signoff/pending its verdict is `SIGNOFF OPEN`. Besides signoff the flow needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT`, Magic and Netgen (which signoff runs for LVS), KLayout's Python module in `$PYTHON_EXE` for the kit's PCells, GNU make, and Python 3.11. `make sim` and `make check` install the Python packages that they use (numpy, scipy, pytest, gdstk, klayout, matplotlib) with pip.

| Command | What it does |
|---|---|
| `make sim` | draws the core, then runs the nine regulator benches at the typical corner without mismatch samples and prints their figures |
| `make mismatch` | the six benches that have mismatch rows, at the typical corner with their 30 fixed-seed samples, each at the load or ramp of its rows |
| `make check` | runs the tests (pytest), draws the core and checks LU.b and the wide-metal spacing on it (layout/rules.py), writes the declared well-bias netlist, runs `signoff run` on every configuration in signoff/, holds the replica junction that ngspice simulates within 5% of the drawn one (layout/replica_area.py), and prints signoff/pending; CI calls this through .ci/run |
| `make declared` | extracts the well-bias generator with Magic (`signoff extract`) and writes build/pex/budrail_well_bias.spice with the replica's source and drain areas taken from the GDS |
| `make layout` | draws the three core cells into build/gds/ and their pictures into doc/plots/core_*.png |
| `make sizing` | reruns the gm/ID sweeps and an operating-point run of the regulator through `signoff sim design/sizing.toml`, then writes design/sizes.md |
| `make crossings` | runs `signoff run design/crossings.toml` (every bench and row at twelve more corners) and writes doc/crossings.md |
| `make model` | records the model and the transistors from 1 Hz to 100 MHz and their DC VOUT at 0.1, 1 and 10 mA at the three corners, and at -20 and 85 C at tt (`signoff sim design/datasheet.toml model_records`), in doc/model_records.md |
| `make datasheet` | rewrites the results tables here and in doc/datasheet.rst, and the model's parameter and agreement tables in the datasheet, from the last sign-off run, sweeps the well bias over temperature, and draws the curves in doc/plots/ (it runs `make model` first) |

CI runs `.ci/run`, which installs what the checks use, calls `make check` and prints its wall time and its CPU time. On this project's 8-core machine a clean clone of 66b7e54 with an empty HOME took 421 s of wall time and 2429 CPU-seconds (user plus system), so two cores need at least 20 minutes. The run and the one before it (6957 CPU-seconds) are compared in doc/design_notes.rst, "CI time". `make sim` took 42 s on the same machine.

## Verification

signoff/budrail.toml (kind models) includes the locked limits and holds every row of the specification on the whole regulator, with the core extracted, at six corners: the three locked ones and three crossings (ss_hot_low: ss, 1.08 V, 85 C; sf_hot_high: sf, 1.32 V, 85 C; sf_cold_low_bcs: sf, 1.08 V, -20 C with the passives at their low corner, where the light-load margin is least). Its project rows keep the bias blocks alive and in range, hold the quiescent current at tt from -20 to 85 C and at every corner, hold start-up (the VOUT peak, and VOUT after start-up into 80 ohm), hold the rejection at 1 MHz and 10 mA to 24 dB, the least rejection from 10 Hz to 100 MHz to 0 dB at 0.1, 1 and 10 mA, and a VIN step from 1.08 to 1.32 V and back with 1 us edges to 10 mV at 0.1 and 10 mA, and its mismatch rows run 30 fixed-seed samples where matching sets the figure, the phase margin at 0.1 mA included. Each drawn cell has its own configuration of kind analog (signoff/budrail_reference.toml, signoff/budrail_error_amp.toml, signoff/budrail_well_bias.toml) at the three locked corners, with the kit's DRC, an LVS match and one row on the block alone from a bench in benches/blocks/. The model bench (model/bench.py, a command bench of signoff/budrail.toml) simulates the blocks, takes the model's parameters from them and prints each by name, runs the regulator's own .noise, .ac and operating point, and prints the model's error in output noise at 10 kHz (row model_noise), in rejection at 1 kHz and 1 MHz at 10 mA (rows model_psrr_1k and model_psrr_1meg, within 3 dB) and in DC VOUT at 0.1, 1 and 10 mA (row model_vout_agreement, within 3 mV). The row model_vout holds the model's own VOUT to 0.8 V +-25 mV. Planted faults are the compensation capacitor into the output cascode's source returned to VIN instead of VOUT in the schematic and the drawn amplifier alike (caught by phase_margin), the amplifier's FB input wired to VOUT at the top level, which the block simulations of the model cannot see (caught by model_noise), the divider's FB tap taken one segment too high, which the divider's block run carries into the model (caught by model_vout), and the input pair's drains exchanged in the layout (caught by LVS). The controller of power-down, wake-up and trim is not built yet, so its logic bench, reset test and flow rows, which the locked limits now hold, and its logic fault stand in signoff/pending.

## Files

| Folder | Contents |
|---|---|
| spice/ | the blocks and the top level |
| benches/ | the nine regulator testbenches, benches/measure.py (their figures), the block benches in benches/blocks/, and the datasheet's open-loop rejection (psrr_open.sp) and substrate PNP estimate (pnp_substrate.sp) |
| layout/ | core.py (the drawn core), rules.py (our own LU.b and wide-metal spacing check), the corners of the analog configurations |
| model/ | budrail_model.py (the equations in named parameters), bench.py (block simulations, the parameters taken from them, and the comparison) and the block decks in model/decks/ |
| design/ | gm/ID sweep decks, the sizing script, design/sizing.toml, the crossings configuration design/crossings.toml, and design/datasheet.toml (the model records, the supply rejection with the loop open and the substrate PNP estimate, outside CI) |
| signoff/ | the configurations, the locked limits (an unchanged copy) and the pending list |
| tools/ | the results-table writer, the model's datasheet tables, the crossings report and model records writers, and the datasheet plots |
| tests/ | pytest suite, with inputs written here in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design notes, design review table, crossings report, model records |
