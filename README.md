# asapulse

asapulse is a chronoamperometry readout channel for an implantable metabolite-monitoring chip on IHP SG13G2. A potentiostat holds the working electrode (WE) 650 mV above the reference electrode (RE). A second loop drives a cascoded 1:1 PMOS mirror through a PMOS diode from VDDA, so that the mirror's source-gate voltage does not follow the supply; one half of the mirror sources the sensor current into the WE and the other half charges a 15 pF MIM capacitor from V2 to V1 through a lead resistor RL. A two-stage comparator with a switched reference and a reset switch to V2 turn the capacitor into a relaxation oscillator. The comparator watches the mirror's end of RL, I RL above the capacitor, so every ramp trips RL C early and cancels most of the dead time td of the comparator and the reset: the period is T = C (V1 - V2) / I + td - RL C, and 1/T tracks the sensor current from 40 nA to 1 uA, and from 10 nA on the stretch row. RL is bypassed while the comparator looks for the end of the reset, so that the reset ends on the capacitor's own voltage at any current. A level shifter hands one pulse per period to the 1.2 V logic.

The analog path runs on thick-oxide sg13_hv devices from VDDA (3.0 to 3.6 V), because the cell bias, the mirror compliance and the counter-electrode swing do not fit in the 1.2 V core supply. The current-to-pulse converter follows section II.C of "An Integrated Control and Readout Circuit for Implantable Multi-Target Electrochemical Biosensing" (IEEE Transactions on Biomedical Circuits and Systems, 2014).

## 1. Block diagram

```
 VRE_SET --->[pstat_ota]---> CE ---------+
 RE      -------^                        |      electrode (WE, RE, CE)
 VWE_SET --->[we_ota + gate diode]-> GATE --+--[M1 + M1c]---> WE
 WE      -------^                           +--[M2 + M2c]---> CIN --[RL]-- RAMP --[15 pF]
                                                              |  [bypass]   |  [reset and precharge switch to V2]
 V1, V2, EN ---------------------------------> [comparator] <-+
                                                    | OUT (VDDA)
                                             [level_shifter] ---> PULSE (VDDL)
 IBIAS ---> [bias] ---> tails and cascode biases of every block
```

The cells are one SPICE subcircuit a file in `ip/`. The signed-off leaf cells are bias, pstat_ota, we_ota, core (mirror, integrator, comparator and the core's local bias) and level_shifter, and `ca_channel` is the top. The core is drawn by `layout/core.py`, a gdstk script that places the kit's PCells (drawn by KLayout one at a time) and wires them net by net: the mirror's units are interdigitated as an ABBA array of strings with dummies at the ends, the comparator's input pair is a common-centroid row in its own well, and the four MIM units sit side by side under the mirror, whose output drops straight onto CIN beside them, with the lead resistor lying along the MIM row and the reset switch, the bypass and their dummies in one column between the mirror and the capacitors.

## 2. Results

The datasheet, `doc/datasheet.md`, holds every figure with its view and its run; `make datasheet` writes it from the last sign-off runs and the records. The table below gives each row of the specification, and the project's own rows, with its figures. The View column says where a figure comes from, as the configuration that ran it sets it. Only the core is drawn so far: "extracted core, other blocks on the schematic" figures come from benches that simulate the drawn core (mirror, integrator with its lead resistor and reset switch, comparator and the core's local bias) from its extracted netlist, and bias, pstat_ota, we_ota and level_shifter from their schematics, with the kit's hv models and their junction areas; signoff says so in every such run. The extracted netlist is capacitance only, and it also carries the 10 fF of `cshunt` that every node receives as the schematic's wire load, kept on the extracted nodes as a margin. "Model" figures come from the Verilog-A model with its parameters from block runs on the extracted core. The counter's rows come from its RTL (driven by a behavioural model of PULSE), its gate netlist and its routed layout. Every row's run is `signoff run signoff/asapulse.toml` of 2026-12-23 (SIGNOFF OPEN), except core_linearity_40n, whose run is `signoff run signoff/core.toml` of the same day (SIGNOFF PASS).

