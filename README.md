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

This is a first cut: every analog block is on transistors and the whole macro
oscillates at the typical corner. The slow and fast corners, the layout, the
Python model, the clock_ok counter with its flow, and the datasheet are not
done yet; `signoff/pending` lists every row and part that is not met or not
built, with its figure and reason.

## Results

Figures from the CI run of commit d456d6e (`.ci/run` on a clean clone, every
bench at every corner, schematic netlists, no layout). Each names its bench
and corner; "none" is a run that gave no figure. Rows on `signoff/pending`
are marked open.

| row | limit | tt_3v3_27c | ss_1v8_0c | ff_3v6_70c | bench | state |
|---|---|---|---|---|---|---|
| supply_current | at most 80 nA at tt | 43.9 nA | (37.1 nA) | (307 nA) | steady | met |
| clock_typical | 32775 to 32841 Hz at tt | 32785.1 Hz | | | steady | met |
| clock | 32775 to 32841 Hz | 32785.1 Hz | 32784.1 Hz | 32807.1 Hz | steady | met |
| gate_swing | 100 to 300 mV | 239 mV | 224 mV | 450 mV | steady | open |
| clock_duty | 40 to 60 % | 52.5 % | 42.6 % | 21.8 % | steady | open |
| clock_swing | at least 95 % | 100.1 % | 100.1 % | 100.0 % | steady | met |
| gate_swing_mismatch | 100 to 300 mV, 10 samples | 213 to 249 mV | | | steady | met |
| clock_duty_mismatch | 40 to 60 %, 10 samples | 48.7 to 55.3 % | | | steady | met |
| clock_swing_mismatch | at least 95 %, 10 samples | 100.1 % | | | steady | met |
| powerdown_current | at most 10 nA at 70 C | 0.42 nA | 0.025 nA | 2.49 nA | powerdown | met |
| negative_resistance | at least 240 kOhm | 419 kOhm | none | 581 kOhm | rneg | open |
| period_ripple | at most 1 ppm | 0.74 ppm | none | 1.10 ppm | ripple | open |
| frequency_line | at most 3 ppm | 24 ppm | none | 0.38 ppm | line | open |
| wakeup_rail | at most 5 ms | 1.03 ms | 1.54 ms | 0.43 ms | wakeup | met |
| wakeup_bias | at most 5 ms | 2.75 ms | 4.53 ms | 1.68 ms | wakeup | met |
| wakeup_start | at least 10 nA | 43.1 nA | 29.1 nA | 78.9 nA | wakeup | met |
| wakeup_reference | at least 1 nA | 2.39 nA | 1.58 nA | 4.02 nA | wakeup | met |
| poweron_start | at least 10 nA | 42.0 nA | 28.1 nA | 77.9 nA | poweron | met |
| poweron_reference | at least 1 nA | 2.34 nA | 1.57 nA | 3.96 nA | poweron | met |
| regulator_stability | at least 45 deg | 67.4 deg | none | 61.0 deg | regloop | open |
| buffer_stability | at least 60 deg | 89.9 deg | none | 90.1 deg | bufloop | open |
| wakeup_rail_peak (project) | at most 1.4 V | 1.23 V | 1.27 V | 1.23 V | wakeup | met |
| ripple_step_agreement (project) | at most 0.1 ppm | 0.15 ppm | none | 0.23 ppm | ripple | open |
| poweron_rail_peak (project) | at most 1.4 V | 1.40 V | 1.49 V | 1.34 V | poweron | open |
| amp_ok_settled (project) | at least 0.9 of vreg | 1.0 | 1.0 | 0.0 | steady | open |
| amp_ok_startup (project) | at most 0.1 of vreg | 0.0 | 1.0 | 0.0 | wakeup | open |
| mirror_headroom (project) | at most 100 mV | 550 mV | 438 mV | 336 mV | steady | open |
| stress_thick_oxide (project) | at most 3.3 V | 13.8 V | 4.3 V | 14.9 V | stress | open |
| stress_thin_oxide (project) | at most 1.5 V | 5.3 V | 3.8 V | 5.1 V | stress | open |

The model, the clock_ok counter and its flow, and the layout are not built, so
their rows (model_swing, startup_time, logic_*, flow_*) have no bench yet.

The whole sign-off of that run (`signoff run signoff/pacexo.toml` inside
`.ci/run`, with the pytest tests and the netlisting) took 1018 s of wall time
and 7154 s of user CPU time, about 119 CPU-minutes, on an 8-core machine.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Python 3
with numpy, scipy and pytest, and `signoff`, the sign-off tool that the
project needs. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on the pending list, `signoff/pending`.

Simulate the settled macro at the typical corner and print its figures:

    make sim BENCH=steady CORNER=tt_3v3_27c

Run the tests and the whole sign-off as CI does:

    make ci

`.ci/run` installs the packages and then calls `make ci`.

## Layout of the repository

| folder | contents |
|---|---|
| blocks/ | xschem leaf cells, one block a file |
| spice/ | hand-written SPICE levels above the leaves: regulator, xo_core, pacexo |
| benches/ | ngspice decks and the crystal fixture |
| pacexo/ | measurement code and command benches (settled-state search, ripple, line, wake-up, power-on, stress) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code; tests/faults holds planted faults |
| doc/ | design review and design failures |
