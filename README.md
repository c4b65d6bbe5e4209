# pacexo

pacexo is a 32.768 kHz crystal oscillator hard macro for IHP SG13G2. It runs
from a 1.8 to 3.6 V coin cell, draws under 80 nA at 3.3 V and 27 C on
typical silicon, and gives a rail-to-rail clock for a wearable patch chip. A
subthreshold regulator makes a 1.2 V rail, a current-reusing Pierce core
drives the off-chip crystal, and a Vittoz amplitude loop holds the gate
swing near 200 mV peak to peak, so the core draws only the current that the
crystal needs.

```
 vbat ──┬─────────────── battery domain, sg13_hv ───────────────────────────────┐
        │ pd ─► pd_ctrl ─ vclamp, boost, bias_ok, rst_n                          │
        │ ptat_ref ─ nA currents ─┬─► vref ─► reg_amp ─► reg_pass ─► vreg 1.2 V, 20 pF
 ───────┴─────────────────────────┼──────── regulated domain, vreg ─────────────────
                                  ├─► amp_ctrl ─ vs ─► pierce_core ─ xi, xo ─► crystal
                                  │     ▲ vgdc            6 pF on xi and on xo
                                  ├─► lpf_buffer ◄─ xi
                                  └─► out_stage ◄─ xi ─► replica ─► restorer ─► clk
```

Every analog block is on transistors, and the oscillator core (xo_core: the
Pierce core, the amplitude loop, the low-pass buffer and their capacitors) is
drawn in Magic and simulated from its extracted netlist in every bench. The
regulator, the power-down control and the output stage are simulated from their
schematics. The clock_ok counter has its self-checking bench and goes through
the kit's OpenROAD flow, and a first Python model predicts the settled swing
and the start-up time. `doc/datasheet.md` collects the figures.
`signoff/pending` lists every row and part that is not met or not built, with
its figure and reason.

## Results

Figures from the clean-clone CI run of commit a93dfd8 (`.ci/run` with an empty
HOME, the drawn core extracted in every bench), except supply_current,
powerdown_current and the rows of the wakeup bench: those come from `signoff
sim` runs of steady, powerdown and wakeup at each corner on commit 20f32ce,
whose decks read them later and count the whole counter (below). Rows on
`signoff/pending` are marked open.