| Row | Limit | typ | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| linearity_full_scale | at most 1.5% of the 1 uA value | 0.012 | 0.026 | 0.0095 | extracted core, other blocks on the schematic | met |
| linearity_40n | at most 3% of reading | 0.094 | 0.340 | 0.236 | extracted core, other blocks on the schematic | met |
| core_linearity_40n (core alone) | at most 3% of reading | 0.090 | 0.340 | 0.248 | extracted core, level shifter on the schematic | met |
| linearity_10n (stretch) | at most 2% of reading | 0.180 | 1.11 | 1.07 | extracted core, other blocks on the schematic | met, gates nothing |
| linearity_10n_held (project) | at most 2% of reading | 0.180 | 1.11 | 1.07 | extracted core, other blocks on the schematic | met |
| linearity_40n_cancelled (project) | at most 1% of reading | 0.094 | 0.340 | 0.236 | extracted core, other blocks on the schematic | met |
| dead_time_budget (project) | -90 to +90 ns | 27.5 | 10.8 | 51.3 | extracted core, other blocks on the schematic | met |
| period_1u | at least 2 us | 15.61 | 17.11 | 14.13 | extracted core, other blocks on the schematic | met |
| gain_typ | -10 to +10% (typ only) | -3.87 | -12.31 (not judged) | +6.14 (not judged) | extracted core, other blocks on the schematic | met |
| cell_voltage | at most 20 mV | 0.14 | 0.08 | 0.31 | extracted core, other blocks on the schematic | met |
| cell_voltage_mismatch | at most 20 mV, every sample | 0.06 to 8.44 over 30 samples | | | extracted core, other blocks on the schematic | met |
| ratio_40n | -5 to +5%, mean and 3 sigma | -1.58 to +1.66 | | | extracted core, other blocks on the schematic | met |
| ratio_1u | -5 to +5%, mean and 3 sigma | -0.47 to +0.51 | | | extracted core, other blocks on the schematic | met |
| pstat_phase_margin | at least 45 deg | 103.6 to 108.2 | 104.0 to 109.3 | 103.1 to 106.7 | extracted core, OTAs on the schematic | met |
| we_phase_margin | at least 45 deg | 53.1 to 105.8 | 51.2 to 109.1 | 62.4 to 97.1 | extracted core, OTAs on the schematic | met |
| we_phase_margin_10n (project) | at least 45 deg | 72.8 to 84.0 | 64.3 to 84.2 | 51.5 to 80.0 |
| loop_order (project) | potentiostat's crossing at least 3 times the WE loop's | 6.49 or more | 5.69 or more | 8.09 or more | extracted core, OTAs on the schematic | met |
| we_ota_out_10n (project) | at least 0.45 V | 0.605 | 0.677 | 0.497 | extracted core, other blocks on the schematic | met |
| supply_step (project) | at most 1% | 0.319 | 0.170 | 0.358 | extracted core, other blocks on the schematic | met | extracted core, OTAs on the schematic | met |
| first_period_40n | at most 2 nominal periods | 1.040 | 1.141 | 0.940 | extracted core, other blocks on the schematic | met |
| first_period_1u | at most 2 nominal periods | 1.041 | 1.141 | 0.943 | extracted core, other blocks on the schematic | met |
| power | at most 170 uW (typ only) | 82.9 | | | extracted core, other blocks on the schematic | met |
| model_agreement | at most 2% at 500 nA (typ only) | 0.0056 | | | model against extracted core | met |
| model_agreement_40n, model_agreement_1u (project) | at most 2% (typ only) | 0.016, 0.018 | | | model against extracted core | met |
| model_linearity_40n (project) | at most 3% of reading (typ only) | 0.160 | | | model | met |
| model_dead_time (project) | -90 to +90 ns (typ only) | 21.2 | | | model | met |
| counter_bench | 0 failures | 0 | | | RTL, behavioural PULSE | met |
| counter_reset | 0 unknown outputs | 0 | | | RTL and gate netlist | met |
| counter_routing | 0 violations | 0 | | | routed counter | met |
| counter_slack_slow, counter_slack_fast | at least 0 ns, 5% derate | 0.268 (slow library), 0.115 (fast library) | | | routed counter, extracted parasitics | met |
| counter_count_1u (project) | count within 2 cycles of the PULSE period | 0.36 | 0.47 | 0.22 | extracted core, other blocks on the schematic, RTL in d_cosim | met |
| lower_trip_margin (project) | above V2, every sample | 20.9 to 34.4 mV over 30 samples | | | extracted core, level shifter on the schematic | met |
| lower_trip_margin_3sigma (project) | mean less 3 sigma above V2 | 16.6 mV | | | extracted core, level shifter on the schematic | met |
| oscillator_runs (project) | 10 to 20 us at 1 uA, every sample | 15.52 to 15.67 over 30 samples | | | extracted core, level shifter on the schematic | met |
| oscillator_runs_3u (project) | 3.33 to 6.67 us at 3 uA, every sample | 5.17 to 5.20 over 30 samples | | | extracted core, level shifter on the schematic | met |
| reset_ends_1u, reset_ends_3u (project) | reset at most 150 ns, every sample | 64.7 to 80.2 and 64.7 to 80.8 ns over 30 samples | | | extracted core, level shifter on the schematic | met |
| startup_settle (project) | at most 500 us | 245 | 288 | 247 | extracted core, other blocks on the schematic | met |
| startup_period (project) | 12 to 18 us | 15.51 | 17.04 | 14.03 | extracted core, other blocks on the schematic | met |
| startup_cell_voltage (project) | at most 20 mV | 3.96 | 4.08 | 2.56 | extracted core, other blocks on the schematic | met |
| ramp_above_v2 (project) | at least 0.5 V | 0.49982 | 0.49987 | 0.49974 | extracted core, other blocks on the schematic | unmet, out of reach, pending |

