# asapulse

asapulse is a chronoamperometry readout channel for an implantable metabolite-monitoring chip on IHP SG13G2. A potentiostat holds the working electrode (WE) 650 mV above the reference electrode (RE). A second loop drives a cascoded 1:1 PMOS mirror through a PMOS diode from VDDA, so that the mirror's source-gate voltage does not follow the supply; one half of the mirror sources the sensor current into the WE and the other half charges a 15 pF MIM capacitor from V2 to V1 through a lead resistor RL. A two-stage comparator with a switched reference and a reset switch to V2 turn the capacitor into a relaxation oscillator. The comparator watches the mirror's end of RL, I RL above the capacitor, so every ramp trips RL C early and cancels most of the dead time td of the comparator and the reset: the period is T = C (V1 - V2) / I + td - RL C, and 1/T tracks the sensor current from 40 nA to 1 uA, and from 10 nA on the stretch row. RL is bypassed while the comparator looks for the end of the reset, so that the reset ends on the capacitor's own voltage at any current. A level shifter hands one pulse per period to the 1.2 V logic, and an up-shifter takes the converter's enable EN from it. The channel is drawn whole as a hard macro (`ca_channel`), with its abstract view for a chip's place and route.

The analog path runs on thick-oxide sg13_hv devices from VDDA (3.0 to 3.6 V), because the cell bias, the mirror compliance and the counter-electrode swing do not fit in the 1.2 V core supply. The current-to-pulse converter follows section II.C of "An Integrated Control and Readout Circuit for Implantable Multi-Target Electrochemical Biosensing" (IEEE Transactions on Biomedical Circuits and Systems, 2014).

## 1. Block diagram

```
 VRE_SET --->[pstat_ota]---> CE ---------+
 RE      -------^                        |      electrode (WE, RE, CE)
 VWE_SET --->[we_ota + gate diode]-> GATE --+--[M1 + M1c]---> WE
 WE      -------^                           +--[M2 + M2c]---> CIN --[RL]-- RAMP --[15 pF]
                                                              |  [bypass]   |  [reset and precharge switch to V2]
 V1, V2 -------------------------------------> [comparator] <-+
 EN (VDDL) -->[up_shifter]-- EN (VDDA) ------------^  | OUT (VDDA)
                                             [level_shifter] ---> PULSE (VDDL)
 IBIAS ---> [bias] ---> tails and cascode biases of every block
```

The cells are one SPICE subcircuit a file in `ip/`. The signed-off leaf cells are bias, pstat_ota, we_ota, core (mirror, integrator, comparator and the core's local bias) and level_shifter, with up_shifter beside them, and `ca_channel` is the top. Every leaf is drawn by a gdstk script in `layout/` that places the kit's PCells (drawn by KLayout one at a time) and wires them net by net, with the matching each needs:

- core (`layout/core.py`): the mirror's units are interdigitated as an ABBA array of strings with dummies at the ends, the comparator's input pair is a common-centroid row in its own well, and the four MIM units sit side by side under the mirror, whose output drops straight onto CIN beside them, with the lead resistor (rppd, and its four rsil units folded beside it) lying along the MIM row and the reset switch, the bypass and their dummies in one column between the mirror and the capacitors;
- pstat_ota (`layout/pstat_ota.py`): one column of devices beside the 41 um Ahuja MIM, the input pair a common-centroid DABBAD row of 5 um units in its own well on the tail node, the folding sinks and the PMOS mirror as matched pairs with dummies at both ends, and OUT the MIM's top plate, which both output drains reach directly;
- we_ota (`layout/we_ota.py`): Cz as sixteen 57.5 um MIM units under one NMOS row and one PMOS row, the five rhigh units of Rz stacked beside the output stage, the input pair, the mirror and the folding sources as ABBA rows of half units with dummies, and GATE leaving the top edge above its diode;
- bias (`layout/bias.py`): one NMOS and one PMOS row, each diode between its copies and shorted dummies at the ends;
- level_shifter (`layout/level_shifter.py`): the thick-oxide inverter inside ThickGateOx and the thin-oxide one outside it, each PMOS in a well of its own on VDDL, with a VDDA rail for the level above to strap;
- up_shifter (`layout/up_shifter.py`): eleven thick-oxide devices under one ThickGateOx, the cross-coupled latch, its output inverter and the VDDL-off detector in columns between the VSS and VDDA rails, with a VDDL line across.

The top, `ca_channel`, is drawn by `layout/top.py` from the same blocks. we_ota fills the bottom, turned about its vertical axis so that its inputs face the pins at the left edge; the core stands over it, turned about its horizontal axis, so that the ramp capacitor lies along the top edge and the mirror's GATE and WE landings open onto the empty corner left of the mirror, where pstat_ota sits. The bias cell sits at the bottom right beside IBIAS's pin, and the level shifter and the up-shifter right of the core beside EN's and PULSE's pins, inside a substrate guard ring, some 130 um from GATE, WE and the set-points and 40 um from the ramp capacitor. Every net between the blocks is drawn as an explicit path: Metal3 columns at the left edge and right of we_ota, Metal4 tracks in the 13 um channel between we_ota and the core, and Metal5 down into the core for V1, V2 and IBCORE, whose landings lie inside it. WE leaves its pin as two lines, the force line to the mirror and the sense line to we_ota's input. VSS and VDDA run on Metal5 straps at the left edge and beside the bias cell, and VDDA crosses the channel on Metal2 from we_ota's rail to the core's.

The channel's pins are below. EN is a VDDL-level input: the up-shifter (a cross-coupled latch on VDDA, set by EN and reset by a detector of VDDL's absence) drives the core's EN, so that the channel stops and rests at its idle current whenever EN is low or VDDL is off while VDDA stays on. The input draws no current at DC; at each falling edge it sinks the latch's node, some tens of uA for a few ns.