| row | limit | tt_3v3_27c | ss_1v8_0c | ff_3v6_70c | bench | state |
|---|---|---|---|---|---|---|
| supply_current | at most 80 nA at tt | 66.2 nA (48.8 macro, 17.4 counter) | (49.1 nA) | (268 nA) | steady | met |
| clock_typical | 32775 to 32841 Hz at tt | 32793.8 Hz | | | steady | met |
| clock | 32775 to 32841 Hz | 32793.8 Hz | 32792.7 Hz | 32795.1 Hz | steady | met |
| gate_swing | 100 to 300 mV | 203.0 mV | 169.8 mV | 278.0 mV | steady | met |
| clock_duty | 40 to 60 % | 49.1 % | 41.3 % | 56.8 % | steady | met |
| clock_swing | at least 95 % | 100.4 % | 100.3 % | 100.3 % | steady | met |
| negative_resistance | at least 240 kOhm | 414 kOhm | 303 kOhm | 575 kOhm | rneg | met |
| frequency_line | at most 3 ppm | 0.22 ppm | 0.12 ppm | 0.33 ppm | line | met |
| period_ripple | at most 1 ppm | 0.013 ppm | 0.0062 ppm | 0.016 ppm | ripple | met |
| ripple_step_agreement (project) | at most 0.1 ppm | 0.044 ppm | 0.011 ppm | 0.038 ppm | ripple | met |
| wakeup_rail | at most 5 ms | 1.33 ms | 3.02 ms | 0.64 ms | wakeup | met |
| wakeup_bias | at most 5 ms | 3.68 ms | 7.04 ms | 1.97 ms | wakeup | open |
| wakeup_start | at least 10 nA | 43.1 nA | 28.6 nA | 79.4 nA | wakeup | met |
| wakeup_reference | at least 1 nA | 2.37 nA | 1.57 nA | 4.00 nA | wakeup | met |
| poweron_start | at least 10 nA | 42.1 nA | 28.5 nA | 78.2 nA | poweron | met |
| poweron_reference | at least 1 nA | 2.33 nA | 1.57 nA | 3.94 nA | poweron | met |
| regulator_stability | at least 45 deg | 67.5 deg | 73.8 deg | 61.1 deg | regloop | met |
| buffer_stability | at least 60 deg | 89.4 deg | 89.5 deg | 89.4 deg | bufloop | met |
| powerdown_current | at most 10 nA at 70 C | 1.10 nA | 0.27 nA | 4.44 nA | powerdown | met |
| model_swing | at most 15 % | 11.5 % | 14.5 % | 6.0 % | model | met |
| startup_time (stretch) | at most 1 s | 0.32 s | 0.45 s | 0.23 s | model | met |
| wakeup_rail_peak (project) | at most 1.4 V | 1.23 V | 1.27 V | 1.22 V | wakeup | met |
| poweron_rail_peak (project) | at most 1.4 V | 1.24 V | 1.26 V | 1.23 V | poweron | met |
| brownout_rail, brownout_bias (project) | at most 5 ms | 0 ms | 0 ms | 0 ms | brownout | met |
| brownout_start (project) | at least 10 nA | 41.9 nA | 28.5 nA | 78.2 nA | brownout | met |
| fold (project) | at most 20 nA | no figure | no figure | no figure | fold | open |
| operating_point (project) | 1.1 to 1.35 V | 1.193 V | 1.242 V | 1.192 V | op | met |
| insertion_rail (project) | at most 2 % | 0 % | 0 % | 0 % | insertion | met |
| insertion_level (project) | 1.1 to 1.35 V | 1.193 V | 1.242 V | 1.192 V | insertion | met |
| amp_ok_settled (project) | at least 0.9 of vreg | 1.0 | 1.0 | 1.0 | steady | met |
| amp_ok_startup (project) | at most 0.1 of vreg | 4.3e-10 | 8.3e-11 | 2.0e-8 | wakeup | met |
| vs_drift (project) | at most 1 mV | 0.005 mV | 0.077 mV | 0.51 mV | steady | met |
| clk_edge (project) | at most 10 ns | 3.91 ns | 5.41 ns | 1.99 ns | steady | met |
| mirror_headroom (project) | at most 100 mV | 103.6 mV | 89.8 mV | 127.7 mV | headroom | open |
| stress_thick_oxide (project) | at most 3.3 V | 3.29 V | 1.80 V | 3.46 V | stress | open |
| stress_thin_oxide (project) | at most 1.5 V | 1.05 V | 1.15 V | 1.00 V | stress | met |

The logic rows (no failure and no unknown after reset), the flow rows (no
violation, 5 % derate, 24.4 us of setup slack and 0.14 ns of hold slack at
the fast library, no decap cell) and the counter's leakage (7.25 nA at the
typical library, at most 9 nA) are met in the same run.