The loop rows give the range over Cdl of 400 pF, 2 nF and 10 nF and WE currents of 40 nA and 1 uA (10 nA for the project row). The mismatch rows are 30 fixed-seed samples at typ. we_ota's output, the gate of its V-I NMOS, is 1.32, 1.37 and 1.28 V at 1 uA and 0.605, 0.677 and 0.497 V at 10 nA at typ, slow and fast. The gain error's parts are in `doc/gain_error.md`, and the review findings with their runs in `doc/design_review.rst`.

The mirror's gate is referred to VDDA: we_ota's folded output sets the current of a V-I NMOS into a PMOS diode from VDDA at three times the mirror's current density, whose gate is GATE, so a step of VDDA moves GATE with the mirror's sources and the copy stays where the WE loop set it. A 100 mV step of VDDA in 1 us moves no period by more than 0.36% (supply_step), against 8.9 to 9.3% with the source follower that drove GATE before; what still reaches the ramp comes through the potentiostat, whose RE moves about 1.3 mV a volt of VDDA at 100 kHz, which the WE loop answers through Cdl. The diode's pole and the V-I stage cost the WE loop some 8 degrees at its highest crossing (51.2 degrees at worst, slow, 400 pF, 1 uA), and a fourth Cz unit holds 51.5 degrees at 10 nA (note on the gate drive's margin). With the lead open, WE now rises only to about 2.3 V, where the loop turns the mirror off.

The dead time td (the comparator's delay at V1, the reset and its release, about 160 ns on the extracted core) is cancelled by the lead resistor RL (rppd, 34 um, 8.8 kohm at typ): the comparator trips RL C early, about 134 ns at typ. What is left, td - RL C, is the intercept of T against 1/I: 27.5, 10.8 and 51.3 ns at typ, slow and fast, with RL C's corner spread (rppd's sheet and temperature coefficient, and the MIM's) as its main part. RL C sits a little below td on purpose: core_tb's dead time at each current (the period less the fitted line's 1/I part) runs 19, 47, 41, 25 and 8 ns at 40, 100, 250, 500 nA and 1 uA at typ, because the comparator's delay grows as the ramp slows, and that bend, left alone, would lift the 10 nA point above the stretch row's line. RAMP, the capacitor's plate, is where each ramp's start is read. ramp_above_v2 misses by 0.13 to 0.26 mV at the release by EN only; after six recorded attempts and a re-measure it is marked out of reach (review finding D6) and stays in `signoff/pending`.

The model's parameters (mirror ratio, capacitance, RL and its bypass, both trip points, the comparator's delays, the reset time and the cell voltage's error) come from short runs of the extracted core and of the channel at DC at the same corner; the comparator's delays and the reset time are taken on one ramp of the core alone at 1 uA into CIN. The model bench then compares the model with the whole transistor channel at 40 nA, 500 nA and 1 uA: 0.016, 0.0056 and 0.018% at typ. The model leaves out the loops (WE is held at 1.95 V through 1 ohm and V_WE - V_RE is a constant), the supply (nothing depends on VDDA but EN's threshold), the mirror's compliance and an open lead. The model's planted fault, the reset switch drawn at a tenth of its width in both schematic and layout, raises the model's dead time from 21 to 175 ns (extracted core, typ) and is caught by model_dead_time; its linearity at 40 nA, 2.2%, no longer reaches model_linearity_40n's 3% now that RL C cancels the designed dead time (note on the model's reset-switch fault after the cancellation).

