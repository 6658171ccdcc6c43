Design review of the CA channel
===============================

The plan was reviewed before any circuit existed, by reading and hand calculation. Ten findings (R1 to R10) were folded into the plan, and a second review raised four more cases (S1 to S4). A third review was held on the first transistor cut (C1 to C6), a fourth on the drawn core, the model and the counter (D1 to D9), a fifth on the plan's section 14 before it was built (E1 to E3), and a sixth on the landed dead-time cancellation (F1 to F5). The tables below give, for each, the failing case, its severity, the fix, the run that covers it, that run's figure and the status.

Run: ``signoff run signoff/asapulse.toml`` (SIGNOFF OPEN) and ``signoff run signoff/core.toml`` (SIGNOFF PASS) on 2026-12-23, with the core extracted from its layout and every other block on the schematic. Once every block was drawn, ``signoff run`` of ``signoff/asapulse.toml`` (SIGNOFF OPEN, only ramp_above_v2 open), ``signoff/core.toml`` and ``signoff/blocks.toml`` (both SIGNOFF PASS) on 2026-12-24, with every block extracted, gave the figures of R2, R3 and E2, and the records rerun on that day those of C3 and E2; the figures of the other findings are from the runs that their sections name. After the lead resistor took its rsil units and RST its inverter (findings F1 and F2), ``signoff run`` of ``signoff/asapulse.toml`` (SIGNOFF OPEN, only ramp_above_v2 open) and ``signoff/core.toml`` (SIGNOFF PASS) on 2026-12-24 on the redrawn core, with every block extracted, gave the figures of R1, R2, C1, D2, D3, D6, E1, E3 and F1 to F5, and the records rerun after it (crossings, overload, short, open, model sweep and conditions, power by block, noise, supply) those that name them. Records are the make targets named in the table, each written under ``doc/records/`` with its own run.

1. First review
---------------

The first review's findings and the runs that show them are listed below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure
     - Status
   * - R1
     - A reset to VSS undershoots V2 by about 0.26 V, a -21% gain error
     - serious
     - One NMOS switch to V2 is reset and precharge (gate OUT OR NOT EN); the comparator's lower trip sits above V2 by an unequal input pair
     - channel; comparator_mc, 30 samples
     - lower trip 19.4 to 33.9 mV above V2's node, mean 25.5 mV, sigma 3.4 mV (7.4 sigma), mean less 3 sigma 15.2 mV; the oscillator runs in all 30 samples (period 15.56 to 15.78 us at 1 uA); td, 159 to 170 ns before the cancellation, now leaves 23.0, 7.3 and 44.6 ns at typ, slow, fast
     - fixed; the dead time is now cancelled by the lead resistor (D2, F1), and RAMP's lowest point is judged by ramp_above_v2 (D6, F2)
   * - R2
     - A single-stage potentiostat needs 23 to 28 mV of input error to sink 1 uA
     - serious
     - Folded cascode with a class-A NMOS output stage that sinks 3 uA at the slow corner
     - channel, every corner; ``make overload``
     - vcell_err_mv 0.12, 0.08, 0.27 at typ, slow, fast (every block extracted); at 3 uA into WE WE stays within 7.1 mV of 1.95 V and the period returns within 1% 22.8 to 39.5 us after the overload ends
     - fixed
   * - R3
     - The WE loop crosses among the follower, mirror and OTA poles, and the loops were not ordered
     - serious
     - Loops ordered and compensated; the order was later reversed (see S3), and the follower later gave way to the VDDA-referred gate drive (see D1 and E2), whose ordering is the project row loop_order
     - pstat_loop, we_loop
     - potentiostat 102.9 deg or more near 0.5 MHz; WE loop 49.8 deg or more at 40 nA and 1 uA; the potentiostat crosses at least 5.77 times above the WE loop (every block extracted)
     - fixed, with the loop order reversed
   * - R4
     - With its well at VDDA the follower's gate must sit near 0.5 V, below a plain NMOS-input stage's reach
     - serious
     - Follower well tied to its source; folded-cascode we_ota. The follower later gave way to a V-I NMOS into a diode from VDDA (see D1), whose gate sits near 0.5 V at 10 nA and rises with the current
     - channel, we_ota_out_1u_v and we_ota_out_10n_v
     - we_ota output at 1 uA 1.32, 1.37, 1.28 V and at 10 nA 0.605, 0.677, 0.497 V at typ, slow, fast (row we_ota_out_10n, at least 0.45 V)
     - fixed
   * - R5
     - A 32 MHz clock in the long transients breaks the CI budget
     - serious
     - The channel bench runs without a clock; CI prints each bench's wall time
     - ``.ci/run``
     - asapulse sign-off 15 minutes and core sign-off under 5 minutes of wall time, run side by side
     - fixed; the clocked channel_counter bench is not built yet
   * - R6
     - L = 30 um is outside the hv models' fitted range
     - minor
     - Three 10 um units in series, parallel strings as separate instances, drawn as a common-centroid array with dummies
     - mirror_mc, 30 samples, extracted core
     - ratio_40n -1.56 to +1.54%, ratio_1u -0.45 to +0.43% (mean and 3 sigma)
     - fixed
   * - R7
     - A RAMP pin adds 2 pF and its leakage to the integrator
     - minor
     - RAMP has no pin; it is labelled in the core's layout for the benches' probes
     - channel and core_tb on the extracted core
     - RAMP carries 56 fF of extracted wiring; gain_err_pct -4.25 at typ
     - fixed
   * - R8
     - The stretch row needs a dead time of 35 ns or less
     - minor
     - None: the row is printed and gates nothing
     - channel, lin_10n_pct
     - 6.58, 6.40, 7.06% of reading at typ, slow, fast
     - unmet as expected; a stretch row, it gates nothing
   * - R9
     - The first period after EN is partial
     - minor
     - The counter counts from one pulse to the next
     - counter_tb; channel_counter, every corner
     - a first period of 0.3 T only starts the count (486 cycles against 485.7); on the transistor channel the count lies 0.13 to 0.81 cycles from the PULSE period
     - fixed
   * - R10
     - 16 periods at 10 nA need 20 bits
     - minor
     - 20-bit count with an overflow flag
     - counter_tb
     - 16 periods at 10 nA count 768,134 cycles without overflow; at 5 nA the count stops at 1,048,575 with overflow
     - fixed