The supply current at ss and ff is printed in parentheses because its row
holds only at tt. steady adds to the macro's battery current the current of
the whole routed counter (its gate netlist in the kit's cells) on vreg, run
on the output stage's clk: 17.4 nA at tt, 12.1 nA at ss, and 190 nA at ff
3.6 V 70 C.

clk's edge comes from the output stage run again on the recorded xi at
reltol 1e-5 (doc/failures.rst). The macro's own 100 ns run read 6.0, 7.5 and
9.1 ns for the same edges (clk_edge_macro_ns).

In the mismatch run at tt, six of the ten samples gave a gate swing of 182.6
to 214.5 mV, a duty of 43.6 to 51.6 % and amp_ok high. Samples 1, 4, 5 and 10
give no figure, because the macro's own operating point stops in ngspice's
transient fallback; in the op mismatch run samples 1, 4 and 10 stop and
samples 3 and 5 settle in a dead state. The five mismatch rows stay open.

The fold deck stops with 'timestep too small' at every corner since the fast
clock stages came in, so the fold row and its planted fault (the bias
resistor's wells on xi) stay open. At ss 1.8 V 0 C the core bias settles
7.04 ms after a 50 us pd pulse, because bias_ok stays high through the pulse
and the reference restarts from leakage, and 5.62 ms after the first release.
With a 3.6 V battery at ss 0 C the bias settles in 4.93 ms from the powered-down
operating point (signoff sim of wakeup at ss_1v8_0c with vdd 3.6 on 8e32a2a),
but fails the limit after a power-down that began at the battery's insertion
(a design run from a battery ramp, in the design failures).
The wakeup deck takes each final value at the end of a 12 ms window and
prints a settling time only where the value moves by less than a tenth of
the 2 % band over the window's last millisecond. powerdown reads the current
150 to 200 ms after the battery ramp, once leakage has stopped moving the
powered-down cascode nodes. The low-headroom mirror needs about
3.5 UT, over the 100 mV row at 27 and 70 C, and a stack node at a pd edge
overshoots the thick-oxide rating at 3.6 V. Each is on the pending list with
its reason.

The CI run of a93dfd8 ended SIGNOFF OPEN for pacexo, with every failure on the
pending list, and SIGNOFF PASS for xo_core. `.ci/run` exited 0 after
53.4 minutes of wall time and 267 CPU-minutes on an 8-core machine, over the
150 CPU-minute budget of the plan. Read from the times of each run's files, the
benches' runs took: steady 105 minutes (13 runs, 8 to 14 minutes each),
ripple 40, model 24, line 22, insertion 12, the other plain decks 30 in all,
and the planted faults 18 minutes of the run's wall time (the model fault
reruns the model bench at three corners); the counter's flow, the netlists and
the tests take the rest.

The clean-clone CI run of fbcd1de (the same circuit and benches, with the
layout build's temporary folder mended) gave the same figures and ended
SIGNOFF OPEN, exit 0, after 62.0 minutes of wall time and 323 CPU-minutes: the
well_on_xi fault now builds and runs the fold deck at three corners.

The clean-clone CI run of 5d07c1a (the whole counter in steady, and the later
power-down and wake-up reads) gave the same steady, powerdown and wakeup
figures as the sim runs on 20f32ce above, and ended SIGNOFF OPEN for pacexo
with every failure on the pending list and SIGNOFF PASS for xo_core, exit 0.
It took 113.8 minutes of wall time and 574 CPU-minutes (bash's time: 570.8
user, 3.2 system) on an 8-core machine: nearly four times the 150 CPU-minute
budget, and close to CI's 120-minute stop. By the times of each run's files
every bench took about twice its time in the a93dfd8 run (steady 203 minutes,
ripple 89, model 56 and 64 more in the model fault, line 50), while wakeup
(9.3 minutes for three corners) and powerdown (1.6) are shorter than before.

The clean-clone CI run of abd2dc1 (the same circuit and benches; a clone
beside the working copy, HOME an empty folder, timed by `/usr/bin/time -v
bash .ci/run`) gave the same figures, ended SIGNOFF OPEN for pacexo with
every failure on the pending list and SIGNOFF PASS for xo_core, exit 0, and
took 60.1 minutes of wall time and 322 CPU-minutes (320.3 user, 2.2
system) on the 8-core machine: over twice the 150 CPU-minute budget; on a
2-core machine it would run about 160 minutes, past CI's 120-minute stop.
The budget row of the design review (R32) is open.

xo_core's own sign-off (`signoff/xo_core.toml`) passed in that run: drc, lvs
and pex on the drawn core (104,727 um2), and negative_resistance from .ac on
its extracted netlist at its five corners. The planted layout fault (the load
capacitor on xi drawn one unit short) was caught by lvs, the planted circuit
fault (a degeneration segment drawn ten times too long) by
negative_resistance, the planted logic fault (a count that starts from one)
by logic_bench, and the planted model fault (the Bessel shift dropped) by
model_swing.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic,
KLayout's Python module (in `$PYTHON_EXE`), Python 3 with numpy, scipy and
pytest, and `signoff`, the sign-off tool that the
project needs. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on the pending list, `signoff/pending`.

Simulate the settled macro at the typical corner and print its figures:

    make sim BENCH=steady CORNER=tt_3v3_27c

The search prints each trial as it runs and ends with the figures and the rows
met and missed. It takes about 8 minutes on one core at tt (14 at ff). A
missed row is a result, so the command fails only when a run gives no figure. Any bench of
`signoff/pacexo.toml` and any of its corners can be named, and the runs are
kept in `build/sim`.

Run the tests and the whole sign-off as CI does:

    make ci

Both commands first run `make setup`, which installs the Python packages and
Icarus Verilog when they are missing and checks the other tools. `.ci/run`
installs make and pip and then calls `make ci`, which takes about 55 minutes
of wall time on 8 cores.

## The drawn core

`layout/xo_core.tcl` draws xo_core in Magic in batch (`make layout`, about
2 s) with the kit's device generators and explicit wires. The devices stand
in four rows, each in its own guard ring. Drains and sources rise on Metal3 to
one Metal4 track per net above their row, gates and rings fall to one track
per net below it, and a net with tracks in several places is joined by a
Metal5 column at the left. The M1/M3 pair, its start-up replica and the
loop's mirror stand in common centroid between dummies. The 35 MIM units
(28 um, 1.2 pF each) stand in columns above the rows, with their bottom plates
on vss. The replica's 80-segment resistor is the kit's own rhigh cell, which
`layout/resistor_cell.py` writes with KLayout for Magic to read.
`layout/mark_resistors.py` adds the rhigh markers that Magic leaves out of its
GDS, and `make picture` redraws `doc/layout.png`.

![xo_core layout](doc/layout.png)

`signoff/xo_core.toml` judges the drawn core alone: the kit's DRC deck, LVS
against `build/spice/xo_core.spice` (its three leaves and `spice/xo_core.sp`),
extraction, and negative_resistance from .ac on the extracted core at five
corners, with the bias blocks simulated beside it from their schematics.

## The clock_ok counter

`rtl/clock_ok_counter.sv` synchronises amp_ok into the clk domain with two
flip-flops (the second one holds it until reset) and raises clock_ok on the
1,024th counted edge. rst_n clears every flip-flop at once. The count is an
11-bit LFSR, which needs one XNOR where a binary count needs an incrementer,
because leakage sets the counter's current at 32.768 kHz. The LFSR is held in
reset until amp_ok is held and again once clock_ok is high, so it toggles only
while it counts. A binary count with enables leaked 9.19 nA in the same flow
(flow bench on 546a621).

`benches/logic/clock_ok_counter_tb.sv` is a self-checking testbench. Its
reference model counts the rising clk edges since reset and notes the first
edge that sampled amp_ok high. The count starts two edges after that one, and
clock_ok must rise on the 1,024th counted edge and stay high until rst_n falls.
clk runs at 30.518 us, and amp_ok and rst_n change at times drawn from a fixed
seed, so they fall at many phases of clk. A stimulus that lands on a rising
edge counts as a failure.

| case | checks |
|---|---|
| power_up | reset from the unknown power-up state |
| count_1023, count_1024 | clock_ok low after exactly 1,023 counted edges and high after 1,024, then held for 1,100 more edges |
| reset_after_clock_ok | clock_ok falls when rst_n is asserted |
| chatter | glitches between rising edges leave the counter idle, then amp_ok changes 24 times before it settles high |
| amp_ok_falls | amp_ok falls after 300 counted edges, and the count goes on |
| reset_mid_count | rst_n asserted after 600 counted edges with clk running, then a full count |
| release_before_edge, release_after_edge | rst_n released 2 ns before and 2 ns after a rising edge |
| second_run | a second count after reset, with amp_ok low for the first 100 edges |

After every assertion and release of rst_n the bench counts the flip-flop and
output bits that are X or Z (reset_unknowns). `benches/logic/run.py` runs the
bench in Icarus Verilog 13 on the RTL and then on a gate netlist that Yosys
maps to the kit's typical 1.2 V library, with the kit's cell models. It prints
failures and reset_unknowns summed over both runs, and exits non-zero with no
figure when a tool is missing, a compile fails or a run ends without its
summary. Icarus 12 leaves the cell models' delayed clock and data undriven, so
the script refuses it. The cell models have zero delay, so the gate run shows
X propagation but not timing. Both runs gave no failure and no unknown bit in
9,244 checks each (logic bench on b238fed). The planted fault
`tests/faults/short_count.patch` sets the LFSR's last state one step early,
and the same bench then gave 26 failures.

`make flow` (`flow/run.sh`, about 45 s) takes the counter through the kit's
stock OpenROAD flow. Because leakage and not speed counts at 32.768 kHz, the
flow maps to single-drive cells, leaves the ports unbuffered, builds the clock
tree from sg13g2_buf_1 with clusters of at most 8 sinks and fills empty rows
with fill cells only, since the decap cells leak 52 pA/um2. The power grid is
a Metal4 and Metal5 ring with Metal4 stripes, which leaves the top metals free
for the macro. `flow/constraint.sdc` sets clk to 30517.6 ns with input and
output delays of 20 % of the period. The script then loads the final database
in OpenSTA one library corner at a time with a 5 % derate and prints the
slacks, the routing and antenna violations, the count of decap cells and the
leakage at the typical library on 1.2 V, summed from the Liberty over every
placed cell.

| figure | value |
|---|---|
| cells | 28, 14 of them flip-flops |
| cell area | 812.9 um2 |
| die | 3631.9 um2 |
| violations | 0 |
| setup slack, slow and fast | 24413.3 ns, 24413.8 ns |
| hold slack, slow and fast | 0.320 ns, 0.136 ns |
| decap cells | 0 |
| leakage | 7.25 nA (6.98 nA from OpenSTA's report_power) |

These figures come from the flow bench on b238fed. The flow stops at the
final database and writes no GDS, and no KLayout DRC of the counter was run.

### The counter in the macro's netlist

`make netlist` also routes the counter with the stock flow (in `build/counter`)
and writes the routed netlist, fill cells included, as instances of the kit's
standard cells (`flow/counter_spice.py`, with OpenROAD's `write_verilog
-include_pwr_gnd` and Yosys's `write_spice`). `spice/pacexo.sp` holds it as the
block `xcounter` on vreg, so clock_ok is a pin of the macro's netlist.

The kit's cells on vreg stop the macro's transient at their first clk edge and
defeat its operating point with a 1.8 V battery (doc/failures.rst), so the
analog benches define `clock_ok_counter` as the Liberty capacitance of its input
pins (`spice/counter_load.sp`). steady then adds the counter's own current to
the battery current: the whole routed counter runs on vreg's mean in a deck of
its own, on the clk of the output stage driven by the recorded xi (the same
run gives clk's edge), and its mean current over ten cycles counts every
clocked cell's edges and every cell's leakage. Its LFSR is held in reset, as
once clock_ok is high; its synchroniser, armed and done flip-flops hold 0
where the settled counter holds 1.

## The model

`pacexo/model.py` follows the three-point oscillator analysis of An Ultra Low
Power Frequency Reference For Timekeeping Applications (sections 2.1 to 2.3)
and the plan's Vittoz loop, with numpy and scipy only.

- The critical transconductance is w^2 Rm (C1 C2 + C0 C1 + C0 C2)^2 / (C1 C2),
  and the pulling is Cm / (2 (C0 + C1 C2 / (C1 + C2))).
- The loop starts at I_st = B UT ln(K B) / R. At a gate amplitude V1 the
  gate's DC level falls by n UT ln I0(x), with x = V1 / (n UT).
- The swing settles where the loop's current equals the current whose
  fundamental transconductance, gm 2 I1(x) / (x I0(x)), gives a negative
  resistance of exactly Rm.
- The envelope grows at (Rneg - Rm) / (2 Lm) from the crystal's thermal
  motional current until amp_ok at 0.65 of the settled swing. startup_s adds
  1,024 clock periods and the 5 ms wake-up limit.
- The ripple path is one pole from the battery to vreg, followed by the core's
  period sensitivity to vreg. Period jitter is an estimate from a gate noise
  density and is labelled as one. Neither is printed by a bench yet.

`tests/test_model.py` checks each relation on a case with a known answer.
The `model` bench (`pacexo/model_bench.py`) takes the loop's current against
vgdc, the core's transconductance and the pin loads from a `.dc` sweep and
`.ac` points of the macro with vgdc held, at the bench's corner, solves the
model, and then runs the steady search from the model's estimate for the
transistor swing.

| corner | model swing | transistor swing | swing_error_pct | startup_s (model) |
|---|---|---|---|---|
| tt_3v3_27c | 179.6 mV | 203.0 mV | 11.5 % | 0.316 s |
| ss_1v8_0c | 145.2 mV | 169.8 mV | 14.5 % | 0.451 s |
| ff_3v6_70c | 261.3 mV | 278.0 mV | 6.0 % | 0.231 s |

These figures come from the CI run of a93dfd8. The model leaves out the
offset that the swing rectifies in the low-pass buffer, which puts vgdc about
8.5 mV above mean(xi) in the tt and ss searches, so its swing reads low; at ss
the error is near the 15 % limit. The bench takes a solver only when the free
operating point and every held-vgdc point are live: with KLU one held point at
ss fell dead, with Sparse all are live (doc/failures.rst).
`tests/faults/no_bessel_shift.patch` drops the Bessel shift, and model_swing
catches it (planted fault of `signoff/pacexo.toml`).

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | xschem leaf cells, one block a file |
| spice/ | hand-written SPICE levels above the leaves (regulator, xo_core, pacexo), and the counter's pin loads and its first flip-flop for the clk crowbar bench |
| layout/ | the Magic script of xo_core and its KLayout helpers |
| benches/ | ngspice decks, the crystal fixture, the counter's testbench, and `design.toml` for the long runs outside CI (`make startup-long`, `make clk-crowbar`) |
| rtl/ | the clock_ok counter in SystemVerilog |
| flow/ | the counter's configuration and script for the stock OpenROAD flow, and the writer of its SPICE block |
| pacexo/ | measurement code, the search benches (settled state, ripple, line), the model and its bench, and the stress post script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code and the device ranges; tests/faults holds planted faults |
| doc/ | design review, design failures, the layout picture |
