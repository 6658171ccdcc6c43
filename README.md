# asapulse

asapulse is a chronoamperometry readout channel for an implantable metabolite-monitoring chip on IHP SG13G2. A potentiostat holds the working electrode (WE) 650 mV above the reference electrode (RE). A second loop drives a cascoded 1:1 PMOS mirror, whose one half sources the sensor current into the WE and whose other half charges a 15 pF MIM capacitor from V2 to V1. A two-stage comparator with a switched reference and a reset switch to V2 turn the capacitor into a relaxation oscillator, so the period is T = C (V1 - V2) / I and 1/T tracks the sensor current from 40 nA to 1 uA. A level shifter hands one pulse per period to the 1.2 V logic.

The analog path runs on thick-oxide sg13_hv devices from VDDA (3.0 to 3.6 V), because the cell bias, the mirror compliance and the counter-electrode swing do not fit in the 1.2 V core supply. The current-to-pulse converter follows section II.C of "An Integrated Control and Readout Circuit for Implantable Multi-Target Electrochemical Biosensing" (IEEE Transactions on Biomedical Circuits and Systems, 2014).

## 1. Block diagram

```
 VRE_SET --->[pstat_ota]---> CE ---------+
 RE      -------^                        |      electrode (WE, RE, CE)
 VWE_SET --->[we_ota + follower]---> GATE --+--[M1 + M1c]---> WE
 WE      -------^                           +--[M2 + M2c]---> RAMP ---[15 pF]
                                                                |  [reset and precharge switch to V2]
 V1, V2, EN ---------------------------------> [comparator] <---+
                                                    | OUT (VDDA)
                                             [level_shifter] ---> PULSE (VDDL)
 IBIAS ---> [bias] ---> tails and cascode biases of every block
```

The cells are one SPICE subcircuit a file in `ip/`. The signed-off leaf cells are bias, pstat_ota, we_ota, core (mirror, integrator, comparator and the core's local bias) and level_shifter, and `ca_channel` is the top. The core is drawn by `layout/core.py`, a gdstk script that places the kit's PCells (drawn by KLayout one at a time) and wires them net by net: the mirror's units are interdigitated as an ABBA array of strings with dummies at the ends, the comparator's input pair is a common-centroid row in its own well, and the four MIM units sit side by side under the mirror, whose RAMP output drops straight onto them.

## 2. Results

The table below gives each row of the specification, and the project's own rows, with its figures from the sign-off run named under the table. The core (mirror, integrator with its reset switch, comparator and the core's local bias) is drawn and extracted: every figure in the table comes from benches that simulate the extracted core, marked "extracted", with the other blocks (bias, pstat_ota, we_ota, level_shifter) on the schematic, with the kit's hv models and their junction areas. The extracted netlist is capacitance only, and it also carries the 10 fF of `cshunt` that every node receives as the schematic's wire load, kept on the extracted nodes as a margin. No figure comes from a model yet.

| Row | Limit | typ | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| linearity_full_scale | at most 1.5% of the 1 uA value | 0.109 | 0.106 | 0.117 | extracted | met |
| linearity_40n | at most 3% of reading | 1.81 | 1.76 | 1.95 | extracted | met |
| core_linearity_40n (core alone) | at most 3% of reading | 1.82 | 1.76 | 1.96 | extracted | met |
| linearity_10n (stretch) | at most 2% of reading | 6.58 | 6.40 | 7.06 | extracted | unmet, gates nothing |
| period_1u | at least 2 us | 15.66 | 17.19 | 14.16 | extracted | met |
| gain_typ | -10 to +10% (typ only) | -4.25 | -12.78 (not judged) | +5.87 (not judged) | extracted | met |
| cell_voltage | at most 20 mV | 0.14 | 0.08 | 0.31 | extracted | met |
| cell_voltage_mismatch | at most 20 mV, every sample | 0.10 to 9.04 over 30 samples | | | extracted | met |
| ratio_40n | -5 to +5%, mean and 3 sigma | -1.56 to +1.54 | | | extracted | met |
| ratio_1u | -5 to +5%, mean and 3 sigma | -0.45 to +0.43 | | | extracted | met |
| pstat_phase_margin | at least 45 deg | 105.8 to 113.8 | 106.4 to 116.1 | 104.9 to 111.0 | extracted | met |
| we_phase_margin | at least 45 deg | 61.6 to 112.4 | 59.8 to 117.0 | 67.3 to 100.9 | extracted | met |
| we_phase_margin_10n (project) | at least 45 deg | 71.6 to 85.1 | 72.4 to 86.1 | 48.6 to 84.2 | extracted | met |
| first_period_40n | at most 2 nominal periods | 1.035 | 1.137 | 0.935 | extracted | met |
| first_period_1u | at most 2 nominal periods | 1.045 | 1.147 | 0.945 | extracted | met |
| power | at most 170 uW (typ only) | 79.7 | 71.7 (not judged) | 87.9 (not judged) | extracted | met |
| lower_trip_margin (project) | above V2, every sample | 20.9 to 41.3 mV over 30 samples | | | extracted | met |
| lower_trip_margin_3sigma (project) | mean less 3 sigma above V2 | 13.0 mV (mean 30.2, sigma 5.7) | | | extracted | met |
| oscillator_runs (project) | 10 to 20 us at 1 uA, every sample | 15.54 to 15.80 over 30 samples | | | extracted | met |
| startup_settle (project) | at most 500 us | 222 | 296 | 454 | extracted | met |
| startup_period (project) | 12 to 18 us | 15.87 | 17.28 | 14.71 | extracted | met |
| startup_cell_voltage (project) | at most 20 mV | 6.5 | 3.9 | 10.7 | extracted | met |
| ramp_above_v2 (project) | at least 0.5 V | 0.49997 | 0.49997 | 0.49992 | extracted | unmet, pending |
| model_agreement | at most 2% (typ only) | | | | | pending: the model is not built yet |
| counter_bench, counter_reset, counter_routing, counter_slack_slow, counter_slack_fast | 0 failures, 0 unknown outputs, 0 violations, slack at least 0 ns | | | | | pending: the counter is not built yet |