2. Second review
----------------

The second review's cases and what became of them are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure
     - Status
   * - S1
     - Signed linearity and agreement figures held to a maximum only let a large negative error pass
     - serious
     - lin_40n_pct, lin_10n_pct and the model's agreement_pct are absolute values
     - ``tests/test_channel.py`` and ``tests/test_fit.py`` feed a -4.6% deviation at 40 nA; ``tests/test_model.py`` feeds a model 3.3% fast and one 3.2% slow
     - refused by the 3% bound; both signs give a positive agreement figure
     - fixed
   * - S2
     - No row looks at PULSE, so a level shifter that fails at the slow corner passes
     - serious
     - Periods and the first period come from PULSE crossings of VDDL/2; a run without full PULSE swing, or with a pulse count unequal to the RAMP resets, prints no figure
     - channel, every corner, and ``tests/test_channel.py``
     - every period of the channel and core benches is taken from PULSE
     - fixed
   * - S3
     - At 40 nA the potentiostat cannot be the slow loop
     - serious
     - Loop order reversed: the potentiostat is an integrator through its Ahuja capacitor and is the fast loop; the WE loop is slow, with its zero below its lowest crossing
     - pstat_loop, we_loop
     - as R3
     - fixed
   * - S4
     - The counter has no defined restart and counts across a disable
     - serious
     - To be built in: done and count hold until rst_n, each measurement starts with an rst_n pulse, rst_n is held low whenever EN is low, and both sequences are tested
     - counter_tb
     - restart after EN was low and a new rst_n with EN high: each count within one cycle; outputs held at zero while EN is low; a result held over 20 further pulses
     - fixed

3. Review of the first cut
--------------------------