| Pin | Level | Function |
|---|---|---|
| VDDA, VDDL, VSS | supplies | 3.0 to 3.6 V, 1.08 to 1.32 V, common ground |
| WE, RE, CE | VDDA | working electrode (held at VWE_SET), reference sense (held at VRE_SET), counter electrode drive |
| VRE_SET, VWE_SET | analog inputs | cell set-points, 1.30 V and 1.95 V |
| V1, V2 | analog inputs | comparator thresholds, 1.50 V and 0.50 V, from reference buffers |
| IBIAS | current input | 1.0 uA sourced from VDDA into the pin |
| EN | digital input, VDDL | high runs the converter; low, or VDDL off, holds RAMP at V2 |
| PULSE | digital output, VDDL | one pulse a period, to the counter |

The pins lie on the boundary in the order of `ca_channel`'s subcircuit, counter-clockwise from the top right corner: VDDA, VDDL and VSS on the top edge, WE to V2 down the left edge, IBIAS on the bottom edge, and EN and PULSE up the right edge.

## 2. Results

The datasheet, `doc/datasheet.md`, holds every figure with its view and its run; `make datasheet` writes it from the last sign-off runs and the records. The table below gives each row of the specification, and the project's own rows, with its figures. The View column says where a figure comes from, as the configuration that ran it sets it. Every leaf of the channel is drawn, so "extracted" figures come from benches that simulate the core, bias, pstat_ota, we_ota, level_shifter and up_shifter from their own extracted netlists (capacitance only), with the estimated capacitors of `wire_loads` in `ip/ca_channel.sp` on the nets between them (GATE 100 fF, OUT 20 fF, ENA 30 fF, IBCORE 30 fF and 50 fF on each bias line): these are the runs of `signoff/asapulse.toml`, whose benches instantiate `ca_channel_est` or `ca_channel_split`. "Extracted top" figures come from the drawn top extracted whole (`signoff/channel.toml`), where the nets between the blocks carry their drawn capacitance and every coupling that extraction finds; the datasheet compares each estimated wire load with the extracted one. ngspice's `cshunt` still gives every node 10 fF, on top of its extracted capacitance, as a margin and as the floor of node capacitance that the comparator's regenerative stage needs to converge. "Model" figures come from the Verilog-A model with its parameters from block runs on the extracted channel. The counter's rows come from its RTL (driven by a behavioural model of PULSE), its gate netlist and its routed layout. EN is driven from the VDDL domain in every bench of the channel, through a 10 kohm driver into the up-shifter. Every row's run is `signoff run signoff/asapulse.toml` of 2026-12-24 (SIGNOFF OPEN), except core_linearity_40n and core_stretch_10n, whose run is `signoff run signoff/core.toml` of the same day (SIGNOFF PASS, with the level shifter, the comparator's load in core_tb, listed and extracted there too, and with two crossings of the ranges, ss at 3.0 V and 85 C with bcs passives and ff at 3.6 V and 0 C with wcs passives, as corners beside the locked ones), the rows marked "top", whose run is `signoff run signoff/channel.toml` of the same day (SIGNOFF PASS), and the rows marked "block alone", whose run is `signoff run signoff/blocks.toml` of the same day (SIGNOFF PASS): each block on a bench of its own, the potentiostat amplifier on the electrode with WE held ideally, the WE amplifier into a replica of the mirror's input and the electrode with RE and CE held ideally, the bias cell into one unit of each kind, the level shifter into 15 fF and the up-shifter into a copy of the core's EN inverter and 30 fF. These runs are those of `.ci/run` on a fresh clone with an empty HOME.