The period counter (`rtl/period_counter.sv`) is 178 cells and 3,023 um2 of cell area after the kit's stock OpenROAD flow at 32 MHz, with no routing violation. Its self-checking bench counts 10 nA, 40 nA and 1 uA over one and sixteen periods to within one clock cycle, saturates with overflow, holds its result, and restarts cleanly after EN was low. In channel_counter the transistor channel drives the counter in Icarus through d_cosim on a 32 MHz clock, and the count over one period at 1 uA (499, 547 and 452 cycles at typ, slow and fast) lies within 0.47 cycles of the PULSE period of the same run. The logic fault (saturation read one bit short) is caught by counter_bench.

The drawn core is 27,403 um2 (243.7 by 112.5 um), most of it the four 50 by 50 um MIM units of the 15 pF ramp capacitor. DRC with the kit's KLayout deck finds no error and LVS matches 105 devices and 9 ports. The layout fault, one mirror unit drawn 9 um long in place of 10 um, is caught by LVS because the shortened unit no longer reaches the next unit of its series string, so the extraction finds that string open, not a device of another size. A picture of the layout is `doc/core_layout.png`.

![Core layout](doc/core_layout.png)

Records made outside CI are written under `doc/records/` by their make targets, each with its run, and summarised below. Every record was rerun on 2026-12-23 with the VDDA-referred gate drive.

| Record | Result |
|---|---|
| WE loop on the electrical test fixture (`make we_fixture`) | the pad alone oscillates; 1 kohm in series with at least 1 nF keeps 45 degrees at every corner and current, a bare capacitor needs 2.2 nF |
| Crossings of the ranges (`make crossings`) | pstat_loop, we_loop and core_tb at ss and ff, 3.0 V, 85 C; ff, 3.6 V, 0 C; and ss and ff with the opposite passives: every loop keeps 51 degrees or more and the potentiostat crosses at least 5.7 times above the WE loop, linearity at 40 nA stays at 0.37% of reading or less, and the remaining dead time lies between 12 and 58 ns |
| 3 uA into WE (`make overload`) | WE stays within 7 mV of 1.95 V, the oscillator runs at the higher rate (17 to 21 pulses in the 100 us of the overload), and the period is back within 1% 22 to 38 us after the overload ends |
| WE open (`make open`) | with only the 2 pF pad left on WE the mirror charges the pad, WE rises to 2.23 to 2.28 V, below VDDA, and the WE loop turns the mirror off; the ramp stops and PULSE gives no pulse during the fault, so the counter's overflow is the only sign; the period is back within 1% 23 to 59 us after WE is reconnected |
| WE shorted to CE (`make short`) | WE is pulled to CE (0.56 V); the oscillator runs at a high rate during the short (36 to 53 pulses in its 100 us), never stalled in a reset; the pin current peaks at 2.1 mA while the pads and the double layer discharge through the 10 ohm short and settles near 7 uA; the period is back within 1% 254, 280 and 874 us after the short is removed at typ, slow and fast, as the double layer relaxes (run to 1.5 ms) |
| Model from 10 nA to 3 uA (`make model_sweep`) | 35 points at typ; on the stretch row's line (10 nA to 1 uA) the model's largest deviation is 0.45% of reading, against 0.18% on the transistors; the deviation of each point from the five-point line (40 nA to 1 uA) is in the record's table (model) |
| Model across temperature and supply (`make model_pvt`) | 0, 27 and 85 C at 3.0, 3.3 and 3.6 V, typ process: the model agrees with the transistors within 0.035% at 40 nA, 0.016% at 500 nA and 0.038% at 1 uA at every point, and its dead time lies between 12 and 36 ns (model against extracted core, other blocks on the schematic) |
| Power by block (`make power_blocks`) | at 1 uA and typ: bias and pstat_ota 13.4 uW each, we_ota 16.4 uW (its gate diode carries 3 uA), the core 39.7 uW, 82.9 uW in all |
| Noise (`make noise`) | an estimate from `.noise`, since ngspice has no periodic noise analysis: 0.40 to 0.52% of reading rms over one period, nearly all from the two OTAs, and 0.04% over sixteen periods |
| Supply (`make supply`) | the period at 1 uA moves by -0.115 to -0.123% per volt of VDDA; a 100 mV step in 1 us moves a period by at most 0.45% (8.9 to 9.3% with the follower that drove GATE before), and no period leaves 1% |
| Currents against VDDA (`make psrr`) | small signal, 10 Hz to 1 MHz, both loops closed: at 1 uA the RAMP current moves by 0.01 to 0.08 nA per volt at 10 Hz, 1 to 7 nA/V at 1 kHz and 209 to 273 nA/V at 100 kHz, most of it through the potentiostat, whose RE moves 1.3 to 1.7 mV a volt at 100 kHz |
| Loop gain curves (`make loop_curves`) | the curves of the datasheet's stability plot; their margins agree with the sign-off run's within 0.5 degree (extracted core, OTAs on the schematic) |