The findings on the first transistor channel, and the runs that show each repair, are listed below.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure
     - Status
   * - C1
     - The first-period figure was divided by the measured period, not the nominal one
     - serious
     - Divided by C (V1 - V2) / I of the nominal current; the post script refuses a run whose RAMP is not within 15 mV (the smallest designed lower trip) of V2 up to EN
     - channel, every corner; ``tests/test_channel.py``
     - first_40n_ratio 1.043, 1.145, 0.943 and first_1u_ratio 1.044, 1.144, 0.945 at typ, slow, fast
     - fixed
   * - C2
     - The WE loop keeps 34.1 deg at 10 nA (fast, 10 nF)
     - serious
     - Rz from 11 to 13.5 Mohm and Cz from 40 to 60 pF; a project row at 10 nA
     - we_loop at 10 nA, 400 pF to 10 nF, every corner
     - 48.6 deg or more (fast, 10 nF, 0.32 kHz)
     - fixed; the note on the WE loop at 10 nA gives the cost
   * - C3
     - The WE loop oscillates with the pad alone on WE
     - serious
     - Not compensated for: from 10 nA into 10 nF to 1 uA into 2 pF the crossing moves by about 2e5, which needs a zero below 10 Hz. The smallest stable WE capacitance and the test fixture are recorded
     - ``make we_fixture``, every corner
     - a bare capacitor needs 2.2 nF (50.1 deg or more); 1 kohm in series with 1 nF keeps 55.7 deg or more at every corner and current, and 470 pF keeps only 42.3 deg (every block extracted)
     - recorded and stated in the datasheet, section 7
   * - C4
     - RAMP went below V2 at the release by EN, whose edge the dummy on OUTB did not see
     - minor
     - The dummy is driven by RSTB, the complement of RST, both from one node; RST through a slow transmission gate so that RSTB leads (since F2 RST is driven by an inverter from RSTB, so that RSTB always leads); EN buffered; ramp_min_v measured from the start of EN's edge and held by a project row
     - channel, every corner
     - 0.49997, 0.49997, 0.49992 V at typ, slow, fast; steady releases 0.2 to 0.6 mV above V2
     - open, taken up by D6 and F2: the release by EN no longer dips on the present core; what remains is the plate's level at the end of a reset at 10 nA, which a plate resting above V2 at that moment, or a lower V2 source resistance (the user's), would repair
   * - C5
     - The comparator's comment claimed that its offset cancels
     - minor
     - Comment corrected: the span is the upper trip less V2. The gain error's parts are given in the note on the gain error
     - channel and comparator_mc at typ
     - at typ: span -2.2%, capacitor and mirror -1.0%, dead time -1.1%, against -4.25% measured
     - fixed
   * - C6
     - The review table's file name
     - minor
     - The table is kept here, in ``doc/design_review.rst``
     - none
     - none
     - fixed

4. Review of the drawn core, the model and the counter
-------------------------------------------------------