| Row | Limit | typ | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| linearity_full_scale | at most 1.5% of the 1 uA value | 0.016 | 0.029 | 0.0051 | extracted | met |
| linearity_40n | at most 3% of reading | 0.160 | 0.387 | 0.128 | extracted | met |
| top_linearity_40n (top, project) | at most 1% of reading | 0.157 | 0.384 | 0.133 | extracted top | met (0.457 at ss, 3.0 V, 85 C, bcs and 0.527 at ff, 3.6 V, 0 C, wcs) |
| top_linearity_full_scale (top, project) | at most 1.5% of the 1 uA value | 0.016 | 0.029 | 0.0053 | extracted top | met |
| core_linearity_40n (core alone) | at most 3% of reading | 0.156 | 0.386 | 0.139 | extracted | met (0.456 and 0.518 at the two crossings) |
| core_stretch_10n (core alone, project) | at most 2% of reading, locked corners and two crossings | 0.410 | 1.29 | 0.717 | extracted | met (1.86 at ss, 3.0 V, 85 C, bcs and at ff, 3.6 V, 0 C, wcs) |
| linearity_10n (stretch) | at most 2% of reading | 0.427 | 1.29 | 0.671 | extracted | met, gates nothing |
| linearity_10n_held (project) | at most 2% of reading | 0.427 | 1.29 | 0.671 | extracted | met |
| linearity_40n_cancelled (project) | at most 1% of reading | 0.160 | 0.387 | 0.128 | extracted | met |
| dead_time_budget (project) | -90 to +90 ns | 23.0 | 7.3 | 44.6 | extracted | met |
| period_1u | at least 2 us | 15.65 | 17.16 | 14.18 | extracted | met |
| gain_typ | -10 to +10% (typ only) | -4.16 | -12.56 (not judged) | +5.81 (not judged) | extracted | met |
| cell_voltage | at most 20 mV | 0.12 | 0.08 | 0.27 | extracted | met |
| cell_voltage_mismatch | at most 20 mV, every sample | 0.12 to 6.95 over 30 samples | | | extracted | met |
| ratio_40n | -5 to +5%, mean and 3 sigma | -1.71 to +1.90 | | | extracted | met |
| ratio_1u | -5 to +5%, mean and 3 sigma | -0.50 to +0.58 | | | extracted | met |
| pstat_phase_margin | at least 45 deg | 103.4 to 107.8 | 103.8 to 108.8 | 102.9 to 106.4 | extracted | met |
| we_phase_margin | at least 45 deg | 51.8 to 105.4 | 49.8 to 108.5 | 61.3 to 96.9 | extracted | met |
| we_phase_margin_10n (project) | at least 45 deg | 72.5 to 83.9 | 63.8 to 84.1 | 51.6 to 79.8 | extracted | met |
| loop_order (project) | potentiostat's crossing at least 3 times the WE loop's | 6.57 or more | 5.77 or more | 8.17 or more | extracted | met |
| we_ota_out_10n (project) | at least 0.45 V | 0.605 | 0.677 | 0.497 | extracted | met |
| supply_step (project) | at most 1% | 0.416 | 0.214 | 0.340 | extracted | met |
| first_period_40n | at most 2 nominal periods | 1.043 | 1.145 | 0.943 | extracted | met |
| first_period_1u | at most 2 nominal periods | 1.044 | 1.144 | 0.945 | extracted | met |
| top_first_period_1u (top, project) | at most 2 nominal periods, EN from VDDL | 1.044 | 1.145 | 0.946 | extracted top | met |
| vddl_off_idle (project) | VDDA current with VDDL lost at most 1.001 times the idle current | 1.000002 | 1.000001 | 0.99998 | extracted | met |
| vddl_off_ramp (project) | RAMP within 1 mV of its idle level | 0 | 0 | 0 | extracted | met |
| vddl_off_ran (project) | RAMP's peak before VDDL falls at least 1.4 V | 1.520 | 1.518 | 1.524 | extracted | met |
| power | at most 170 uW (typ only) | 82.9 | | | extracted | met |
| model_agreement | at most 2% at 500 nA (typ only) | 0.034 | | | model against the extracted channel | met |
| model_agreement_40n, model_agreement_1u (project) | at most 2% (typ only) | 0.059, 0.024 | | | model against the extracted channel | met |
| model_linearity_40n (project) | at most 3% of reading (typ only) | 0.217 | | | model | met |
| model_dead_time (project) | -90 to +90 ns (typ only) | 15.5 | | | model | met |
| counter_bench | 0 failures | 0 | | | RTL, behavioural PULSE | met |
| counter_reset | 0 unknown outputs | 0 | | | RTL and gate netlist | met |
| counter_routing | 0 violations | 0 | | | routed counter | met |
| counter_slack_slow, counter_slack_fast | at least 0 ns, 5% derate | 0.268 (slow library), 0.115 (fast library) | | | routed counter, extracted parasitics | met |
| counter_count_1u (project) | count within 2 cycles of the PULSE period | 0.14 | 0.035 | 0.62 | extracted, RTL in d_cosim | met |
| lower_trip_margin (project) | above V2, every sample | 19.4 to 33.9 mV over 30 samples | | | extracted | met |
| lower_trip_margin_3sigma (project) | mean less 3 sigma above V2 | 15.0 mV | | | extracted | met |
| oscillator_runs (project) | 10 to 20 us at 1 uA, every sample | 15.56 to 15.78 over 30 samples | | | extracted | met |
| oscillator_runs_3u (project) | 3.33 to 6.67 us at 3 uA, every sample | 5.17 to 5.23 over 30 samples | | | extracted | met |
| reset_ends_1u, reset_ends_3u (project) | reset at most 150 ns, every sample | 62.0 to 76.2 and 62.0 to 76.7 ns over 30 samples | | | extracted | met |
| startup_settle (project) | at most 500 us | 243 | 285 | 247 | extracted | met |
| startup_period (project) | 12 to 18 us | 15.55 | 17.08 | 14.07 | extracted | met |
| startup_cell_voltage (project) | at most 20 mV | 3.99 | 4.11 | 2.60 | extracted | met |
| ramp_above_v2 (project) | at least 0.5 V | 0.499994 | 0.499997 | 0.499998 | extracted | unmet, out of reach, pending |
| bias_nunit, bias_punit (block alone) | -5 to +5% of IBIAS | 2.40, 1.74 | 1.82, 1.32 | 3.15, 2.32 | extracted | met |
| bias_ibcore (block alone) | -5 to +5% of IBIAS | 0.72 | 0.08 | 1.65 | extracted | met |
| pstat_ota_phase_margin (block alone) | at least 45 deg | 104.5 to 104.8 | 104.9 to 105.1 | 103.9 to 104.3 | extracted | met |
| pstat_ota_dc_error (block alone) | at most 1 mV | 0.0018 | 0.0014 | 0.0040 | extracted | met |
| we_ota_phase_margin (block alone) | at least 45 deg | 54.9 to 120.4 | 52.7 to 120.0 | 52.6 to 108.7 | extracted | met |
| we_ota_dc_error (block alone) | at most 1 mV | 0.021 | 0.019 | 0.029 | extracted | met |
| level_shifter_delay (block alone) | at most 5 ns at VDDL 1.08 V | 1.32 | 1.53 | 1.18 | extracted | met |
| level_shifter_static (block alone) | at most 20 nA | 0.11 | 0.006 | 7.8 | extracted | met |
| up_shifter_delay (block alone) | at most 10 ns at VDDL 1.08 V, VDDA 3.6 V | 4.36 | 5.93 | 3.76 | extracted | met |
| up_shifter_static (block alone) | at most 20 nA at VDDL 1.08 V, VDDA 3.6 V | 0.060 | 0.0014 | 3.93 | extracted | met |
| up_shifter_vddl_off (block alone) | OUT at most 0.1 V 20 us after VDDL falls with IN high | 3.4e-9 | 3.3e-9 | 1.1e-7 | extracted | met |

