Design failures
===============

Each entry is a failure met while the macro was built, with its cause and the
fix that the design now carries.

Build and benches
-----------------

Netlists from the wrong kit
   The environment sets ``PDK`` to another kit, so xschem ran with the wrong
   ``xschemrc`` and wrote every device as missing. xschem still left the file,
   and the next ``make`` took it as up to date. The Makefile now fixes ``PDK``
   to ihp-sg13g2, deletes a target on error and rejects a netlist that holds a
   missing symbol.

Motional inductance stalled the simulator
   The 3.9 kH motional inductor stamps L/dt of about 1e10 next to picosiemens
   of the core, and at the short steps of a battery ramp or a pd edge ngspice
   stopped with 'timestep too small' at xi under every option tried; with the
   crystal removed the same run passed. The fixture now makes Lm as a gyrator
   (two 1 uS transconductors) loaded by a capacitor of Lm times 1e-12 F, which
   is the same element without the stiff stamp; tests/test_crystal.py checks its
   ring-down time and frequency. Each crystal pin also has the board's 1 TOhm to
   ground, without which the xi-xo island floats while the core is off.

A 10 TOhm shunt damped the crystal
   Once the benches that start from an operating point carried 10 TOhm from
   every node to ground (see "Operating point falls into the dead state"), the
   crystal alone rang down far faster than 2 Lm/Rm. The node between the
   gyrator and Cm swings by about 160 V at the settled current, and 10 TOhm
   there dissipates more than Rm. The fixture now writes the motional branch
   as its two state equations, with the current and the charge of Cm on nodes
   that stay below a volt, and tests/test_crystal.py rings it down with the
   shunt in place.

Trapezoidal rule at pd edges
   Even with the gyrator, the wake-up and power-on transients stopped at xi
   when pd fell or the battery ramped, with 2 us steps and sometimes with
   0.5 us. Those benches now run at 0.5 us with xmu = 0.3, a damped
   trapezoidal rule; they judge rails and bias currents, not the crystal's
   phase.

Crystal damped by the integration method
   With ``method=gear`` at a 100 ns step the crystal fixture alone rang down
   with a 94 ms time constant instead of 98.3 ms, a numerical loss of about 4 %
   of Rm. The steady bench uses trapezoidal integration at 100 ns, which rings
   down within 0.3 %. tests/test_crystal.py holds this.

Secant search on the measured current
   The search first solved for the motional current measured in the window,
   but pumped the branch with that value. The amplitude grows while the bias
   settles, so measured and pumped currents differ by several percent and the
   search stalled. The search now works on the pumped current.

Search thrown out by uneven readings at ff 70 C
   At ff 70 C the negative resistance read after 4 ms of settling did not fall
   steadily with the pumped current (212 kOhm at 220 nA, 157 kOhm at 275 nA,
   225 kOhm at 351 nA), so the secant search ran to its limit of trials. The
   search now steps the current by 1.5 until one trial reads above Rm and
   another below, and then stays inside that bracket by the Illinois form of
   regula falsi.

KLU gave up with 'out of memory'
   Retried with KLU, a stalled steady trial at 667 nA stopped with 'doAnalyses:
   out of memory'. The retries now try a looser vntol before KLU, and treat
   such an abort as a stall.

