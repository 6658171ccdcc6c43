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

The table below gives each row of the specification with the figure of the sign-off run named in its last column. All figures come from the schematic (transistors, kit devices and junction areas from the kit's hv models); no figure comes from an extracted layout or from a model yet.

RESULTS_TABLE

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