The loop rows give the range over Cdl of 400 pF, 2 nF and 10 nF and WE currents of 40 nA and 1 uA (10 nA for the project row). The mismatch rows are 30 fixed-seed samples at typ. we_ota's output, the gate of its V-I NMOS, is 1.32, 1.37 and 1.28 V at 1 uA and 0.605, 0.677 and 0.497 V at 10 nA at typ, slow and fast. The gain error's parts are in `doc/gain_error.md`, and the review findings with their runs in `doc/design_review.rst`.

The mirror's gate is referred to VDDA: we_ota's folded output sets the current of a V-I NMOS into a PMOS diode from VDDA at three times the mirror's current density, whose gate is GATE, so a step of VDDA moves GATE with the mirror's sources and the copy stays where the WE loop set it. A 100 mV step of VDDA in 1 us moves no period by more than 0.42% (supply_step), against 8.9 to 9.3% with the source follower that drove GATE before; what still reaches the ramp comes through the potentiostat, whose RE moves about 1.9 mV a volt of VDDA at 100 kHz at typ, which the WE loop answers through Cdl. The diode's pole and the V-I stage cost the WE loop some 8 degrees at its highest crossing (49.8 degrees at worst on the extracted blocks, slow, 400 pF, 1 uA), and a fourth Cz unit holds 51.6 degrees at 10 nA (note on the gate drive's margin). With the lead open, WE now rises only to about 2.3 V, where the loop turns the mirror off.