Nothing latched in any of these runs. The figures of the electrode faults, the fixture and the crossings are on the extracted core, with the other blocks on the schematic.

## 3. Use

Draw the core (writes `build/layout/core.gds`; every bench then simulates its extracted netlist):

```
make core
```

Simulate the whole channel at one corner (typ, slow or fast), from its DC operating point at 10, 40, 100, 250, 500 nA and 1 uA. It says first what it runs and about how long that takes (about 12 minutes on one core at typ), shows signoff's output, and ends with a summary: the rows met, and the rows missed with their figures, each marked as a stretch row or as listed in `signoff/pending` where it is one. It exits non-zero only when a simulation failed or a row missed that is neither:

```
make sim CORNER=typ
```

Run the measurement tests:

```
make test
```

Compile the Verilog-A model and write the corner's parameters from its block runs (`build/model/`):

```
make model CORNER=typ
```

Run the period counter's testbench and reset test in Icarus, and its flow:

```
make counter
make flow
```

Rebuild the datasheet from the last sign-off runs and the records (it reruns nothing, and fails when a figure is missing):

```
make datasheet
```

`make signoff` runs every configuration in `signoff/`, as CI does. The records outside CI are `make we_fixture`, `make crossings`, `make overload`, `make open`, `make short`, `make model_sweep`, `make model_pvt`, `make power_blocks`, `make noise`, `make supply`, `make psrr` and `make loop_curves`; each writes its table under `doc/records/` and exits non-zero when a run printed no figure, which its table then lists. `make doc/core_layout.png` renders the layout.

## 4. Required tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI and XSPICE's d_cosim | every bench |
| OpenVAF | compiles the Verilog-A model |
| Icarus Verilog 13 | the counter's benches, and the counter inside ngspice through d_cosim |
| Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` | the counter's synthesis, layout and timing |
| the IHP SG13G2 kit under `$PDK_ROOT` | device models |
| signoff | the project's sign-off |
| Python 3 with numpy, pytest, gdstk and matplotlib | measurement, its tests, the layout script and the datasheet's plots (`requirements.txt`) |
| KLayout with the kit's PCell library | the kit's devices for the layout, its picture, and (through signoff) DRC |
| Magic and Netgen | extraction and LVS, run by signoff |

`signoff` is the project's sign-off tool and must be installed. It runs the benches at the typical, slow and fast corners and a fixed-seed mismatch run, and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## 5. Files

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: bias, pstat_ota, we_ota, mirror, integrator, comparator, core_bias, core, level_shifter, ca_channel |
| `layout/` | the core's gdstk script (`core.py`) and its parts (mirror, integrator, comparator, core_bias), the PCell wrapper run in KLayout, and the layout's picture |
| `benches/` | ngspice decks (channel, mirror_mc, comparator_mc, startup, supply_step, pstat_loop, we_loop, core_tb, channel_counter, the model's block runs, and the recorded we_fixture, electrode_fault, power_blocks, noise, supply, psrr and loop curves), their shared control blocks, the electrode model and the counter's d_cosim wrapper |
| `model/` | the Verilog-A model of the channel |
| `rtl/`, `tb/` | the period counter in SystemVerilog, its self-checking testbench and its reset test |
| `flow/` | the script, configuration and constraints of the counter's run through the stock OpenROAD flow |
| `asapulse/` | Python measurement: pulse periods, fits and figures, the benches' post scripts, the model bench, the records' runner and the datasheet's generator |
| `tests/` | pytest tests of the measurement; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations (`asapulse.toml` for the channel, `core.toml` for the drawn core), the locked limits and the pending list |
| `records/` | the configurations of the recorded runs, with the crossing corners and the model's conditions |
| `doc/` | the datasheet (generated by `make datasheet`) and its plots, design review table, gain error note, design failure notes, records and the layout's picture |
