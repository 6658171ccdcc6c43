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

The cells are one SPICE subcircuit a file in `ip/`. The signed-off leaf cells are bias, pstat_ota, we_ota, core (mirror, integrator and comparator) and level_shifter, and `ca_channel` is the top.

## 2. Results

The table below gives each row of the specification with its figures from the sign-off run named under the table. All figures come from the schematic (transistors, kit devices and junction areas from the kit's hv models); no figure comes from an extracted layout or from a model yet.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| linearity_full_scale | at most 1.5% of the 1 uA value | 0.085 | 0.083 | 0.094 | met |
| linearity_40n | at most 3% of reading | 1.37 | 1.34 | 1.52 | met |
| linearity_10n (stretch) | at most 2% of reading | 4.97 | 4.85 | 5.47 | unmet, gates nothing |
| period_1u | at least 2 us | 15.50 | 17.06 | 14.00 | met |
| gain_typ | -10 to +10% (typ only) | -3.24 | -12.09 (not judged) | +7.10 (not judged) | met |
| cell_voltage | at most 20 mV | 0.14 | 0.08 | 0.31 | met |
| cell_voltage_mismatch | at most 20 mV, every sample | 0.10 to 9.04 over 30 samples | | | met |
| ratio_40n | -5 to +5%, mean and 3 sigma | -1.90 to +1.92 | | | met |
| ratio_1u | -5 to +5%, mean and 3 sigma | -0.61 to +0.62 | | | met |
| pstat_phase_margin | at least 45 deg | 105.8 to 113.7 | 106.4 to 116.1 | 104.9 to 111.0 | met |
| we_phase_margin | at least 45 deg | 66.5 to 108.8 | 63.9 to 116.9 | 53.8 to 95.1 | met |
| first_period_40n | at most 2 periods | 1.001 | 1.001 | 1.002 | met |
| first_period_1u | at most 2 periods | 1.001 | 1.001 | 1.002 | met |
| power | at most 170 uW (typ only) | 67.9 | 60.8 (not judged) | 75.4 (not judged) | met |
| model_agreement | at most 2% (typ only) | | | | pending: the model is not built yet |
| counter_bench, counter_reset, counter_routing, counter_slack_slow, counter_slack_fast | 0 failures, 0 unknown outputs, 0 violations, slack at least 0 ns | | | | pending: the counter is not built yet |

The loop rows give the range over Cdl of 400 pF, 2 nF and 10 nF and WE currents of 40 nA and 1 uA; the worst WE-loop margin crosses at 0.7 kHz (fast, 40 nA, 10 nF). The mismatch rows are 30 fixed-seed samples at typ. Other figures of the channel bench at typ, slow and fast: the dead time td is 101, 107 and 103 ns, the lowest RAMP of a steady period 0.4988, 0.4991 and 0.4984 V, and we_ota's output at 1 uA 1.38, 0.93 and 1.87 V.

Run: `signoff run signoff/asapulse.toml` on 2026-12-22, SIGNOFF OPEN, every figure on the schematic.

## 3. Use

Simulate the whole channel at one corner (typ, slow or fast), from its DC operating point at 10, 40, 100, 250, 500 nA and 1 uA:

```
make sim CORNER=typ
```

Run the measurement tests:

```
make test
```

`make signoff` runs every configuration in `signoff/`, as CI does.

## 4. Required tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every bench |
| the IHP SG13G2 kit under `$PDK_ROOT` | device models |
| signoff | the project's sign-off |
| Python 3 with numpy and pytest | measurement and its tests (`requirements.txt`) |

`signoff` is the project's sign-off tool and must be installed. It runs the benches at the typical, slow and fast corners and a fixed-seed mismatch run, and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which CI prints.

## 5. Files

| Folder | Contents |
|---|---|
| `ip/` | one subcircuit a file: bias, pstat_ota, we_ota, mirror, integrator, comparator, core, level_shifter, ca_channel |
| `benches/` | ngspice decks (channel, mirror_mc, pstat_loop, we_loop) and the electrode model |
| `asapulse/` | Python measurement: pulse periods, fits and figures, and the benches' post scripts |
| `tests/` | pytest tests of the measurement; `tests/cases/` holds the inputs the project writes, `tests/faults/` the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design failure notes |
