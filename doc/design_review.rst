Design review of the CA channel
===============================

The plan was reviewed before any circuit existed, by reading and hand calculation. Ten findings (R1 to R10) were folded into the plan, and a second review raised four more cases (S1 to S4). A third review was held on the first transistor cut (C1 to C6). The tables below give, for each, the failing case, its severity, the fix, the run that covers it, that run's figure and the status.

Run: ``signoff run signoff/asapulse.toml`` (SIGNOFF OPEN) and ``signoff run signoff/core.toml`` (SIGNOFF PASS) on 2026-12-23, with the core extracted from its layout and every other block on the schematic. Records are the make targets named in the table, each written under ``doc/records/`` with its own run.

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
     - lower trip 20.9 to 41.3 mV above V2, mean 30.2 mV, sigma 5.7 mV (5.3 sigma), mean less 3 sigma 13.0 mV; the oscillator runs in all 30 samples (period 15.54 to 15.80 us at 1 uA); td 159, 170, 159 ns at typ, slow, fast
     - fixed; td is over the 90 ns budget on the extracted core and RAMP dips 0.03 to 0.08 mV below V2 at the release by EN (both listed in ``signoff/pending``)
   * - R2
     - A single-stage potentiostat needs 23 to 28 mV of input error to sink 1 uA
     - serious
     - Folded cascode with a class-A NMOS output stage that sinks 3 uA at the slow corner
     - channel, every corner; ``make overload``
     - vcell_err_mv 0.14, 0.08, 0.31 at typ, slow, fast; at 3 uA into WE WE stays within 5 mV of 1.95 V and the period returns within 1% 13 to 30 us after the overload ends
     - fixed
   * - R3
     - The WE loop crosses among the follower, mirror and OTA poles, and the loops were not ordered
     - serious
     - Loops ordered and compensated; the order was later reversed (see S3)
     - pstat_loop, we_loop
     - potentiostat 104.9 deg or more near 0.4 to 0.7 MHz; WE loop 59.8 deg or more at 40 nA and 1 uA
     - fixed, with the loop order reversed
   * - R4
     - With its well at VDDA the follower's gate must sit near 0.5 V, below a plain NMOS-input stage's reach
     - serious
     - Follower well tied to its source; folded-cascode we_ota
     - channel, we_ota_out_1u_v
     - we_ota output at 1 uA 1.38, 0.93, 1.87 V at typ, slow, fast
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
     - first_40n_ratio 1.035, 1.137, 0.935 and first_1u_ratio 1.045, 1.147, 0.945 at typ, slow, fast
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
     - a bare capacitor needs 2.2 nF; 1 kohm in series with 470 pF keeps 51.2 deg or more at every corner and current (46.6 deg at fast with 220 pF)
     - recorded and stated in the datasheet, section 7
   * - C4
     - RAMP went below V2 at the release by EN, whose edge the dummy on OUTB did not see
     - minor
     - The dummy is driven by RSTB, the complement of RST, both from one node; RST through a slow transmission gate so that RSTB leads; EN buffered; ramp_min_v measured from the start of EN's edge and held by a project row
     - channel, every corner
     - 0.49997, 0.49997, 0.49992 V at typ, slow, fast; steady releases 0.2 to 0.6 mV above V2
     - open: a dip of up to 0.08 mV remains at the release by EN, after six recorded attempts (note on the reset switch's charge injection)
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
