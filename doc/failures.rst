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

Oscillator core
---------------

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
