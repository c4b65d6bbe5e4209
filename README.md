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

RESULTS_TABLE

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
| pacexo/ | measurement code and command benches (settled-state search, ripple, line, wake-up, stress, live operating point) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code; tests/faults holds planted faults |
| doc/ | design review and design failures |
