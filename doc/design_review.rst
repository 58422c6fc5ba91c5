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
     - Noise bench at every corner, and the model bench's row model_noise (model within 0.02 % of
       the transistors at 10 kHz on the extracted core at every corner). Both run in CI.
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
     - Both are [[fault]] entries, run in CI: RESET on row settle, the DAC on row span_high (452 uA
       at tt). tests/test_trimyield.py applies the DAC patch to a copy and the model's trim yield
       falls from 100 % to 77.7 %.
   * - 9
     - A 10 us RESET pulse after a code change from 48 to 184 (1.05 kOhm) leaves about 4 % of the
       step, and CAC then holds that error for seconds. The trim bench starts from a settled
       operating point and settle compares against the unsettled held current, so neither sees it.
     - trim_error met in CI but not in use
     - RESET held at least 50 us after power-up and after every code change, in the sequences and in
       every bench.
     - Codestep bench and the project's own row codestep_error (within 0.2 mV of the settled point).
       Run in CI.

Review of the first cut and of the layout plan
----------------------------------------------

The first cut was then run outside CI at cases that no bench held (the crossings, other sensors and
seeds, a long released transient, missing pins and both supply orders), and the plan for the layout,
the missing pins, the sequences and the make targets was read against the circuits and the kit. The
cases that failed, and how each is now covered:

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 10
     - IREF open: the op-amp loses its bias, its second-stage gate floats and the output stage
       drives OPOUT high. A 1 ms transient after power-up gave the sensor 66 uA at tt and 330 to
       360 uA at ff_hot, drifting, while the operating point said zero.
     - a dead part that looks like a working one
     - A PMOS clamp holds the second-stage gate at VDDH, switched by a detector on the op-amp's own
       cascode bias.
     - Pins bench (IREF open, VREF open, IREF arriving 1.05 ms late), own rows iref_open and
       vref_open (at most 5 uA in the millisecond after the ramp). Run in CI at every corner.
   * - 11
     - A static pull-up as that clamp must source about 1.7 uA to follow a 10 us VDDH ramp, which
       with bias present is several millivolts of offset and takes 27 to 36 uA off code 255.
     - span_high fails, or the clamp lags the ramp
     - The clamp is switched by the bias, so with bias present it adds leakage only.
     - Rows span_high and full_scale (function bench) and the pins bench, which prints OPOUT during
       the ramp. Run in CI.
   * - 12
     - On the falling edge of RESET, RST5B undershot to -0.57 V for 0.2 ns, forward-biasing MN1's
       drain and putting 6.03 V gate-source on MP2 at ff_hot.
     - device rating
     - NMOS keepers hold the low output while its partner falls, a 90 kOhm resistor feeds the
       pull-ups, a filter at the pin slows every input edge to about 2.4 ns, and the pull-downs are
       smaller. The undershoot is now 0.07 to 0.14 V over the corners and crossings. The worst
       gate-source is 13 to 17 mV over 5.5 V wherever VDDH is 5.5 V, because at that supply a
       rail-to-rail gate already holds 5.5 V at rest, and three recorded attempts came no closer
       than 4.5 mV.
     - Block bench ls_switch (0.1 ns pin edge, the macro's lightest loads), own rows ls_gate_source
       (unmet at ff_hot, recorded as out of reach and listed as pending) and ls_junction (at most
       0.3 V). Run in CI.
   * - 13
     - A 10 us RESET after power-up or a code change leaves 4 to 25 % of the current error, which CAC
       then holds. During every VDDH ramp VB rises to VREF + 0.67 V and HOLD to VB + 0.97 V, while a
       comment said that the well junction never conducts.
     - wrong current after release, false comment
     - RESET held at least 50 us. The comment now gives the run's figures (VB up to VREF + 0.63 to
       0.67 V, HOLD up to VB + 0.85 to 1.01 V over the three corners).
     - Codestep bench and own row codestep_error, settle bench from 0 V in both supply orders. Run
       in CI.
   * - 14
     - The pseudo-resistor's comment claimed more than 1e12 Ohm at ff_hot, while the released gate
       relaxes with about 80 s against the loop's 660 pF (about 1.2e11 Ohm).
     - false comment, leakage budget off by orders of magnitude
     - The comment gives the pair alone (2.6e12 Ohm at ff_hot) and what HOLD sees in the macro
       (1.1e11 Ohm at ff_hot, 1.1e14 at tt, 2.9e15 at ss_cold, from an .ac at 1 nHz).
     - pseudores_r block bench, and the model bench's drift table at every corner for both sensors,
       with a released transient and a 1 fA leak onto HOLD at tt and ff_hot. Run in CI. The runs put
       HOLD's resistance at 1.16e11 Ohm at ff_hot (mostly the off reset switch; the pair alone is
       about 4e12), 1.16e14 at tt and 7.4e15 at ss_cold with gmin at 1e-20, where the 2.9e15 above
       was limited by gmin. The worst corner for a 10 fA leak is ff_hot, not the cold one, because
       its drift is fastest (6.4 and 10.3 uV/s per fA). The
       datasheet takes the refresh interval from the shortest time over all corners.
   * - 15
     - The extracted core's devices are renumbered, so a deck reading a core device by name fails on
       the layout.
     - rows get no figure on the layout
     - No bench of the macro reads a core device by name; the core's own configuration reads ports
       only.
     - Every row of signoff/cobias.toml runs on the extracted core in CI.
   * - 16
     - LVS refuses ideal elements, and the core, the op-amp and the pseudo-resistor held estimated
       wire loads (sixteen once the clamp's node was added), the level shifter one more.
     - lvs fails
     - The drawn blocks' schematics hold no wire loads. The core's block benches carry them in their
       decks, and the shifter's run on its extraction. cobias_open lost its twenty loads when the
       top began to be drawn.
     - lvs of cobias_core and cobias_ls in their own configurations. Run in CI.
   * - 17
     - Magic's MOS generators take the width of one finger, while the schematics give the total with
       nf. Passing w draws nf times the device.
     - lvs fails, area five times over
     - The scripts pass w/nf.
     - lvs of cobias_core, which compares sizes. Run in CI.
   * - 18
     - The generator's 2.85 um poly bar extracts as res_high_po_2p85, which LVS does not match to
       res_high_po at w = 2.85.
     - lvs fails
     - RFB is res_high_po_2p85 in the schematic, the same model at the same width (3.00 kOhm at tt
       with its ends).
     - lvs of cobias_core. Run in CI.
   * - 19
     - `signoff sim` draws at least two samples and sets passive corners only from a [[corner]]
       entry, so a one-sample trim and the passive crossings cannot run through it as they are.
     - a make target and a required crossing cannot run
     - The crossings have a configuration outside signoff/ with their own corners. make trim keeps
       its one-sample path.
     - make crossings, doc/crossings.md (run outside CI).
   * - 20
     - At ss_cold one held-out mismatch sample stopped the trim bench at its first held operating
       point at 1.3, 1.6 and 1.75 kOhm, and once the shifter was simulated from its extraction two
       of the ten samples of trim_error did so at each sensor. RP's middle node sees about as much
       conductance under reset as the last step of ngspice's gmin stepping takes away.
     - trim_error voided for samples that CI does not happen to draw
     - The bench is mended, never a seed changed: gmin 1e-18 S and a 1e-18 S shunt on every node, so
       that the last pass of gmin stepping repeats a converged step. An operating point that still
       falls back to a transient one fails the bench.
     - Trim bench, 10 mismatch samples at each corner for both sensors, run in CI. 30 more samples
       (seeds 90001 to 90030) at 1.05, 1.3, 1.6 and 1.75 kOhm at ss_cold, run outside CI and recorded
       in doc/trim_samples.md.
   * - 21
     - The code trimmed at 27 C drifted 28 mV over 0 to 85 C.
     - trim missed by nine times its window
     - DAC reference of unit stacks, cascoded MCS and replica, larger op-amp mirror load.
     - trim_held rows, DAC tempco row.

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
