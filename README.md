# pacexo

pacexo is a 32.768 kHz crystal oscillator hard macro for IHP SG13G2. It runs
from a 1.8 to 3.6 V coin cell, draws well under 80 nA, and gives a
rail-to-rail clock for a wearable patch chip. A subthreshold regulator makes a
1.2 V rail, a current-reusing Pierce core drives the off-chip crystal, and a
Vittoz amplitude loop holds the gate swing near 200 mV peak to peak, so the
core draws only the current that the crystal needs.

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
schematics. The Python model, the clock_ok counter with its flow, and the
datasheet are not done yet. `signoff/pending` lists every row and part that is
not met or not built, with its figure and reason.

## Results

Figures from the CI run of commit 4d4042e (`.ci/run` on a clean clone with an
empty HOME, every bench at every corner, schematic netlists, no layout). Each
names its bench and corner. Rows on `signoff/pending` are marked open.

| row | limit | tt_3v3_27c | ss_1v8_0c | ff_3v6_70c | bench | state |
|---|---|---|---|---|---|---|
| supply_current | at most 80 nA at tt | 44.5 nA | (33.8 nA) | (307 nA) | steady | met |
| clock_typical | 32775 to 32841 Hz at tt | 32785.1 Hz | | | steady | met |
| clock | 32775 to 32841 Hz | 32785.1 Hz | 32785.6 Hz | 32807.2 Hz | steady | met |
| gate_swing | 100 to 300 mV | 240 mV | 195 mV | 450 mV | steady | open |
| clock_duty | 40 to 60 % | 52.6 % | 42.0 % | 21.8 % | steady | open |
| clock_swing | at least 95 % | 100.1 % | 100.1 % | 100.0 % | steady | met |
| gate_swing_mismatch | 100 to 300 mV, 10 samples | 229 to 260 mV | | | steady | met |
| clock_duty_mismatch | 40 to 60 %, 10 samples | 51.2 to 55.4 % | | | steady | met |
| clock_swing_mismatch | at least 95 %, 10 samples | 100.1 % | | | steady | met |
| powerdown_current | at most 10 nA at 70 C | 0.37 nA | 0.015 nA | 2.40 nA | powerdown | met |
| negative_resistance | at least 240 kOhm | 419 kOhm | 307 kOhm | 581 kOhm | rneg | met |
| period_ripple | at most 1 ppm | 0.61 ppm | 0.04 ppm | 1.34 ppm | ripple | open |
| frequency_line | at most 3 ppm | 0.07 ppm | 0.01 ppm | 0.27 ppm | line | met |
| wakeup_rail | at most 5 ms | 1.06 ms | 1.57 ms | 0.45 ms | wakeup | met |
| wakeup_bias | at most 5 ms | 2.81 ms | 4.53 ms | 1.71 ms | wakeup | met |
| wakeup_start | at least 10 nA | 43.0 nA | 29.1 nA | 78.9 nA | wakeup | met |
| wakeup_reference | at least 1 nA | 2.37 nA | 1.58 nA | 3.99 nA | wakeup | met |
| poweron_start | at least 10 nA | 42.0 nA | 28.1 nA | 77.8 nA | poweron | met |
| poweron_reference | at least 1 nA | 2.33 nA | 1.57 nA | 3.94 nA | poweron | met |
| regulator_stability | at least 45 deg | 67.6 deg | 73.9 deg | 61.1 deg | regloop | met |
| buffer_stability | at least 60 deg | 89.9 deg | 90.0 deg | 90.1 deg | bufloop | met |
| wakeup_rail_peak (project) | at most 1.4 V | 1.23 V | 1.27 V | 1.23 V | wakeup | met |
| poweron_rail_peak (project) | at most 1.4 V | 1.25 V | 1.29 V | 1.34 V | poweron | met |
| ripple_step_agreement (project) | at most 0.1 ppm | 0.18 ppm | 0.10 ppm | 0.24 ppm | ripple | open |
| amp_ok_settled (project) | at least 0.9 of vreg | 1.0 | 1.0 | 0.0 | steady | open |
| amp_ok_settled_mismatch (project) | at least 0.9 of vreg, 10 samples | 1.0 | | | steady | met |
| amp_ok_startup (project) | at most 0.1 of vreg | 0.0 | 1.0 | 0.0 | wakeup | open |
| mirror_headroom (project) | at most 100 mV | 550 mV | 432 mV | 335 mV | steady | open |
| stress_thick_oxide (project) | at most 3.3 V | 13.3 V | 2.4 V | 14.5 V | stress | open |
| stress_thin_oxide (project) | at most 1.5 V | 5.3 V | 3.5 V | 5.0 V | stress | open |

The supply current at ss and ff is printed in parentheses because its row
holds only at tt. The frequency_line figures still take the settled bias from
one first-guess trial at each battery level, not from the energy-balance
search, and the ripple figures stand only once ripple_step_agreement is met.
The planted fault (a degeneration segment of the amplitude loop drawn ten
times too long) is caught by negative_resistance in the same run.

The model, the clock_ok counter and its flow, and the layout are not built, so
their rows (model_swing, startup_time, logic_*, flow_*) have no bench yet.

The whole `.ci/run` of that commit (package installation, netlisting, the
pytest tests and `signoff run signoff/pacexo.toml`) took 1141 s of wall time
and 8062 s of user CPU time, about 134 CPU-minutes, on an 8-core machine. The
CI run of e4f3686, which only moved the shunt option into one file, gave the
same figures in 1258 s of wall time and 8725 s of user CPU time (145
CPU-minutes), so the sign-off sits close to its 150 CPU-minute budget.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic,
KLayout's Python module (in `$PYTHON_EXE`), Python 3 with numpy, scipy and
pytest, and `signoff`, the sign-off tool that the
project needs. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on the pending list, `signoff/pending`.

Simulate the settled macro at the typical corner and print its figures:

    make sim BENCH=steady CORNER=tt_3v3_27c

Run the tests and the whole sign-off as CI does:

    make ci

`.ci/run` installs the packages and then calls `make ci`.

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

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | xschem leaf cells, one block a file |
| spice/ | hand-written SPICE levels above the leaves: regulator, xo_core, pacexo, and the counter's first flip-flop as a load |
| layout/ | the Magic script of xo_core and its KLayout helpers |
| benches/ | ngspice decks, the crystal fixture, and `design.toml` for the long runs outside CI (`make startup-long`, `make clk-crowbar`) |
| pacexo/ | measurement code, the search benches (settled state, ripple, line) and the stress post script |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code and the device ranges; tests/faults holds planted faults |
| doc/ | design review, design failures, the layout picture |