The dead time td (the comparator's delay at V1, the reset and its release: about 143 to 182 ns on the extracted core over the corners and crossings, the remaining dead time plus RL C, calculated) is cancelled by the lead resistor RL, rppd (27.5 um) and four rsil units (33 um) in series, 8.98 kohm at typ: the comparator trips RL C early, 137 ns at typ (model bench's block run). td grows about 1800 ppm/K and RL C spreads with the resistors' and the MIM's corners, so the cancellation is decided at the crossings of the ranges where the two part most: with RL all rppd the stretch figure was 2.30% at ss, 3.0 V, 85 C with bcs passives. A fifth of RL in rsil (+3100 ppm/K) makes RL C grow with temperature too, and core_tb now gives 1.86% at that crossing and at ff, 3.6 V, 0 C with wcs passives, the two that decide it, which `signoff/core.toml` runs as corners beside the locked ones (project row core_stretch_10n), and 0.54 to 1.83% at the crossings record's other five (note on holding the dead time over temperature). What is left, td - RL C, is the intercept of T against 1/I: 23.0, 7.3 and 44.6 ns at typ, slow and fast in the channel. RL C sits a little below td on purpose: core_tb's dead time at each current (the period less the fitted line's 1/I part) runs 15, 43, 36, 21 and 3 ns at 40, 100, 250, 500 nA and 1 uA at typ, because the comparator's delay grows as the ramp slows, and that bend, left alone, would lift the 10 nA point above the stretch row's line. RAMP, the capacitor's plate, is where each ramp's start is read. The release by EN no longer dips below V2: the RSTB dummy is two thirds of the reset switch, and RST is driven by an inverter from RSTB, so that the dummy always acts first. ramp_above_v2 still misses by 2 to 6 uV (0.499994, 0.499997 and 0.499998 V at typ, slow and fast), at the end of a steady reset at 10 nA, where V2's own pin falls with the plate while the comparator's input draws a few tens of nA near the lower trip; after three attempts on the present circuit it is marked out of reach (review findings D6 and F2) and stays in `signoff/pending`.

The model's parameters (mirror ratio, capacitance, RL and its bypass, both trip points, the comparator's delays, the reset time and the cell voltage's error) come from short runs of the extracted core and of the channel at DC at the same corner; the comparator's delays and the reset time are taken on one ramp of the core alone at 1 uA into CIN. The model bench then compares the model with the whole transistor channel at 40 nA, 500 nA and 1 uA: 0.015, 0.0058 and 0.018% at typ. The model leaves out the loops (WE is held at 1.95 V through 1 ohm and V_WE - V_RE is a constant), the supply (nothing depends on VDDA but EN's threshold), the mirror's compliance and an open lead. The model's planted fault, the reset switch drawn at a tenth of its width in both schematic and layout, raises the model's dead time from 20 to 204 ns (extracted channel, typ) and is caught by model_dead_time; its linearity at 40 nA, 2.2%, no longer reaches model_linearity_40n's 3% now that RL C cancels the designed dead time (note on the model's reset-switch fault after the cancellation).

The period counter (`rtl/period_counter.sv`) is 178 cells and 3,023 um2 of cell area after the kit's stock OpenROAD flow at 32 MHz, with no routing violation. Its self-checking bench counts 10 nA, 40 nA and 1 uA over one and sixteen periods to within one clock cycle, saturates with overflow, holds its result, and restarts cleanly after EN was low. In channel_counter the transistor channel drives the counter in Icarus through d_cosim on a 32 MHz clock, and the count over one period at 1 uA (499, 547 and 452 cycles at typ, slow and fast) lies within 0.47 cycles of the PULSE period of the same run. The logic fault (saturation read one bit short) is caught by counter_bench.

The drawn core is 27,409 um2 (243.7 by 112.5 um), most of it the four 50 by 50 um MIM units of the 15 pF ramp capacitor. DRC with the kit's KLayout deck finds no error and LVS matches 109 devices and 9 ports. The layout fault, one mirror unit drawn 9 um long in place of 10 um, is caught by LVS because the shortened unit no longer reaches the next unit of its series string, so the extraction finds that string open, not a device of another size. A picture of the layout is `doc/core_layout.png`.

![Core layout](doc/core_layout.png)

The five blocks beside the core are drawn and checked by `signoff run signoff/blocks.toml` (SIGNOFF PASS, 2026-12-24): DRC finds no error in any of them and LVS matches each. we_ota is 65,473 um2 (235.6 by 277.9 um), nearly all of it the sixteen 57.5 um MIM units of Cz (80 pF; one MIM may not exceed 5,625 um2, so the schematic gives each 20 pF as four units, note on Cz's MIM size); pstat_ota is 3,153 um2 (68.3 by 46.2 um), more than half of it the 2.5 pF Ahuja MIM; bias is 707 um2 (32.0 by 22.1 um), level_shifter 61 um2 (5.8 by 10.5 um) and up_shifter 110 um2 (11.6 by 9.5 um). Their extracted wiring is 667.6, 104.7, 66.0, 5.3 and 12.4 fF. Each holds its own rows at every corner on its extracted netlist (the rows marked "block alone" above). The layout fault, one 5 um unit of the potentiostat pair's INP device drawn 4.5 um wide, is caught by LVS (XPIR 9.5 um wide against 10 um). The extracted we_ota's AC runs need ngspice's pivot ratio raised to 1e-2, because the rhigh bodies of Rz come out of the extraction as floating conductors (note on the extracted Rz's AC solution); `signoff/asapulse.toml` and `signoff/channel.toml` set it too.

![bias layout](doc/bias_layout.png) ![pstat_ota layout](doc/pstat_ota_layout.png)

![we_ota layout](doc/we_ota_layout.png) ![level_shifter layout](doc/level_shifter_layout.png) ![up_shifter layout](doc/up_shifter_layout.png)

The up-shifter has no thin-oxide device and no well on VDDL: the latch's second pull-down has its gate on VDDL and its source on EN, so it stands in for an inverter on VDDL. Its VDDL-off detector (two NMOS diodes and a PMOS gated by VDDL, against an NMOS gated by VDDL) passes at most 3.9 nA while VDDL is on (fast, VDDL 1.08 V, VDDA 3.6 V) and resets the latch within 4 us of VDDL falling at every corner; a latch held only by a leakage imbalance took 5.3 s at slow (notes on the leakage latch, the short stack and the detector's release). With VDDL lost while the channel runs at 1 uA, the channel draws its idle current again (within 0.002%) and holds RAMP at its idle level (vddl_off), at the three corners and at six crossings of the ranges (ss at 3.0 V and 85 C with either passives, ff at 3.0 V and 85 C, ff at 3.6 V and 0 C with either passives, ss at 3.0 V and 0 C with bcs passives; `signoff sim records/records.toml vddl_off`, 2026-12-24).

The top is 129,967 um2, 318.1 by 408.6 um (an aspect of 0.78, width over height), and checked by `signoff run signoff/channel.toml` (SIGNOFF PASS, 2026-12-24): DRC finds no error, LVS matches 172 devices and the 13 ports of `ca_channel`, and the lef check finds the LEF that Magic writes from the GDS (`make lef`) true of the layout: its size, 13 pins each on its own net's metal, and no metal under neither a PIN nor an OBS. The extracted top carries 1,733 fF of wiring. Its rows, the linearity at 40 nA and over the line and the first period at 1 uA, hold at every corner on the top extracted whole, the linearity at 40 nA within 0.005 points (% of reading) and the first period within 0.001 nominal periods of the same figures on the blocks' own extractions with the estimated wires; run once at the two crossings that decide the dead time's cancellation (ss at 3.0 V and 85 C with bcs passives, ff at 3.6 V and 0 C with wcs passives; `signoff sim` of a scratch configuration that adds them to `signoff/channel.toml`), the linearity at 40 nA is 0.457 and 0.527% and the first period 0.949 and 1.140 nominal periods. The datasheet sets each estimated wire load beside the extracted one: GATE's drawn wiring is 6.6 fF against 100 fF estimated, while each bias line carries 78 to 86 fF against 50 fF, most of it coupling to the next bias line along their shared 270 um route, which costs them nothing at DC. The layout fault, GATE's channel track drawn without its via up into the column that climbs to the mirror, is caught by LVS (GATE in two pieces). signoff runs no antenna rules, so `make antenna` runs the kit's KLayout antenna deck on the top as the stand-in, which CI runs too: it finds no violation; `signoff/pending` keeps the item open with a reason that starts with 'tool:'.

![Channel top](doc/ca_channel_layout.png)

Records made outside CI are written under `doc/records/` by their make targets, each with its run, and summarised below. Every record was run on 2026-12-24 with every block extracted from its layout and the estimated wires between them; none runs on the drawn top. After the lead resistor took its rsil units and RST its inverter, the records of the crossings, the overload, the open WE, the short, the model sweep and conditions, the power by block, the noise and the supply were rerun on the same day; the fixture, psrr and loop-curve records are from the runs before that change, which touched the core's lead resistor and reset drive and none of the loops' small-signal path. Since then EN has come from VDDL through the up-shifter: the power by block was rerun with it (the up-shifter's own meter reads 2.2 pA, 0.04 pA and 0.54 nA at typ, slow and fast); the other records were not rerun, and are from the channel without the up-shifter, EN driving the core's VDDA-level input directly, which changes when each run's converter starts and nothing of its steady figures.

| Record | Result |
|---|---|
| WE loop on the electrical test fixture (`make we_fixture`) | the pad alone oscillates; 1 kohm in series with at least 1 nF keeps 45 degrees at every corner and current, a bare capacitor needs 2.2 nF |
| Crossings of the ranges (`make crossings`) | pstat_loop, we_loop and core_tb at ss and ff, 3.0 V, 85 C; ff, 3.6 V, 0 C; ss, 3.0 V, 85 C with bcs passives; ff, 3.6 V, 0 C with wcs passives; ss, 3.0 V, 0 C with wcs passives (slow); and ss and ff with the opposite passives at 0 and 85 C: the stretch figure (10 nA to 1 uA) is 1.86% or less at every crossing, linearity at 40 nA 0.53% of reading or less, and the remaining dead time lies between -19 and 67 ns; every loop keeps 49.6 degrees or more (the WE loop at ss, 3.0 V, 85 C with bcs passives, 10 nF, 10 nA) and the potentiostat crosses at least 5.7 times above the WE loop |
| 3 uA into WE (`make overload`) | WE stays within 7.1 mV of 1.95 V, the oscillator runs at the higher rate (17 to 20 pulses in the 100 us of the overload), and the period is back within 1% 22.8 to 39.5 us after the overload ends |
| WE open (`make open`) | with only the 2 pF pad left on WE the mirror charges the pad, WE rises to 2.24 to 2.29 V, below VDDA, and the WE loop turns the mirror off; the ramp stops and PULSE gives no pulse during the fault, so the counter's overflow is the only sign; the period is back within 1% 41 to 59 us after WE is reconnected |
| WE shorted to CE (`make short`) | WE is pulled to CE (0.57 to 0.58 V); the oscillator runs at a high rate during the short (36 to 53 pulses in its 100 us), never stalled in a reset; the pin current peaks at 3.4 to 3.5 mA while the pads and the double layer discharge through the 10 ohm short and settles near 6 to 7.4 uA; the period is back within 1% 258, 285 and 876 us after the short is removed at typ, slow and fast, as the double layer relaxes (run to 1.5 ms) |
| Model from 10 nA to 3 uA (`make model_sweep`) | 35 points at typ; on the stretch row's line (10 nA to 1 uA) the model's largest deviation is 0.69% of reading, against 0.43% on the transistors; the deviation of each point from the five-point line (40 nA to 1 uA) is in the record's table (model) |
| Model across temperature and supply (`make model_pvt`) | 0, 27 and 85 C at 3.0, 3.3 and 3.6 V, typ process: the model agrees with the transistors within 0.075% at 40 nA, 0.059% at 500 nA and 0.042% at 1 uA at every point, and its dead time lies between 10 and 30 ns (model against the extracted channel) |
| Power by block (`make power_blocks`) | at 1 uA and typ: bias and pstat_ota 13.4 uW each, we_ota 16.4 uW (its gate diode carries 3 uA), the core 39.7 uW, 82.9 uW in all |
| Noise (`make noise`) | an estimate from `.noise`, since ngspice has no periodic noise analysis: 0.40 to 0.52% of reading rms over one period, nearly all from the two OTAs, and 0.04% over sixteen periods |
| Supply (`make supply`) | the period at 1 uA moves by -0.127 to -0.137% per volt of VDDA; a 100 mV step in 1 us moves a period by at most 0.41% (8.9 to 9.3% with the follower that drove GATE before), and no period leaves 1% |
| Currents against VDDA (`make psrr`) | small signal, 10 Hz to 1 MHz, both loops closed: at 1 uA the RAMP current moves by 0.01 to 0.08 nA per volt at 10 Hz, 1 to 7 nA/V at 1 kHz and 293 to 401 nA/V at 100 kHz, most of it through the potentiostat, whose RE moves 1.8 to 2.3 mV a volt at 100 kHz (1.3 to 1.7 mV with the OTAs on the schematic) |
| Loop gain curves (`make loop_curves`) | the curves of the datasheet's stability plot; their margins are the sign-off run's to the digits printed (extracted) |

Nothing latched in any of these runs. Every record's figures are on the extracted blocks, with the estimated wires of `wire_loads` between them, except the model's, which are the model's own.

## 3. Use

Draw the core, the blocks and the top (writes `build/layout/CELL.gds` for each; every bench then simulates their extracted netlists; `make core` draws the core alone and `make top` the top alone), then write the top's LEF with Magic (`build/lef/ca_channel.lef`) and run the kit's KLayout antenna deck on the top, which prints each violation and their count (signoff runs no antenna rules):

```
make layout
make lef
make antenna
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

`make signoff` runs every configuration in `signoff/`, as CI does. The records outside CI are `make we_fixture`, `make crossings`, `make overload`, `make open`, `make short`, `make model_sweep`, `make model_pvt`, `make power_blocks`, `make noise`, `make supply`, `make psrr` and `make loop_curves`; each writes its table under `doc/records/` and exits non-zero when a run printed no figure, which its table then lists. `make doc/core_layout.png` and `make layout_pngs` render the layouts' pictures, the top's among them (`doc/ca_channel_layout.png`).

## 4. Required tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI and XSPICE's d_cosim | every bench |
| OpenVAF | compiles the Verilog-A model |
| Icarus Verilog 13 | the counter's benches, and the counter inside ngspice through d_cosim |
| Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME` | the counter's synthesis, layout and timing |
| the IHP SG13G2 kit under `$PDK_ROOT` | device models |
| signoff | the project's sign-off |
| Python 3 with numpy, pytest, gdstk and matplotlib | measurement, its tests, the layout scripts and the datasheet's plots (`requirements.txt`) |
| KLayout with the kit's PCell library | the kit's devices for the layouts, their pictures, and (through signoff) DRC |
| Magic and Netgen | extraction and LVS, run by signoff; Magic also writes the top's LEF (`make lef`) |

`signoff` is the project's sign-off tool and must be installed. It runs the benches at the typical, slow and fast corners and a fixed-seed mismatch run, and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## 5. Files

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: bias, pstat_ota, we_ota, mirror, integrator, comparator, core_bias, core, level_shifter, up_shifter, and ca_channel (the drawn top, and the blocks with the estimated wire loads between them that the runs of `signoff/asapulse.toml` simulate) |
| `layout/` | the gdstk scripts of the core (`core.py`, with its parts mirror, integrator, comparator and core_bias), of the blocks (bias, pstat_ota, we_ota, level_shifter, up_shifter) and of the top (`top.py`), their shared layers, shapes and rows (`draw.py`, `rows.py`), the PCell wrapper run in KLayout, the layouts' picture script and Magic's LEF script (`lef.tcl`) |
| `benches/` | ngspice decks (channel, mirror_mc, comparator_mc, startup, supply_step, vddl_off, pstat_loop, we_loop, core_tb, channel_counter, channel_top on the drawn top, the model's block runs, the blocks' own benches bias_tb, pstat_ota_tb, we_ota_tb, level_shifter_tb and up_shifter_tb, and the recorded we_fixture, electrode_fault, power_blocks, noise, supply, psrr and loop curves), their shared control blocks, the electrode model and the counter's d_cosim wrapper |
| `model/` | the Verilog-A model of the channel |
| `rtl/`, `tb/` | the period counter in SystemVerilog, its self-checking testbench and its reset test |
| `flow/` | the script, configuration and constraints of the counter's run through the stock OpenROAD flow |
| `asapulse/` | Python measurement: pulse periods, fits and figures, the benches' post scripts, the model bench, the records' runner, the antenna report and the datasheet's generator |
| `tests/` | pytest tests of the measurement; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | sign-off configurations (`asapulse.toml` for the channel on its blocks' own extractions, `channel.toml` for the drawn top extracted whole with its LEF, `core.toml` for the drawn core, `blocks.toml` for the five drawn blocks, each on its own bench), the locked limits and the pending list |
| `records/` | the configurations of the recorded runs, with the crossing corners and the model's conditions |
| `doc/` | the datasheet (generated by `make datasheet`) and its plots, design review table, gain error note, design failure notes, records and the layouts' pictures |
