Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
specification and the plan alone, by hand calculation and the kit's model cards. A second review of
the plan added the last case below. Each finding was checked against the plan, the plan carries its
fix, and no limit was eased. The table keeps each finding with the test or run that covers it, and
says whether that has run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - The transfer 16 (12.5 uA + code x 66.2 nA) put the span limits exactly at codes 0 and 255, and
       MCS at 1.7 V against about 1.1 V in the replica gave 202 to 225 uA at code 0.
     - span_low fails at tt
     - Transfer 16 (11.5 uA + code x 73.5 nA), MCS and replica at L = 2 um, codes 184 and 48.
     - Function bench, rows span_low, span_high, full_scale. Run at every corner in CI.
   * - 2
     - A DNL of 0.8 LSB at 1.75 kOhm left 2 mV of trim error with no margin.
     - trim_error margin gone
     - Unit sigma at most 1.5 %, DNL budgeted at the reachable transitions, neighbours of the
       search result checked.
     - Trim bench, 10 mismatch samples at each corner for both sensors. Run in CI. The search tries
       the codes within two of its result, which the tests check on a transfer with a step.
   * - 3
     - The reset switch drain leaks 70 to 190 fA at 85 C, which moves the released gate by up to
       7.5 mV over 0.2 to 10 s, after the 20 us transient.
     - trim_error met in CI but not in use
     - Every junction on HOLD at zero bias. trim.error_mv is the worse of the 20 us point and a
       released operating point.
     - Trim bench (released point 10 s after release, see below) and settle bench (prints gate less
       VB). Run in CI.
   * - 4
     - A pseudo-resistor spreads by 500 to 1e5 over the corners, and ngspice's default gmin sets
       the released gate.
     - noise margin, wrong figures at ss_cold
     - RP at least 10 GOhm at ff_hot with no upper limit, gmin at or below 1e-16 S in every released
       analysis, loop sweep from a decade below f_HP/(gm RFB).
     - Noise, noise_held and loop benches at every corner. Run in CI.
   * - 5
     - At L = 1 um MCS flicker noise gave 2.1 to 2.8 pA/rtHz after the loop, and alpha was only 0.73
       with 20 pF.
     - noise_10k margin, noise_1k stretch
     - MCS at L = 2 um and W/L 1000, CAC = 60 pF, alpha with Cgs and Cgb in the model.
     - Noise bench at every corner, run in CI. Row model_noise waits for the model.
   * - 6
     - A bench reading v(IOUT)/Rs counts the sensor's own 3.4 to 3.8 pA/rtHz.
     - noise rows fail by the bench
     - Noiseless sensor and a unity CCVS on its current.
     - tests/test_noise.py (3 kOhm at 27 C reads 2.35 pA/rtHz, a noiseless source reads zero).
       Run in CI.
   * - 7
     - The fully-on reset switch has negative thermal noise in the kit, which voids the held noise.
     - noise_10k voided
     - Held noise in its own bench, summed from per-device terms, the switch reported apart.
     - noise_held bench. Run in CI. The on DAC switches have the same fault, and the sum leaves
       their channel terms out by name.
   * - 8
     - A half-width DAC MSB hardly moves the model's yield, and a swapped RESET shifter escapes a
       settle bench that starts from an operating point.
     - planted faults could escape
     - DAC bit 6 built with the width of bit 5, and settle powering up from 0 V in both orders.
     - The RESET fault is a [[fault]] on row settle, run in CI. The DAC fault waits for the model.
   * - 9
     - A 10 us RESET pulse after a code change from 48 to 184 (1.05 kOhm) leaves about 4 % of the
       step, and CAC then holds that error for seconds. The trim bench starts from a settled
       operating point and settle compares against the unsettled held current, so neither sees it.
     - trim_error met in CI but not in use
     - RESET held at least 50 us after power-up and after every code change, in the sequences and in
       every bench.
     - Codestep bench and the project's own row codestep_error (within 0.2 mV of the settled point).
       Run in CI.

Released operating point
------------------------

Case 3 asked for a released operating point with gmin at or below 1e-16 S. With RESET low the gate
hangs on the pseudo-resistor (1.7e15 Ohm at tt, about 1e17 Ohm at ss_cold), while ngspice resolves
the current at HOLD only to about 1e-18 A. At tt the plain operating point put the gate up to
0.3 mV from VB, 2.3 mV of sensor drop, and at ss_cold it found no point at all. The trim bench
therefore adds a resistor of 10 s over CAC (1.67e11 Ohm) from the gate to VB, so its released
point is where a leak leaves the gate 10 s after release. The 70 to 190 fA of case 3 would move it
by 11 to 30 mV. The noise and loop benches hold the gate at VB at DC with a 1e30 H inductor, which
is open at every frequency they analyse.