A dead operating point costs the ripple pair its budget
   Where the operating point is dead (ss 1.8 V 0 C) the steady bench waits
   2.5 ms for the rail before it pumps. At the ripple pair's 10 ns steps that
   wait took 35 minutes of one run, so the ripple bench gave no figure there.
   Once the operating point converged (see "Operating point falls into the
   dead state") the wait was removed and the pair runs at every corner.

Wrong pump frequency
   The first frequency estimate for the pump burst used a wrong load formula
   and gave 38.8 kHz. The burst then ran off resonance and the first trial
   recorded too few cycles. The estimate now uses the series resonance pulled
   by C0 and the series load.

Buffer loop gain by injection
   Injecting at the vgdc pin reads no loop gain, because the unity-gain wire
   stays inside the buffer cell. bufloop computes T = H/(1 - H) from the
   closed-loop transfer, which agrees with an injection at the feedback
   transistor's gate on a copy of the cell.

Search trials read an unsettled bias
   The bias settles over 3 to 5 ms, not the 4 ms that each trial waited: at tt
   vgdc was still falling 2.2 mV per 0.3 ms at the end of a trial that read
   97 kOhm, while the same current from the settled state drew 40 nA instead
   of 47 nA and its envelope fell. Each trial now restarts from the state that
   a fit of its window means predicts, until vs holds still. A fit with one
   ratio took a trial as settled while vs drifted 6 mV (a fast mode left by the
   restart hid the slow one), and at ff asked for the same move six runs in a
   row. The fit has a second order, each move is limited to 15 mV, and a
   trial stops when the predicted target stops moving.

Restart operating points dead on the drawn core
   With the extracted core in place, the operating point of a search restart
   (the slow nodes held by .ic) failed Newton's method, gmin stepping and
   source stepping at tt and ss, and ngspice's transient fallback left the
   rail at 0.12 V, so the trial read a start-up from nothing and never settled.
   The same decks on the schematic core converged. More Newton iterations
   (itl1=1000) cured some restarts, and which restarts converged changed with
   unrelated details. Each restart now takes the last solution of the previous
   live run as its starting guess (.nodeset, which sets no state), and a short
   probe of the restart's operating point tries KLU and the bare guess before
   the full run. On 8 of 10 mismatch samples at tt the free operating point
   itself was dead with Sparse and live with KLU, which is now its second try,
   as for the impedance deck. At ss every aid still left one restart dead, so
   a restart that finds no live operating point goes on from the last live
   run's full state with uic, its crystal state scaled to the new current,
   and solves no operating point at all. Sample 7 of the mismatch run stays
   dead with both solvers, and sample 2's first trial did not settle in eight
   runs (CI run of b9b9661).

   That fallback continued the previous run, not the restart's state. At ss
   every restart fell back, so the search's moves were lost (a trial ran
   eight runs with its target still moving 10 to 16 mV), and the ripple pair's
   quiet 10 ns run continued the 20 ns ripple run, which gave 8.25 ppm with
   its two steps 6.2 ppm apart (CI run of 40e60c5). Continuing from the end
   of the last run with only the slow nodes replaced by the restart's state
   did not work either: the capacitor plates on extracted nodes beside xi, xo
   and vs kept the old state, and vs drifted 16 mV in every run at ss and
   50 mV at tt. The cause of the dead restarts was the regulator: with only a
   guess, its reference fell into the zero-current state, whose start-up is
   armed in DC only by leakage at ss (see "Weak DC start-up"). Each restart
   now holds the regulator's nodes (.ic) at the last live solution as well as
   the core's slow nodes, so its operating point only solves the core; at ss
   the first trial then settled in five runs with no dead restart (steady at
   ss_1v8_0c on 9675055).

   The continuation itself was broken. In the CI run of f54dae8 both runs of
   each ripple pair continued one settled run with uic, and vreg rose from
   1.20 V to 3.2 V within 2 us, so that run's period_ripple figures (0.87 ppm
   at tt, 0.60 ppm at ff) describe a rail out of regulation. The same pair
   restarted through held operating points kept vreg within 6 mV of 1.196 V
   and gave -0.040 ppm at 20 ns at tt (ripple at tt_3v3_27c on f54dae8 with
   the pair's anchor removed). The node list that ngspice writes does not
   restore the whole state, and the cause was not pinned down. The
   continuation is gone: a restart with no live operating point now fails,
   the ripple pair starts both runs from the same guess and held nodes, and
   a run whose rail leaves 1.0 to 1.4 V fails.

   That check then stopped the line bench at every corner (CI run of
   f38c22c): the first restart at 3.6 V held the regulator at its solution
   for 1.8 V, and vreg swung from 0.74 to 1.51 V at tt before it settled. The
   earlier line figures (0.41 to 0.51 ppm, CI run of f54dae8) came from
   searches that began with that swing. The line bench now takes the macro's
   own operating point at the new battery before its first restart there,
   and at ss the spread became 0.073 ppm (line at ss_1v8_0c on 4fad9e8 with
   this change).

Counter flip-flop in the stress bench
   With the kit's flip-flop on rst_n, the stress deck stopped at ss 1.8 V 0 C
   entering the 50 us pd pulse ('timestep too small' at xi), with 0.5 and
   0.25 us steps, 100 ns pd edges, Gear or damped trapezoidal rules. Without
   the flip-flop it runs through (hv 1.74 V, lv 1.09 V). The stress bench runs
   without it for now.

xo never settles inside a search run
   The mean of xo climbs about 20 mV per settle run and 0.45 mV per cycle
   even in the final window at ss. Inside the fit of the slow nodes it pulled
   the fitted ratio to its limit and set the scale of every restart, so vs got
   2 mV of a 27 mV move and missed its target by up to 20 mV. xo now restarts
   where its run ended and is left out of the fit. It moves rneg by about
   0.05 kOhm per mV.

Restart moves capped at 15 mV
   From rest, the first run predicted a move of 62 to 79 mV and the next run
   confirmed it, but the cap spread it over three to five runs. A restart now
   trusts up to 2.5 times the change that its run has shown, and a fit held at
   its ratio limit only the change seen: at ff one asked for 784 mV after
   seeing 101 mV.

Loss slope from close trials
   Two trials 2.5 % apart read nearly equal losses while the second one's bias
   still drifted, so the measured slope came out near 55 kOhm and the next step
   overshot by 10 %, which cost mismatch samples 2, 4 and 6 eight or nine runs.
   The second trial now starts from the first one's bias moved by a typical
   slope, and a measured slope is held within a factor of two of it.

Ripple pair read inside the regulator's recovery
   The ripple's onset pulls vreg down by 18 mV and the regulator takes it back
   within 8 cycles, so a window two cycles after the restart read the
   recovery. The pair now skips 6 cycles and fits 4. The two step sizes agreed
   within 0.037 to 0.038 ppm over every window of 4 to 16 cycles at tt.

Wake-up windows could not read a miss
   The wake-up deck judged its settling against the value 4.8 ms after the
   release, so no reading could exceed the 5 ms limit (CI read 4.52 ms for
   wakeup_bias at ss). Each window now runs 5.5 ms, and wakeup_bias at ss reads
   5.01 ms.

Wake-up windows read against a value that still moved
   The 5.5 ms windows took each final value at their end, where the start-up
   bias at ss_1v8_0c still fell by about 0.16 % per millisecond after the
   pulse, so the settling read early: 5.39 ms in the CI run of a93dfd8. In
   windows of 12 ms the bias moves by 0.031 % over the last millisecond, and
   the same corner reads 5.62 ms for the first wake-up and 7.04 ms after
   the pulse (wakeup at ss_1v8_0c on the changed deck). The deck now prints
   a settling time only where each node moves by less than a tenth of the
   2 % band over its window's last millisecond. A 1 us step agrees with
   0.25 us within 0.01 ms there, and 2 us stopped at the pulse's edge.

Power-down current read while it rose
   powerdown averaged the battery current 2 to 3 ms after the ramp, but
   leakage keeps moving the powered-down cascode nodes (vcp at tt, the pass
   device's vcas at ss) for 20 to 100 ms at 70 C, and the current rises with
   them: 0.57 to 1.10 nA at tt, 0.022 to 0.27 nA at ss and 3.71 to 4.44 nA
   at ff (powerdown at each corner on the changed deck, and a 1 s run of the
   tt and ss decks with every node recorded). The deck now reads 150 to
   200 ms after the ramp, and prints no figure unless that mean is within
   1 % of the 50 ms before.

Fold deck stopped at the replica edge
   The fold deck stopped with 'timestep too small' at steps of 0.25 us and
   more, because node rep of the output stage jumps from 0.08 to 0.49 V in one
   step with no capacitance of its own. 10 fF of estimated wire load on rep or
   on a lets it finish at 0.25 us, as do an ideal vreg and no output stage.
   The deck runs at 0.1 us until the output stage carries those loads.

Tighter reltol lost the fold deck's operating point
   reltol 1e-4 sent the macro's operating point at ff to the transient
   fallback (vreg 0.12 V). The fold deck keeps the default reltol and refuses a
   figure unless it starts with the rail up.

A held point of the model's curves fell dead
   At ss_1v8_0c the model bench's curves deck read a live free operating
   point with KLU, but one of its five held-vgdc points (0.503 V) fell into
   the dead state (vreg 0.063 V), and the bench stopped at 'an .ac point is
   not live' (CI run of fc6ce1e). The deck is now live only when every held
   point is, so the next solver runs; with Sparse all five points are live
   and model_swing reads 14.47 % (model at ss_1v8_0c on e2eb8e0 with this
   change).

Regulator and power-down control
--------------------------------

Operating point falls into the dead state
   At 1.8 V and 0 C ngspice's operating-point search failed (gmin and source
   stepping both) and fell back to a ramped 'transient op', which stopped with
   the pass gate still high, so the regloop and rneg benches read 0.05 V on
   vreg. Node sets from the end of a live power-up transient did not help.
   The cause was the eight-diode ladder in pd_ctrl, which carries femtoamps at
   that corner. Newton's method cannot solve nodes that weak: with every tap
   held by an ideal source the operating point went straight to the live
   state, while holding only the three used taps (vclamp, vcp, vlow) still
   failed on the unused ones between them. In silicon leakage sets those taps,
   so vcp, which biases every PMOS cascode, was undefined at 1.8 V. vclamp and
   vcp are now set while running by a chain of two thick-oxide diodes (MD1,
   MDP) on a 0.6 nA sink from the reference (MCS), so vclamp sits one and vcp
   two source-gate voltages below vbat. The ladder only holds vclamp and vlow
   in power-down. Its femtoamp taps remain, so the benches that take an
   operating point add 10 TOhm from every node to ground (option rshunt),
   which is far below the running currents. rneg, regloop and bufloop are now
   plain decks, and the steady, line and ripple benches start from their own
   operating point after checking that the rail and the start-up bias are up.
   A ladder cut off by bias_ok once the reference runs, which would have
   needed no shunt, defeated Newton's method at every corner and was dropped.

vcp high at wake-up
   With no current in its sink, vcp sits at vclamp, so at wake-up every PMOS
   cascode was off. The reference started late through leakage, bias_ok
   released the pass gate while reg_amp had no current, and vreg rose to
   3.12 V at ff 70 C and 1.80 V at tt (wakeup bench on that intermediate
   netlist). Holding vcp on the ladder's 3/8 tap in power-down put MDP across
   half the ladder and raised the power-down current to 16 nA at tt and 62 nA
   at ff (powerdown bench on that netlist). The start-up branch
   now also pulls vcp down through MDP (MSV1 to MSV4, about 1 uA at 3.6 V),
   so the cascodes conduct while the reference starts, and it is cut with the
   rest of the start-up once vbn is up.

Stall at xi with vcp floating
   Without the ladder, vcp had only MDP at zero current in power-down, and
   the power-down bench at ss 1.8 V stopped with 'timestep too small' at xi
   during the battery ramp. A 0.2 pF MIM capacitor from vbat to vcp makes vcp
   follow vbat on a ramp, as the PMOS sources do, and the ramp passes.

Latches in the power-down timer stalled the simulator
   The boost and reset timers each ended in a latch (an inverter and a weak
   pull-down fed back), and the flip of that loop, with only device charge on
   its nodes, stopped every transient that crossed it with 'timestep too
   small'. The latches were removed: each timer capacitor charges monotonically
   from a current source, so a slow inverter gives one edge. About 20 fF of MIM
   capacitance on each timer output and on the level shifter's keeper loop
   gives the edges charge.

Ladder taps too weak for the cascode gates at 1.8 V, 0 C
   The eight-diode ladder from vbat carries femtoamps at 1.8 V and 0 C, while
   the NMOS cascode gates on its 5/8 tap draw about 20 pA (read from ideal tap
   sources). The tap sagged from 1.1 to 0.4 V in 5 ms, the reference's NMOS
   cascodes starved and vreg collapsed. With ideal taps the regulator held. The
   NMOS cascode gates now take vclamp, one diode below vbat, which moves only
   logarithmically with load and stays below 3.3 V at 3.6 V. A shorter ladder
   (L of 1 um) did not hold the tap either and raised the power-down current at
   ff 70 C to 10.9 nA.

Start-up kick drawn from a ladder tap
   The start-up capacitor hung from the 5/8 tap and was precharged from it, so
   each wake-up pulled the tap down by charge sharing, and at 1.8 V the kick
   was too weak to start the reference. The capacitor now hangs from vbat and
   su is precharged from vclamp.

Floating stack nodes in the stress bench
   Nodes between series devices that were both off (the start-up stack in
   ptat_ref, the vref divider) had no DC path, and the power-down and wake-up
   edges pumped them to 13.8 V and to -4.7 V in simulation. The stack devices
   are now gated by vcn, which is on while running, and the timer nodes have
   pd pull-downs. Two overshoots remain (see below).

Ladder taps defeated Newton's method while running
   Putting 10 TOhm on the ladder's taps alone made the operating point at ss
   converge, and the same on every other node group did nothing, so the ladder
   was the cause. It is now switched out by pdb_n while running, and its taps
   are held at vlow, which a 0.25 nA copy of the reference (MLB) keeps one
   source-gate voltage up. Switching the ladder by bias_ok instead failed the
   operating point at tt and ss. With the switches at 0.5/1 and 0.3/1, every
   battery ramp with pd high stopped at about 1.4 V ('timestep too small'),
   because pdb_n rises and falls while the level shifter resolves and the
   strong switches toggle the ladder in nanoseconds. The ties are 0.15/10.

Weak DC start-up: still open
   The start-up is armed in DC only by the leakage of MSA (about 10 fA at ss
   0 C), so at ss the dead state is nearly a DC solution and the whole macro's
   operating point needs the 10 TOhm shunt there. A grounded-gate PMOS that
   conducts in DC draws 85 nA at ss and 1.3 uA at ff. A start-up stack ending
   on vlow gave robust operating points but never raised vref above 18 mV at
   ss. In the brown-out bench the reference dies in the dip at tt and ff and
   restarts because the battery's return couples su up through CSU.

Start-up stack overshoot at a pd edge: still open
   MSW discharged the series start-up stack in about 1 ns and the inner nodes
   overshot to 5.5 to 6.5 V through the channel charge of the next device.
   Weaker MSW and MSE (0.3/4) brought it to 4.0 V, and a cascode (MLBC) on the
   vlow copy took 3.35 V off MLB. A sub-nanosecond 3.35 V remains on MSVL3 at
   ff. A 50 fF MIM on the kick node cured a 4.45 V spike there but broke the
   operating point at every corner, because the MIM model's series resistor
   hangs on a femtosiemens node. A transmission gate on the start-up gates met
   both stress rows at ff but lost the start at ss.

Counter flip-flop metastable at power-up
   rst_n rose with vreg at power-up because the timer's inverter output lagged
   the rail, and with amp_ok also following the rail the counter's first
   flip-flop went metastable and the stress deck stopped at 1.3 ms. The timer
   capacitor CL3 now hangs from vreg, so rst_n stays low until the timer runs.

Wake-up and power-on steps
   At a 0.5 us step the wake-up stopped entering the 50 us pd pulse at ss, and
   the 10 us battery ramp stopped likewise. Both decks run at 0.25 us on the
   one integration setting, and the wake-up deck's pd edges take 100 ns.

Newton stalled at the reference's and the rail's folds
   ngspice's debug trace showed dynamic gmin stepping stalling at about
   2.4e-9 S where the reference starts and at 6.6e-10 S where bias_ok releases
   the pass gate, and source stepping failing at 0.1 to 0.2 % of the supply.
   The start-up now injects into vbn while bias_ok is low, a control that
   gmin's pull towards ground turns on, and MOK is wide and short so that
   bias_ok releases the pass gate at a larger gmin. The whole macro's
   operating point then converged at every corner with no shunt.

Partly started reference on a slow insertion
   On a slow battery ramp the reference stayed near vbn 0.27 V with vcp high
   and the cascodes starved, because bias_ok had risen through MOK at a low
   battery and cut the injection. The vcp sink now copies the PMOS side
   (MQP), so a high vcp pulls itself down. The insertion deck stopped at 20
   and 5 us steps where the rail starts and runs at 2 us.

Operating point at ss with the symmetric bias resistor
   With the core's new bias resistor the whole macro's operating point at ss
   fell back to the transient op again with Sparse (vreg 0.060 V), while KLU
   converged live at every corner. KLU is the solver of the macro's
   operating points. Over the mismatch run at tt three samples still fail
   with KLU, and one failed with Sparse on the old core. A transient op of
   5 ms (ngspice's optran) reached the live state but stops short of a DC
   solution (start-up bias 31.3 nA at 5 ms, 28.5 nA at 12 ms), so it is not
   used.

Kit cells on vreg defeat the operating point at 1.8 V
   With the counter's first cells on vreg the whole macro's operating point
   failed gmin stepping, source stepping and every option tried at ss and at
   tt with a 1.8 V battery, while the same cells on an ideal 1.2 V source
   converged and a transient from the fallback's end state reached the live
   rail within 1 ms. No node was found whose definition cures it, so the
   analog benches take the counter as the capacitance of its input pins, and
   steady simulates its cells in decks of their own.

Stale bias_ok after a short pd pulse: still open
   At ss_1v8_0c the core bias settles 7.04 ms after wakeup's 50 us pd pulse
   (limit 5 ms; wakeup on the deck with 12 ms windows). In the pulse vbn falls at once, but vbp rises only from
   1.17 to 1.22 V, so MOK keeps sourcing current while MBP, whose gate sits
   0.5 V over vlow, cannot pull bias_ok down: bias_ok stays at 1.8 V through
   the pulse. The DC start-up (gated by bias_ok) stays cut, and the
   reference restarts from leakage: vbn creeps from 0.01 to 0.36 V over
   2.5 ms and then regenerates, and the boost and its settling follow. A
   start-up stack of 5 devices in place of 10 changed nothing (5.39 ms in
   the 5.5 ms windows of the time), which rules the stack out. The first
   wake-up also settles late (5.62 ms), from the slow tail after the boost.
   A pd-driven pull-up of vbp, or a bias_ok reset that reaches vss without
   stressing MOK, is the next step.

Two powered-down states at ss 0 C with a 3.6 V battery: still open
   wakeup starts from ngspice's operating point with pd high, and from there
   both wake-ups at ss 0 C with a 3.6 V battery settle in 4.93 ms (signoff sim of wakeup
   at ss_1v8_0c with vdd 3.6 on 8e32a2a), which the documents once gave as met. A power-down
   that begins at the battery's insertion ends in another state: in a design
   run of the wakeup deck with the battery ramped from 0 to 3.6 V in 100 us,
   pd driven high through 1 kOhm from the same ramp and released by a 10 ns
   edge at 3 ms, vcp sits at 3.38 V at the release and the battery draws
   0.024 nA, and the bias settles in 5.51 ms (window 3 to 15 ms, final value
   moving by 0.047 % over its last millisecond). The same deck started from
   the operating point and released at 3 ms has vcp at 2.45 V, draws 5.06 nA
   and settles in 4.93 ms (design runs, not committed). The operating point is
   a second stationary power-down state; the wake-up figures that start from
   it are not the worst case after an insertion, so the row names ss 0 C as
   failing at both battery ends. No circuit change has been made for it.

Dead operating points in the mismatch run: still open
   In the op mismatch run at tt with KLU, samples 3 and 5 settle in a dead
   state (vreg 0.11 V) and samples 1, 4 and 10 stop in the transient
   fallback. In the dead state bias_ok sits at 1.07 V, so the start-up runs
   and M1 carries 58 to 62 nA, but vcp has risen to 2.76 V with the PMOS
   copy that sinks it off, and the PMOS cascodes of the reference are cut
   (vbp 3.08 V). A keeper on vcp (thick-oxide NMOS W 0.3 um, L 10 um, gate
   on vlow) made samples 1, 3, 4 and 10 live with KLU, but samples 7 and 9
   then fell dead (vcp 1.52 V, vbp 3.05 V, M2's resistor at 0.12 V) and
   sample 5 still stopped; with Sparse the same keeper left sample 10 dead
   and stopped the nominal tt and ss points. The keeper is not taken; the
   dead state's second cause, the PMOS mirror that stays off while M2
   draws current, is not yet found (op decks of the mismatch run rerun by
   hand with the keeper added, not committed).

Oscillator core
---------------

Second balance at ff 70 C
   With each trial settled, the old loop (K B = 6) read its least negative
   resistance, 115 kOhm, near 324 nA at ff, above the crystal's 80 kOhm,
   and above about 340 nA the bias jumped to a state with vs near 850 mV.
   A 120 ms start-up from 30 mV passed 326 mV still rising. The loop is now
   K B = 4 (M3 as two units, degeneration segments of 155 um, so the start-up
   current is unchanged), and the same start-up settles near 280 mV with
   mean(xi) flat. A higher balance still exists.

Detector kick that never turned off
   The replica's start-up kick from ib_ampok, first through a four-device
   stack, stopped the wake-up at ss (the stack's nodes float in power-down).
   Thin-oxide kick devices leaked 1 nA at ff 70 C with 4 mV of VGS, so the
   kick never stopped. The kick devices are single thick-oxide transistors.
   With MKD at W1/L1 the whole macro's operating point at tt failed to
   converge; at W1/L4 it converges at every corner.

Replica feed and the duty
   With M7R at W0.15/L4.25 the duty fell to 33 % at ss, because a 0.15 um
   device does not scale by W/L against M6. At W0.3/L6.5 the wake-up stopped
   at ss under every integration setting. M7R is W0.3/L8.5.

Mirror headroom
   The mirror at W1/L8 reached an inversion coefficient of 1.7 at ff and needed
   136 mV. At W2/L4 it needs 123 to 128 mV at ff. Longer cascodes or mirror
   devices moved the figure by 1 mV at most; the floor for this loop is about
   3.5 UT across an ideal weak-inversion mirror.


Thin-oxide core NMOS
   The sg13_lv NMOS carries 10 nA at a VGS of only 40 to 130 mV over corners,
   so xo, which sits at that level, fell below 4 UT at ff 70 C. At the start-up
   bias the device ran in moderate inversion and the loop drew 100 nA. The core
   NMOS and its copies in amp_ctrl are sg13_hv, which stay in weak inversion at
   a VGS of 0.4 to 0.6 V.

Bias resistor too high
   Two back-to-back diode-connected PMOS between xi and xo gave teraohms, so
   gate leakage set xi 0.4 V away from xo and the loop lost its bias. The bias
   resistor is one thick-oxide PMOS with its gate at vss, about 0.3 GOhm near
   balance, whose threshold tracks the core NMOS over corners.

Loop folded by a well on xi
   The core's bias pseudo-resistor, one thick-oxide PMOS with its well on xi,
   conducted more from xo to xi than back, so mean(xo) settled 50 to 115 mV
   below mean(xi) as the swing grew. At ff xo's trough then put M1 into triode
   at its current peak, vgdc turned up with amplitude and the loop folded into
   a state with 200 nA in the core (steady at ff, 379 mV, 9.4 % duty). The
   resistor is now two PMOS in series with both wells and the shared node on
   the middle node. A 430 nA motional drive switched on from rest then settles
   at 4.4 to 10.3 nA in the core (fold at the three corners).

Smaller loop gain broke the duty
   K 1.25 with four 108 um degeneration segments kept the start-up bias and
   brought the swing at ff down towards the plan's 230 mV, but it lowered the
   swing at every corner: 162 mV at tt and 135 mV at ss, where the output
   stage's threshold sat well off the gate's mean and the duty fell to 37.8 %
   and 20.3 %. A shorter M7R recentred tt (52.3 % at L 3 um) but left a spread
   of about 25 points over the corners. The loop is back at K 2 with 155 um
   segments.

Large start-up bias folded the driven loop
   With a start-up bias of 134 nA at ff (K 1.1, 55 um segments) a 430 nA drive
   from rest clipped xo against vss and vs and the loop climbed to about
   400 nA. The start-up bias stays near 78 nA at ff.

Low-pass buffer
---------------

Input pair out of range
   The first buffer had a PMOS input pair for a gate level of 0.14 to 0.37 V.
   With the thick-oxide core, xi sits at 0.4 to 0.65 V and the tail lost its
   headroom at ss 0 C. The buffer now has an NMOS input pair with a PMOS mirror
   load, and its tail copies ib_buf one to one.

Tail current three times too high at ff 70 C
   The first ib_buf diode sat at a VGS of 35 mV, below saturation, so its
   mirror gained three times. A low W/L diode (0.15/50) keeps its VGS above
   4 UT.

Output stage
------------

Duty set by the replica feed
   The clock duty was 70 % at tt. A stronger replica NMOS did not move it,
   because the replica's supply node adjusts until the average current through
   the replica equals its feed. The feed from amp_ctrl's mirror was cut from a
   fifth of the core current to about a thirtieth, which centres the duty.

Restorer threshold and crowbar
   An inverter on the replica's own supply followed by a cross-coupled shifter
   drew 0.3 to 2.7 nA of the replica feed and collapsed its supply at ff 70 C.
   The restorer is one NMOS with a PTAT load.

Regenerative restorer stopped the simulator
   A pull-up fed back from clk made node a snap, and with the thick-oxide
   replica the whole-circuit transient stopped with 'timestep too small' at xi
   under both integration methods. The feedback device was removed. The
   restorer NMOS is thick oxide so its threshold sits near the middle of the
   replica swing.

Fast clock stages stop the search
   Two thick-oxide stages on vreg give clk edges of 2 to 5 ns and 0.2 to
   0.3 nA of crowbar in the counter's first flip-flop, but each stops steady's
   first trial with 'timestep too small' at xi under its trapezoidal settings,
   and stopped the long start-up at 22.8 ms. The slow stage stays until the
   searches can resolve nanosecond edges.

Sharper stages on their own supply
   To rule out coupling through the rail, the present stage and two more
   thick-oxide inverters (L 0.45 um) were fed from vreg through a 14 kOhm
   rhigh with a 1.2 pF MIM unit to hold their switching charge. steady's
   first trial at tt then stopped with 'timestep too small' at xi after
   3.9 us, earlier than the 33 us of the same stages on vreg (steady at
   tt_3v3_27c on variant netlists of f54dae8, not committed). The stop is not
   the rail. clk_edge stays open after three attempts.

Counter flip-flop in the macro's transient
   With the kit's sg13g2_dfrbp_1 on vreg, the macro's operating point fell into
   the dead state, and with the operating point held every run stopped with
   'timestep too small' at xi within 64 us. The flip-flop on an ideal copy of
   clk ran, on the macro's clk it stopped. steady now drives it from the
   recorded clk in a deck of its own and adds its supply current to ibat.

Fast stages stop the search at 250 ns
   Two thick-oxide inverters after the old stage give clk edges of 7 to
   11 ns, but a search run at 250 ns then stopped at 33 us to 0.93 ms with
   'timestep too small', between clk edges as well as at them. Holding vreg
   with an ideal source cures it, holding any one regulator node only moves
   the stop, and 5 fF of wire load on each of the stage's inner nodes does
   not help. The searches run at 100 ns, which costs about 2.5 times the
   time of a run. A final stage of W 8 um and W 4 um stopped even at 100 ns.

Kit cells stop the macro's transient
   The kit's flip-flop or buffer on clk and vreg stopped the macro's
   transient at its first clk edge (3.8 us). It runs through with vreg held
   or with the cell on an ideal rail, and a 10 kOhm and MIM filter on its
   supply did not cure it. Gear integration stops a deck of these cells alone
   without any message, so their decks are trapezoidal.

Counter run stopped at a clk edge
   The run that reads the routed counter's quiescent current stopped with
   'timestep too small' at an internal net of a flip-flop (5.006 us, at
   tt_3v3_27c in a clean-clone CI run of fc6ce1e) on a 1.19 V rail at reltol
   1e-4, while 1.185 and 1.2 V ran. The deck now takes the default tolerances,
   then a damped trapezoidal rule, then Gear; on rails of 1.19 and 1.1933 V
   the default run finishes. The figure moves by about 1 nA with the setting
   and the count in the flip-flops (6.7 to 8.1 nA over those runs).

Supply current counted four of the counter's clocked cells
   steady took the routed counter's quiescent current and added the clock
   current only of its first cells (the clock tree's root, one leaf buffer
   and two flip-flops), so the other leaf buffer and twelve flip-flops
   entered with their leakage alone: the battery current read 58.0 nA at tt
   in the CI run of a93dfd8. The whole routed counter now runs on the
   stage's clk, and tt reads 66.2 nA, 17.4 nA of it in the counter (steady
   at tt_3v3_27c on the changed code). On the full clk record, a point
   every 20 ns, that deck ran past steady's 30-minute time-out: each point
   is a breakpoint. clk is thinned to the points that hold it within 1 mV,
   and the deck takes about 40 s.

Search trials stopped at ff 70 C
   With the fast clock stages, search trials at ff_3v6_70c stopped at xi under
   both trapezoidal settings at the 100 ns step (line's first trial at
   0.44 ms, ripple's fourth at 0.69 ms, in a clean-clone CI run of fc6ce1e).
   itl4 = 100 stopped at the same instant, xmu = 0.3 moved the stop to
   0.99 ms, and a 50 ns step ran through. A search trial that stalls under
   both settings now runs again at half the step; a final window and the
   ripple pair keep their own steps. At ff_3v6_70c the first setting stalled
   in six of the model bench's first seven search runs (model at ff_3v6_70c
   on af710da, which passed its 20-minute time-out), so once a run has
   finished under the second setting the later runs of that bench start
   from it.

Fold deck stopped with the fast clock stages
   The fold deck stops with 'timestep too small' at vbat at tt_3v3_27c
   (4.44 ms of 6 ms). At the stop the stages a, b, c and clk all sit near
   mid-rail together. Gear, a 10 uV vntol, xmu 0.45, itl4 = 100, KLU, a 50 ns
   step, no shunt, a 1 mOhm battery and a 100 nF battery capacitor each
   stopped between 0.39 and 4.44 ms. With the slow stage the same deck ran
   (4.4, 5.4 and 10.3 nA at tt, ss and ff on the core before the symmetric
   bias resistor). The deck now prints no figure from a run that stopped
   before its end.

clk's edge read at the search step
   steady read clk's slower edge from the macro's own final window at its
   100 ns step, and the figure moved from run to run: 5.1, 9.1 and 11.0 ns
   at ff_3v6_70c (the CI run of e2eb8e0, steady on 018f3b1, steady on the
   integrated code), 8.7 and 9.5 ns at tt_3v3_27c. The output stage alone
   on the recorded xi of the tt run gave 4.2 ns at a fixed 1 ns step, 3.9 ns
   at 0.5 ns, 3.9 ns at reltol 1e-5 with a 50 ns limit, 4.3 ns at reltol
   1e-4 and 6.0 ns at a fixed 3 ns step. steady now reads the edge from that
   stage deck at reltol 1e-5, and the first cells run on its clk; the
   macro's own reading is printed beside it as clk_edge_macro_ns.

Layout
------

Two layout builds raced in the temporary folder
   In the CI run of a93dfd8 the planted fault well_on_xi failed to build: the
   kit's pycell library, imported by layout/resistor_cell.py, writes and
   deletes via_stack_code_pre.py in the temporary folder, and the two layout
   faults build at once, so one build deleted the other's file. The Makefile
   now gives that step a temporary folder inside the build.

MIM units limited to 30 um
   Magic's cap_cmim generator draws at most 30 by 30 um, so the 6 pF and 5 pF
   capacitors are arrays of 28 um units (1.2 pF), and the schematic lists the
   same units so that LVS compares like with like. C_LF is 8 units (9.6 pF),
   5 % under its first value.

Narrow devices crowd their gate contacts
   The generator's drain and source vias on devices narrower than 0.25 um sit
   0.16 um from the gate contact's metal (M1.b, 0.18 um). Such devices are
   generated without those vias, and the layout script puts its own via beside
   each contact strip, on the side away from the gate.

Wells of different nets merged
   With 1.2 um between guard rings, the wells of M2 (on vs) and M9 (on xi) met
   and LVS shorted xi to vs. The rings stand 2.5 um apart.

Bottom plates on one sheet
   One Metal5 sheet under every MIM unit broke the slit rule (no Metal5 wider
   than 30 um without slits). The bottom plates are joined by 3 um bridges.

Resistor markers
   Magic writes rhigh without EXTBlock and nSD, so LVS found no resistor. A
   KLayout script adds both over each resistor's poly. The replica's 80-segment
   resistor drawn by Magic's own snake failed six resistor rules at its last
   head, so it is the kit's own rhigh cell (w 0.5 um, l 155 um, 79 bends), read
   into Magic as it is. Magic places a read cell by its origin, not its box,
   which first left both ends of that resistor unconnected.