The loop rows give the range over Cdl of 400 pF, 2 nF and 10 nF and WE currents of 40 nA and 1 uA (10 nA for the project row). The mismatch rows are 30 fixed-seed samples at typ. Other figures of the channel bench at typ, slow and fast: the dead time td is 159, 170 and 159 ns, and we_ota's output at 1 uA 1.38, 0.93 and 1.87 V. The gain error's parts are in `doc/gain_error.md`, and the review findings with their runs in `doc/design_review.rst`.

The drawn core is 25,877 um2 (239.5 by 108.1 um), most of it the four 50 by 50 um MIM units of the 15 pF ramp capacitor. DRC with the kit's KLayout deck finds no error, LVS matches 96 devices and 9 ports, and the layout fault is caught by LVS. A picture of the layout is `doc/core_layout.png`.

![Core layout](doc/core_layout.png)

Run: `signoff run signoff/asapulse.toml` (SIGNOFF OPEN) and `signoff run signoff/core.toml` (SIGNOFF PASS) on 2026-12-23.

Records made outside CI are written under `doc/records/` by their make targets, each with its run, and summarised below.

| Record | Result |
|---|---|
| WE loop on the electrical test fixture (`make we_fixture`) | the pad alone oscillates; 1 kohm in series with at least 470 pF keeps 45 degrees at every corner and current, a bare capacitor needs 2.2 nF |
| Crossings of the ranges (`make crossings`) | pstat_loop, we_loop and core_tb at ss and ff, 3.0 V, 85 C; ff, 3.6 V, 0 C; and ss and ff with the opposite passives: every loop keeps 48 degrees or more, linearity at 40 nA stays at 2.06% of reading or less |
| 3 uA into WE (`make overload`) | WE stays within 5 mV of 1.95 V, the oscillator runs at the higher rate, and the period is back within 1% 13 to 30 us after the overload ends |
| WE open (`make open`) | with only the pad on WE the WE loop oscillates (up to 3.9 V on the pin at fast) and PULSE gives no pulse during the fault; the period is back within 1% 28 to 67 us after WE is reconnected |
| WE shorted to CE (`make short`) | WE is pulled to CE (0.56 V); the pin current peaks at 2 mA only while the pads discharge through the 10 ohm short; the period is back within 1% 221, 299 and 755 us after the short is removed at typ, slow and fast |

Nothing latched in any of these runs.

## 3. Use

Draw the core (writes `build/layout/core.gds`; every bench then simulates its extracted netlist):

```
make core
```

Simulate the whole channel at one corner (typ, slow or fast), from its DC operating point at 10, 40, 100, 250, 500 nA and 1 uA:

```
make sim CORNER=typ
```

Run the measurement tests:

```
make test
```

`make signoff` runs every configuration in `signoff/`, as CI does. The records outside CI are `make we_fixture`, `make crossings`, `make overload`, `make open` and `make short`; each writes its table under `doc/records/` and exits non-zero when a run printed no figure, which its table then lists. `make doc/core_layout.png` renders the layout.

## 4. Required tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every bench |
| the IHP SG13G2 kit under `$PDK_ROOT` | device models |
| signoff | the project's sign-off |
| Python 3 with numpy, pytest and gdstk | measurement, its tests and the layout script (`requirements.txt`) |
| KLayout with the kit's PCell library | the kit's devices for the layout, its picture, and (through signoff) DRC |
| Magic and Netgen | extraction and LVS, run by signoff |

`signoff` is the project's sign-off tool and must be installed. It runs the benches at the typical, slow and fast corners and a fixed-seed mismatch run, and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## 5. Files

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: bias, pstat_ota, we_ota, mirror, integrator, comparator, core_bias, core, level_shifter, ca_channel |
| `layout/` | the core's gdstk script (`core.py`) and its parts (mirror, integrator, comparator, core_bias), the PCell wrapper run in KLayout, and the layout's picture |
| `benches/` | ngspice decks (channel, mirror_mc, comparator_mc, startup, pstat_loop, we_loop, core_tb, and the recorded we_fixture and electrode_fault), their shared control blocks and the electrode model |
| `asapulse/` | Python measurement: pulse periods, fits and figures, the benches' post scripts, and the records' runner |
| `tests/` | pytest tests of the measurement; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations (`asapulse.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `records/` | the configuration of the recorded runs, with the crossing corners |
| `doc/` | design review table, gain error note, design failure notes, records and the layout's picture |