Findings D1 to D9. Runs for the dead-time cancellation: ``signoff sim signoff/asapulse.toml channel`` and ``signoff sim signoff/core.toml core_tb`` at typ, slow and fast, ``signoff sim signoff/asapulse.toml comparator_mc`` (30 samples) and ``model`` at typ, all on the redrawn, extracted core, 2026-12-23, and the records named. Runs for the supply rejection (D1, D7, D8 and E2): ``signoff run signoff/asapulse.toml`` of 2026-12-23 (SIGNOFF OPEN, only ramp_above_v2 open) and the records named, all with the VDDA-referred gate drive.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure
     - Status
   * - D1
     - VDDA reaches the mirror current almost in full: a 100 mV step moves a period by 8.9 to 9.3%
     - serious
     - we_ota's folded output, referred to VSS, sets the current of a V-I NMOS (1/8 um) into a PMOS diode from VDDA (one 8/10 um unit, three times the mirror's W/L, at 3 I) whose gate is GATE; the follower is gone, and the mirror's cascode bias was already a PMOS diode from VDDA with its capacitor to VDDA. Project row supply_step (at most 1%, every corner)
     - supply_step, every corner; ``make psrr``; ``make supply``
     - supply_step 0.319, 0.170, 0.358% at typ, slow, fast (8.71% at typ with the follower, the same bench run on the circuit before the change); RAMP current at 100 kHz and 1 uA 243, 273, 209 nA/V (3.62 uA/V at typ with the follower, same bench); period's DC slope -0.12 %/V; what remains comes through the potentiostat, whose RE moves 1.3 to 1.7 mV a volt of VDDA at 100 kHz
     - fixed
   * - D2
     - The dead time (159 to 170 ns) bends the transfer: stretch row 6.4 to 7.1%, linearity at 40 nA 1.76 to 1.95%
     - serious
     - A lead resistor RL (rppd, 34 um, about 8.8 kohm; since F1 rppd 27.5 um and four rsil units of 33 um, about 9.0 kohm) between the mirror and the ramp capacitor: the comparator sees the plate plus I RL, so each ramp trips RL C early. RL is bypassed while the comparator looks for the lower trip (see E1). RL C sits about 25 ns below td at typ, because td falls by some 40 ns from 100 nA to 1 uA (note on centring the lead resistor). Project rows linearity_10n_held (at most 2%), linearity_40n_cancelled (at most 1%) and dead_time_budget (within 90 ns) hold it at every corner
     - channel and core_tb, every corner
     - stretch row 0.43, 1.29, 0.67%; linearity_40n 0.16, 0.39, 0.13% (channel) and 0.16, 0.39, 0.14% (core_tb); remaining td 23.0, 7.3, 44.6 ns at typ, slow, fast; core_tb's td from 40 nA to 1 uA spans 3.2 to 42.8 ns at typ
     - fixed
   * - D3
     - The model's agreement is measured where it was calibrated (500 nA), and the model holds WE with a resistor
     - serious
     - The model carries RL and its bypass with their values from a block run; its timing is taken on one ramp of the core at 1 uA into CIN; the bench compares it with the transistors at 40 nA, 500 nA and 1 uA (project rows model_agreement_40n and model_agreement_1u, at most 2%); the datasheet states what the model leaves out (loops, supply, compliance, open lead)
     - model, typ; ``make model_pvt``
     - agreement 0.057, 0.032 and 0.021% at 40 nA, 500 nA and 1 uA; RL 8.98 kohm, RL C 137 ns
     - fixed
   * - D4
     - The model's 10 nA figure was printed under the wrong line's definition
     - serious
     - The datasheet prints the stretch row's figure (line from 10 nA to 1 uA) and the five-point line's deviation separately, each under its own definition; the README likewise
     - ``make model_sweep``, ``make datasheet``
     - model lin_10n_pct 0.686% at typ (stretch row's line; ``make model_sweep``, 2026-12-24)
     - fixed
   * - D5
     - The pending row ``datasheet_views`` called signoff's label "on the schematic" a tool fault
     - serious
     - Row removed; the datasheet takes each view from the configuration's layout keys, not from signoff's notes, and labels the channel's rows "extracted core, other blocks on the schematic" while only the core is drawn; the README likewise
     - ``make datasheet``; tests of the view rule
     - none
     - fixed
   * - D6
     - ramp_above_v2 has no tolerance against a dip of 0.08 mV
     - minor
     - Marked out of reach in ``signoff/asapulse.toml``, first with three records of attempts on the circuit before the redraw (the notes on the reset switch's charge injection, on the order of the reset's edges and on the bypass's charge), and now with three attempts on the present circuit (the notes on the RSTB dummy's width, on RST driven from RSTB and on the V2 reference switch; see F2); it stays in ``signoff/pending`` with its best figures
     - channel, every corner
     - 0.499994, 0.499997, 0.499999 V at typ, slow, fast, read on the plate (0.49982, 0.49987, 0.49974 V before the three attempts); the release by EN no longer dips, and the lowest point is now at the end of a steady reset at 10 nA
     - out of reach; open: the plate's level at the end of a reset at 10 nA (see F2)
   * - D7
     - The open-WE record cuts the pad too; WE goes above VDDA with the lead open
     - minor
     - The record keeps the 2 pF pad on the pin's side of its cut (past the pin current meter); the datasheet's section on electrode faults and the README state the open lead as simulated. With the VDDA-referred gate drive WE stays below VDDA at no cost: the mirror charges the pad, WE rises, and the WE loop turns the mirror off
     - ``make open``, every corner
     - WE up to 2.24, 2.23, 2.28 V at typ, slow, fast (3.64, 3.35, 3.91 V with the follower); no pulse during the fault; back within 1% 23 to 59 us after
     - fixed
   * - D8
     - The counter's comment says PULSE is shorter than a clock cycle
     - minor
     - The counter's comment gives PULSE's width as the reset's, about 70 ns or two clock cycles, and the datasheet's sentence gives the reset time from comparator_mc
     - none (a comment)
     - none
     - fixed
   * - D9
     - The README did not say how the layout fault is caught
     - minor
     - The README says it: the 9 um mirror unit no longer joins its string, so LVS finds an open string, not a device of another size
     - ``signoff run signoff/core.toml``, faults
     - none
     - fixed

5. Review of the plan's section 14
----------------------------------

Findings E1 to E3, on the plan before it was built.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure
     - Status
   * - E1
     - With RL in series the reset stalls on a shorted electrode: the comparator would see V2 plus I (RL + switch + 100 ohm), 77 to 96 mV at 6 to 9 uA
     - serious
     - A 12 um NMOS bypass across RL, driven by BYP (the reference select, buffered), on while the comparator looks for the lower trip; it turns off just before the reset switch, and a full-size dummy on the plate, driven by BYPB, takes back its charge (note on the bypass's charge). Project rows reset_ends_1u, reset_ends_3u (at most 150 ns) and oscillator_runs_3u (3.33 to 6.67 us), every mismatch sample
     - comparator_mc, 30 samples; ``make overload``, ``make short``, every corner
     - reset 62.0 to 76.2 ns at 1 uA and 62.0 to 76.7 ns at 3 uA, period at 3 uA 5.17 to 5.23 us over 30 samples (``signoff run signoff/asapulse.toml``, 2026-12-24, redrawn core); overload: 17 to 20 pulses during 100 us at 3 uA, WE within 7.1 mV of 1.95 V, back within 1% 22.8 to 39.5 us after (``make overload``, 2026-12-24); short: 36 to 53 pulses during the 100 us short, never stalled in a reset, back within 1% 258 to 876 us after (``make short``, 2026-12-24)
     - fixed
   * - E2
     - A diode as large as a mirror device on GATE costs the WE loop its margin
     - serious
     - The diode is one 8/10 um unit at 3 I, so GATE's pole sits near 0.9 MHz at 1 uA (typ); the V-I NMOS runs at the mirror's inversion level, so the loop gain tracks the mirror from 10 nA to 1 uA; Cz grew from 60 to 80 pF for the 10 nA margin (note on the gate drive's margin). The WE loop's bench also runs the potentiostat's loop in the same AC run, and project rows hold loop_order (at least 3) and we_ota_out_10n (at least 0.45 V, the folded output's bottom)
     - we_loop at every locked point and at 10 nA, every corner; channel; ``make we_fixture``, ``make crossings``
     - we_phase_margin 49.8 deg at worst with every block extracted (slow, 400 pF, 1 uA, crossing 94 kHz; 51.2 deg with the OTAs on the schematic); we_phase_margin_10n 51.6 deg (fast, 10 nF); loop_order 5.77 at worst (slow, 400 pF, 1 uA); we_ota output at 10 nA 0.497 V at fast; 49.6 deg at worst at the eight crossings of the crossings record (ss, 3.0 V, 85 C, bcs passives, 10 nF, 10 nA; ``make crossings``, 2026-12-24); the fixture now needs 1 kohm with 1 nF, or 2.2 nF alone
     - fixed
   * - E3
     - With rhigh, R C would run from 94 to 232 ns and miss the stretch row at both extreme corners
     - serious
     - RL is rppd (+170 ppm/K, -10 to +10%), and since F1 rppd with a fifth of it in rsil
     - channel at slow and fast; model block runs
     - RL C 137 ns at typ (model block run); stretch row 1.29 and 0.67% at slow and fast
     - fixed


6. Review of the dead-time cancellation
---------------------------------------

Findings F1 to F5, on the landed cancellation (the lead resistor, its bypass and dummy, the redrawn core and the model). Runs: ``signoff run signoff/core.toml`` (SIGNOFF PASS) and ``signoff run signoff/asapulse.toml`` (SIGNOFF OPEN, only ramp_above_v2 open) of 2026-12-24 on the redrawn core, every block extracted, and the records named.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run
     - Figure
     - Status
   * - F1
     - The stretch figure missed 2% at a legal crossing, ss, 3.0 V, 85 C with bcs passives: 2.30% on the extracted core with RL all rppd, because td grows about 1800 ppm/K while RL C followed rppd's 170 ppm/K
     - serious
     - RL is rppd 27.5 um and four rsil units of 33 um in series, a fifth of RL in rsil (+3100 ppm/K), so that RL C grows with temperature too; more rsil widens RL C's spread over the passives' corners and moves the worst case to ff, 3.6 V, 85 C with wcs passives (note on holding the dead time over temperature). core_tb runs 10 nA to 1 uA, and the project row core_stretch_10n (at most 2%) holds it at the locked corners and at the two crossings that decide it, which signoff/core.toml adds as corners
     - core_tb at typ, slow, fast and the two crossings (``signoff run signoff/core.toml``); ``make crossings``, seven crossings
     - stretch figure 0.41, 1.29 and 0.72% at typ, slow and fast, 1.86% at ss, 3.0 V, 85 C, bcs and 1.86% at ff, 3.6 V, 0 C, wcs; at the crossings record's other five crossings 0.54 to 1.83%; the remaining dead time from -19.1 ns (ff, 3.6 V, 0 C, wcs) to 66.5 ns (ss, 3.0 V, 85 C, bcs); in the channel linearity_10n_held 0.43, 1.29 and 0.67%, linearity_40n_cancelled 0.16, 0.39 and 0.13%, dead_time_budget 23.0, 7.3 and 44.6 ns at typ, slow and fast
     - fixed
   * - F2
     - ramp_above_v2 was marked out of reach on evidence from the circuit before the redraw; on the present core a wider RSTB dummy cut the dip at the release by EN
     - minor
     - Three attempts on the present circuit, each in its own note: the RSTB dummy widened from 3 to 4 um (kept); RST driven by an inverter from RSTB in place of the transmission gate from RSTI, so that the dummy always acts first (kept); the V2 reference switch halved or given a dummy (not kept: no change). The release by EN no longer dips; what remains is a dip of a few uV at the end of the steady resets at 10 nA, where V2's own pin falls with the plate while the comparator's input draws a few tens of nA near the lower trip
     - channel, every corner; core_tb's releases at the ten corners and crossings
     - ramp_min_v 0.499994, 0.499997 and 0.499999 V at typ, slow and fast (0.49982, 0.49987 and 0.49974 V before)
     - open: the plate's level at the end of a reset at 10 nA; the row is marked out of reach with the three notes and stays in ``signoff/pending`` with these figures
   * - F3
     - The review table's figures for E1 differed from the README's and the datasheet's
     - minor
     - E1's figures (and every figure the table shares with the README and the datasheet) are taken from the sign-off run named at the head of its section
     - ``signoff run signoff/asapulse.toml``; ``make overload``, ``make short``
     - see E1
     - fixed
   * - F4
     - The table had named the work that was to take its open findings by an issue's subject (those findings were fixed and the names removed since)
     - minor
     - Each open finding says what would repair it in the design's own terms (C4, D6, F2)
     - none
     - none
     - fixed
   * - F5
     - comparator_mc's operating point converged only by ngspice's transient fallback in some mismatch samples
     - minor
     - The bench starts from a defined state: EN low at every operating point, so the reset is asserted and every NAND's output is set by EN alone, with CIN below V1 and a nodeset on OUT, PULSE, RST, RSTB, BYP and BYPB. The trips are read on slow transient ramps of CIN (20 V/s), where OUT has just begun to move, in place of DC sweeps, whose fold at each trip had needed the fallback as well. The model's trip bench (model_trips) got the same start and ramps; there the trips moved by 0.06 mV or less against the DC sweeps
     - comparator_mc, 30 samples; model, typ
     - none of 30 samples used the fallback (8 of 30 with the DC sweeps on the present core); lower trip 19.4 to 33.9 mV above V2's node over 30 samples, mean 25.5 mV, sigma 3.4 mV; upper trip 19.0 to 31.9 mV above V1
     - fixed
