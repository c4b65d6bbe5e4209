Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below has a failing case that they
worked through by hand, the fix that the design carries, and the bench or test
that covers it. Rows R1 to R12 come from the first review of the plan. Rows S1
to S5 come from a second reading of the plan, done without simulation, and were
checked here with the shortest bench that shows them. Rows R13 to R27 come from
the review of the first whole circuit, rows R28 to R33 from the review of the
fourth landing, and rows R34 and R35 from readings of the documented figures.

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
     - Partly fixed. While running, the power-down ladder is switched out and
       its taps are held at vlow by a 0.25 nA copy of the reference, so the
       whole macro's own operating point is live at tt and ff with no shunt.
       At ss it still needs the 10 TOhm shunt: the start-up is armed in DC only
       by the leakage of MSA, and every stronger DC start-up that was tried drew
       85 nA to 1.3 uA or lost the start at ss (doc/failures.rst).
     - brownout bench at every corner (rows brownout_rail, brownout_bias,
       brownout_start); rneg, regloop and bufloop as plain decks from their own
       operating point; regloop and brownout say that they include the shunt
   * - R14
     - At ff 3.6 V 70 C steady settled at 450 mV of swing on a second balance
       above the one that a start-up from noise meets.
     - serious
     - Partly fixed. Every search trial now restarts from a settled state and
       is rerun until vs holds still, and the search climbs to the first
       balance. The settled trials showed that the old loop (K B = 6) had no
       balance on its regulating branch at ff, and a 120 ms start-up from 30 mV
       (startup_long) passed 326 mV still rising. The loop is now K B = 4 with
       the same start-up current, and the same start-up settles near 280 mV.
       On the drawn core the settled trials at ff read 84 kOhm at 314 nA, just
       above the crystal's 80 kOhm, so the search still ends on the second
       balance near 427 nA, and steady now starts ff there.
     - steady rows gate_swing, clock_duty and amp_ok_settled at ff_3v6_70c (on
       the pending list while they miss); ``make startup-long``
   * - R15
     - amp_ok was high at the start-up bias at ss and low in steady oscillation
       at ff.
     - serious
     - The detector compares 0.2 of the loop's mirror current with a start-up
       replica of the same loop (K and B alike, degeneration 20 R), so it trips
       at 0.45 to 0.46 of the start-up current at every corner, set by device
       ratios. ib_ampok only kicks the replica out of its zero state.
     - rows amp_ok_startup and amp_ok_settled at every corner, and
       amp_ok_settled_mismatch
   * - R16
     - Nodes between two off devices had no DC path and were pumped to 13.8 V
       and -4.7 V by the pd edges.
     - serious
     - Stack nodes in ptat_ref sit on devices gated by vcn, which are on while
       running; the timer's nodes have pd pull-downs and a boost keeper. The
       transient decks run on one integration setting. Two overshoots remain
       open: a vcp pull-down stack node at a pd edge (3.35 V at ff) and
       lpf_buffer's tail node while the rail is down after a pd pulse (1.70 V
       at tt).
     - rows stress_thick_oxide and stress_thin_oxide at every corner (on the
       pending list while they miss)
   * - R17
     - A 10 us battery ramp lifted vreg to 1.49 V at ss.
     - serious
     - The pass gate is held at vbat from the first microsecond of a ramp and
       vreg stays low until bias_ok.
     - row poweron_rail_peak at every corner
   * - R18
     - The row mirror_headroom measured the rail plan, not the mirror.
     - serious
     - The headroom bench lowers the core's rail at the start-up bias and
       prints the smallest mirror source-drain voltage at which the core
       current stays within 5 % of its value at 1.2 V. The mirror units are
       W2/L4 so they stay in weak inversion at ff. For an ideal weak-inversion
       mirror in this loop the floor is about 3.5 UT (92 mV at 27 C, 105 mV at
       70 C), so 100 mV at ff is out of reach as built.
     - row mirror_headroom on headroom.mirror_min_vsd_mv at every corner (on
       the pending list while it misses)
   * - R19
     - frequency_line came from bias trials that had not settled.
     - moderate
     - The line bench runs the energy-balance search at vbat_min, restarts at
       vbat_max from that settled state, and takes the .ac impedance at each
       settled vgdc.
     - line bench at every corner
   * - R20
     - The ripple pair started before the bias had settled, and its two steps
       disagreed by 0.15 to 0.23 ppm.
     - moderate
     - Both pairs start from the settled state of the bench's own search, with
       the same breakpoints, and the period comes from the motional current's
       zero crossings. Every run of the pairs restarts from the same guess
       and held regulator nodes. A dead restart at ss once made the quiet run
       continue the ripple run (6.2 ppm between the steps, CI run of 40e60c5),
       and a continuation with uic once left vreg at 3.2 V (CI run of
       f54dae8); both fallbacks are gone, and a run whose rail leaves
       regulation fails (doc/failures.rst).
     - row ripple_step_agreement at every corner
   * - R21
     - Most benches were Python that wrote decks.
     - minor
     - powerdown, wakeup, poweron, brownout, stress, rneg, regloop, bufloop and
       headroom are plain decks; stress has a post script for the maximum over
       devices. Python remains for the searches (steady, ripple, line).
     - the bench files
   * - R22
     - steady's final window was not settled (vs drifting 6 to 9 mV).
     - moderate
     - The final window starts from the last balanced trial's extrapolated
       state and must show under 1 mV of drift in vs and in the buffer offset,
       or it is rerun, at most three times, and then the bench fails.
     - row vs_drift at every corner
   * - R23
     - pd_ctrl's MBP saw 3.6 V from gate to drain while running.
     - serious
     - An hv NMOS cascode, MBC, with its gate at vclamp, stands above MBP.
     - row stress_thick_oxide at ff_3v6_70c
   * - R24
     - clk fell in 0.25 to 0.5 us, and the counter's clock pin would draw
       about 25 nA of crowbar.
     - serious
     - Open. The limit on the slower clk edge is 10 ns, where the kit's
       sg13g2_dfrbp_1 draws 1.5 nA of crowbar at tt (clk_crowbar design run).
       Two thick-oxide output stages meet it in that deck, but either one stops
       steady's trapezoidal runs with 'timestep too small' at xi, so the
       present stage stays. The counter's first flip-flop cannot sit in the
       macro's own transient either, so steady drives it from the recorded
       clk in a deck of its own and adds its supply current to ibat.
     - row clk_edge at every corner (on the pending list); steady's ibat with
       the flip-flop's current
   * - R25
     - The start-up kick (about 2 uA) lifted vref to 2.32 V and lpf_buffer's
       diode to 1.47 V at ff.
     - serious
     - The start-up pull is a 200 um stack, about ten times the reference
       current at 3.6 V, and it still starts at ss. bias_ok is held at vlow
       until the start-up ends. vref now peaks at 1.28 V and ib_buf at 0.60 V
       at ff.
     - wakeup and stress print vref_peak_v and ib_buf_peak_v
   * - R26
     - Many devices lay outside the kit's model range.
     - serious
     - Lengths over 10 um are series stacks and widths over 10 um fingers.
     - tests/test_device_range.py reads every netlist
   * - R27
     - steady's frequency came from xi's crossings at a fixed level while xi's
       DC drifted, 340 ppm from the .ac figure.
     - serious
     - Every frequency and period comes from the motional current's zero
       crossings. steady also prints freq_xi_hz (xi about its own one-period
       mean) and freq_ac_hz (the .ac impedance at the settled vgdc).
     - tests/test_measure.py (a sine whose DC drifts); steady, ripple and line
   * - R28
     - The core's bias pseudo-resistor had its well on xi and rectified the
       swing, so mean(xo) fell 50 to 115 mV below mean(xi). At ff 3.6 V 70 C
       M1 then entered triode at its current peak, vgdc turned up with
       amplitude and the loop folded into a high state (steady at ff: 379 mV,
       9.4 % duty, amp_ok low).
     - serious
     - Two thick-oxide PMOS in series (W 0.3 um, L 5 um, gates at vss), both
       wells and the shared node on the middle node, in the schematic and the
       layout. steady at ff now settles at 279 mV and 56.9 % duty with amp_ok
       high. The plan's budget of 150 to 230 mV over corners is not met (170
       to 279 mV): three loop settings that narrow the spread moved the duty
       out of its row first (doc/failures.rst).
     - bench fold (row fold, at most 20 nA at every corner) and the planted
       fault tests/faults/well_on_xi.patch; steady's gate_swing, clock_duty
       and amp_ok_settled at ff
   * - R29
     - The whole macro's operating point failed Newton, gmin and source
       stepping at tt and ss, and ngspice's transient fallback stopped with
       vreg near 0.1 V, while the regulator alone converged.
     - serious
     - The leakage-armed start-up of ptat_ref is replaced by a start-up into
       vbn while bias_ok is low, the vcp sink copies the PMOS side, and the
       shunt is gone from rneg, regloop, bufloop, brownout and steady. With
       Sparse the operating point at ss was still dead, with KLU it is live
       at every corner. In the mismatch run two samples settle in a dead
       state in which the start-up runs but vcp has risen and cut the
       reference's PMOS cascodes, and three stop in the transient fallback; a
       keeper on vcp moved the failures to other samples (doc/failures.rst).
       Open.
     - benches op (rows operating_point and operating_point_mismatch) and
       insertion (rows insertion_rail and insertion_level)
   * - R30
     - clk's slow edges (258 ns at tt) made the counter's first cell draw
       27 nA of crowbar.
     - serious
     - Two thick-oxide inverters after the old output stage give edges of
       8.7 ns at tt. At a 250 ns step the macro's transient then stops, with
       no single regulator node found as its root, so the searches run at
       100 ns. The kit's cells cannot ride in the macro's transient: they stop
       it at their first clk edge and defeat its operating point at 1.8 V.
       clk's edge is read from the stage run again on the recorded xi at
       reltol 1e-5 (the macro's 100 ns run read 5 to 11 ns for an edge of
       about 4 ns), and the routed counter runs on that clk. Search trials that
       stall run again at half the step. The fold deck still stops with these
       stages. Open for fold.
     - row clk_edge at every corner; steady's counter_na; row fold
   * - R31
     - supply_current left out the counter's static current, and clock_ok was
       not a pin of the macro's netlist.
     - serious
     - The Makefile routes the counter with the stock flow and writes it in
       the kit's cells (flow/counter_spice.py); spice/pacexo.sp holds it with
       the pin clock_ok. The analog benches take its pin loads, and steady
       adds the whole routed counter's current on the output stage's clk to
       the battery current.
     - supply_current on the whole macro; tests/test_netlist.py
   * - R32
     - CI took 257 CPU-minutes against the plan's 150.
     - serious
     - The searches start at the corner's balance, size their steps by the
       loss's slope and trust the change that a run has shown; the ripple pair
       fits 4 cycles after 6; the power-on and wake-up decks are shorter. On
       the old output stage this brought the sign-off to about 150
       CPU-minutes. The 100 ns search step of R30 raises it again: the
       clean-clone CI run of e2eb8e0 took 293 CPU-minutes (54 minutes on 8
       cores), and steady's 13 runs held about 160 of its runs' minutes.
       Runs after a stall now start from the setting that finished, and the
       CI run of a93dfd8 took 267 CPU-minutes (53 minutes on 8 cores), with
       the model fault's three model runs added. Open.
     - the CI run's CPU-minutes in the README
   * - R33
     - The leaf schematics are grids of devices joined by net labels.
     - minor
     - Drawn as schematics once every row of the specification is met.
     - none yet
   * - R34
     - Supply current counted the clock current of 4 of the counter's 17
       clocked cells; power-down and wake-up figures were read before they
       settled.
     - moderate
     - Whole counter on clk; read windows checked for settling.
     - steady's counter_na; powerdown's ibat_move_pct; wakeup's ibias_hold_pct
   * - R35
     - Wake-up at ss 0 C with a 3.6 V battery was given as met from the
       powered-down operating point; after a power-down begun at the battery's
       insertion it fails.
     - moderate
     - None yet; the row stays open at both battery ends.
     - design runs of wakeup from a battery ramp (Design failures, Regulator
       and power-down control)
