Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below has a failing case that they
worked through by hand, the fix that the design carries, and the bench or test
that covers it. Rows R1 to R12 come from the first review of the plan. Rows S1
to S5 come from a second reading of the plan, done without simulation, and were
checked here with the shortest bench that shows them. Rows from R13 on come from
the review of the first whole circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 15

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - After pd is released every node of the amplitude loop starts at 0 V and
       leaves its zero-current state only on a 0.5 nA trickle, so C3 and xi
       charge far too slowly. At ss 0 C the start-up bias would settle after 10
       to 25 ms, and the buffer slews C_LF at 0.14 V/ms.
     - serious
     - A boost of about 50 nA PTAT into the loop's mirror and 20 nA of extra
       buffer tail for about 0.5 ms after vreg is up. C3 is 20 pF. The core's
       bias resistor is a thick-oxide PMOS with its gate at vss, which conducts
       tens of nA while xo runs above xi at wake-up.
     - wakeup bench at every corner, with a 50 us pd pulse while running
   * - R2
     - The replica class-B output swings only from 0 to vs, which cannot switch
       a thick-oxide inverter on a 1.2 V rail, so at ff 70 C clk sticks.
     - serious
     - A nanoamp level restorer between the replica and the final inverter.
     - steady rows clock_swing (100 % at every corner) and clock_duty, in the
       CI run of 4d4042e
   * - R3
     - A steady-state start that sets only the motional node drags xo through
       Lm and Rm in the operating point, so the measured power belongs to
       another amplitude and bias.
     - serious
     - Each trial starts from the real operating point and pumps the motional
       branch with a burst of whole cycles from a source in series with it.
       Power is measured after the bias has settled, with the motional current
       of the same window.
     - steady prints its offset, vs drift, envelope drift and trial count;
       tests/test_crystal.py checks the ring-down at 2 Lm/Rm
   * - R4
     - Trapezoidal integration lengthens the motional period by (w h)^2/12, and
       the two halves of the ripple pair take different steps, so numerical
       error alone can reach the 1 ppm limit.
     - serious
     - The pair runs at 20 ns and 10 ns with the same breakpoints, the two
       changes must agree within 0.1 ppm, and the figure is their
       extrapolation. The window is 8 cycles from one pumped start, short to
       keep four runs at 10 and 20 ns within the sign-off's time.
     - ripple bench prints both changes; row ripple_step_agreement, which
       misses at every corner in the CI run of 4d4042e (0.18, 0.10 and 0.24 ppm)
   * - R5
     - A 0.6 V reference from thick-oxide PMOS runs in weak inversion and
       spreads vreg from 1.03 to 1.4 V.
     - serious
     - vref from a stack of long thin-oxide PMOS in strong inversion.
     - wakeup bench prints vreg at every corner
   * - R6
     - The output toggles during the envelope's rise, so 1,024 edges pass long
       before the swing settles.
     - serious
     - amp_ctrl raises amp_ok once a copy of the loop current falls below 0.6
       of its start-up value.
     - rows amp_ok_settled and amp_ok_startup; the counter's bench is not
       built yet
   * - R7
     - At 3.6 V the pd input, the pull-downs and the pass device see more than
       the 3.3 V rating of sg13_hv.
     - serious
     - vclamp drives thick-oxide gates and the pass cascode shares the battery
       voltage.
     - stress bench, rows stress_thick_oxide and stress_thin_oxide
   * - R8
     - A fast battery ramp leaves the pass gate undriven and C_reg can rise
       past the thin-oxide rating.
     - serious
     - bias_ok holds the pass gate at vbat until the reference runs.
     - poweron and wakeup benches, rows on vreg_peak_v
   * - R9
     - The flow's decap fill leaks about 200 nA.
     - serious
     - Fill cells only.
     - flow rows; the counter and its flow are not built yet
   * - R10
     - The planned bench times were 1.6 to 3 times low.
     - serious
     - The counter stays out of long transients; each bench sets its minutes.
     - README records the whole sign-off run's time (134 CPU-minutes in the
       CI run of 4d4042e)
   * - R11
     - The planned start-up bias left no margin on 240 kOhm at ss 0 C.
     - minor
     - The start-up bias is set by amp_ctrl's degeneration.
     - rneg bench at every corner
   * - R12
     - The swing sensitivity to offset and the filter ripple were misstated.
     - minor
     - Numbers corrected; the ripple is a target, not a row.
     - model bench, not built yet
   * - S1
     - The ripple figure was signed, so a 5 ppm shortening of the period met a
       row that has only a maximum.
     - serious
     - dperiod_ppm is the magnitude of the extrapolated change.
     - tests/test_measure.py, a shift of each sign; the row
       ripple_step_agreement holds the two steps within 0.1 ppm
   * - S2
     - No bench saw amp_ok on transistors, so a detector that trips at the
       wrong level or with the wrong sense met every row.
     - serious
     - steady prints amp_ok_level and wakeup prints it once the start-up bias
       has settled.
     - rows amp_ok_settled, amp_ok_settled_mismatch and amp_ok_startup. In the
       CI run of 4d4042e amp_ok is high in steady at tt, ss and in all ten
       mismatch samples, and low at the start-up bias at tt and ff. The rows
       found two faults: at ss_1v8_0c amp_ok is already high at the start-up
       bias, and at ff_3v6_70c it stays low in steady oscillation; both rows
       are on the pending list
   * - S3
     - rst_n from the battery domain could put vbat on the counter's
       thin-oxide gates.
     - serious
     - rst_n is driven by a thick-oxide stage supplied from vreg.
     - rst_n swings from 0 to vreg: its last stage (MRP1, MRP2, MRN1, MRN2 in
       pd_ctrl) is thick oxide on vreg, and the stress bench holds its devices.
       Loading rst_n and amp_ok with the counter's first cells waits for the
       counter and is on the pending list
   * - S4
     - Waking with the crystal still ringing can latch a false amp_ok, because
       amp_ok is also true before the loop has started.
     - serious
     - rst_n is held low until the loop has settled after the boost.
     - pd_ctrl's second timer holds rst_n low for C2's charge after the boost
       ends (wakeup bench, CI run of 4d4042e: the start-up bias settles within
       1.7 to 4.5 ms of release over corners). The wake-up with a partly rung-down crystal, read
       at the release of rst_n, is not built yet and is on the pending list
   * - S5
     - On a 1.2 V rail the amplitude loop's mirror has hundreds of millivolts
       across it, so the low-headroom mirror is never exercised.
     - serious
     - Open. steady reads 550 mV across the mirror at tt_3v3_27c and 432 mV at
       ss_1v8_0c (CI run of 4d4042e), so the case holds. A rail that tracks the core's two
       gate-source voltages is a change to the rail plan, which needs its own
       review before design work.
     - row mirror_headroom (steady.mirror_vsd_mv at most 100 mV), on the pending
       list
   * - R13
     - At ss 1.8 V 0 C the small-signal benches read vreg near 0.05 V and gave
       no figure: Newton's method failed and ngspice's fallback left the pass
       gate high. The start-up also kicks only on a pd edge or a fast battery
       rise, while the reference's zero-current state is a DC solution.
     - serious
     - Partly fixed. The femtoamp ladder taps that defeated Newton no longer
       bias anything while running: vclamp and vcp come from a 0.6 nA chain
       on the reference (doc/failures.rst). The ladder's own taps still need
       10 TOhm to ground in the decks that take an operating point. A start-up
       that conducts in DC, and the brown-out bench, are not built yet.
     - rneg, regloop and bufloop as plain decks from their own operating point
       at every corner (CI run of 4d4042e at ss_1v8_0c: 307 kOhm, 73.9 deg,
       90.0 deg); the brown-out bench is not built yet
