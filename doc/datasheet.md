# pacexo datasheet

pacexo is a 32.768 kHz crystal oscillator hard macro for IHP SG13G2. It runs
from a 1.8 to 3.6 V coin cell and gives a rail-to-rail clock for a wearable
patch chip. A subthreshold regulator makes a 1.2 V rail from the battery. A
current-reusing Pierce core drives the off-chip crystal, and a Vittoz
amplitude loop holds the gate swing near 200 mV peak to peak, so the core
draws only the current that the crystal needs. A counter on the regulated rail
raises clock_ok once 1,024 clean clock edges have followed the amplitude
detector.

Every figure below names the run that made it. CI means the clean-clone CI
run of the named commit. Transistor figures come from the whole macro in
ngspice, with the oscillator core (xo_core) simulated from its extracted
layout and the other blocks from their schematics.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vbat | supply | 1.8 to 3.6 V | coin cell |
| vss | ground | 0 V | ground and substrate |
| pd | input | 0 or vbat | high powers the macro down; must be driven |
| xi | analog | about 0.4 to 0.65 V mean | crystal, core gate, 6 pF inside |
| xo | analog | about 0.3 V mean | crystal, core drain, 6 pF inside |
| clk | output | 0 to vreg | 32.768 kHz clock for a 50 fF load |
| clock_ok | output | 0 to vreg | high 1,024 counted clk edges after amp_ok, low in power-down |

Both outputs are at 0 V while pd is high, because vreg is discharged. The
counter is routed on its own by the stock flow, and the build writes the routed
netlist in the kit's cells as a block of the macro's SPICE netlist
(`spice/pacexo.sp`), whose pins include clock_ok.

## Block diagram

```
 vbat ──┬─────────────── battery domain, sg13_hv ───────────────────────────────┐
        │ pd ─► pd_ctrl ─ vclamp, boost, bias_ok, rst_n                          │
        │ ptat_ref ─ nA currents ─┬─► vref ─► reg_amp ─► reg_pass ─► vreg 1.2 V, 20 pF
 ───────┴─────────────────────────┼──────── regulated domain, vreg ─────────────────
                                  ├─► amp_ctrl ─ vs ─► pierce_core ─ xi, xo ─► crystal
                                  │     ▲ vgdc            6 pF on xi and on xo
                                  ├─► lpf_buffer ◄─ xi
                                  └─► out_stage ◄─ xi ─► replica ─► restorer ─► clk
                 clk, amp_ok, rst_n ─► clock_ok counter ─► clock_ok
```

## Operating conditions

| condition | value |
|---|---|
| battery | 1.8 to 3.6 V |
| temperature | 0 to 70 C |
| crystal | Rm 80 kOhm, Cm 6.0 fF, Lm 3.93 kH, C0 1.5 pF |
| pad and board | 1 pF from each crystal pin to ground |
| clk load | 50 fF |
| corners | tt 3.3 V 27 C, ss 1.8 V 0 C, ff 3.6 V 70 C |

## Performance

The margin is taken at the worst corner. Open rows are on the project's
pending list with their reasons. CI is the clean-clone CI run of a93dfd8; sim
is a `signoff sim` run of the row's bench at each corner on commit 20f32ce.

| row | limit | tt | ss | ff | margin | run |
|---|---|---|---|---|---|---|
| supply current | at most 80 nA at tt | 66.2 nA | | | 13.8 nA | sim 20f32ce |
| power-down current at 70 C | at most 10 nA | 1.10 nA | 0.27 nA | 4.44 nA | 5.6 nA | sim 20f32ce |
| negative resistance at start-up | at least 240 kOhm | 414 kOhm | 303 kOhm | 575 kOhm | 63 kOhm | CI a93dfd8 |
| clock frequency | 32775 to 32841 Hz | 32793.8 Hz | 32792.7 Hz | 32795.1 Hz | 17.7 Hz | CI a93dfd8 |
| gate swing | 100 to 300 mV | 203.0 mV | 169.8 mV | 278.0 mV | 22.0 mV | CI a93dfd8 |
| clock duty | 40 to 60 % | 49.1 % | 41.3 % | 56.8 % | 1.3 % | CI a93dfd8 |
| clock swing | at least 95 % of vreg | 100.4 % | 100.3 % | 100.3 % | 5.3 % | CI a93dfd8 |
| clk edge, 10 to 90 % | at most 10 ns | 3.9 ns | 5.4 ns | 2.0 ns | 4.6 ns | CI a93dfd8 |
| frequency over battery | at most 3 ppm | 0.22 ppm | 0.12 ppm | 0.33 ppm | 2.7 ppm | CI a93dfd8 |
| period change with ripple | at most 1 ppm | 0.013 ppm | 0.0062 ppm | 0.016 ppm | 0.98 ppm | CI a93dfd8 |
| wake-up, rail settled | at most 5 ms | 1.33 ms | 3.02 ms | 0.64 ms | 2.0 ms | sim 20f32ce |
| wake-up, bias settled | at most 5 ms | 3.68 ms | 7.04 ms | 1.97 ms | open at ss | sim 20f32ce |
| regulator phase margin | at least 45 deg | 67.5 deg | 73.8 deg | 61.1 deg | 16.1 deg | CI a93dfd8 |
| buffer phase margin | at least 60 deg | 89.4 deg | 89.5 deg | 89.4 deg | 29.4 deg | CI a93dfd8 |
| thick-oxide peak | at most 3.3 V | 3.29 V | 1.80 V | 3.46 V | open at ff | CI a93dfd8 |

In the mismatch run at tt (ten fixed-seed samples, CI a93dfd8), six samples
gave a gate swing of 182.6 to 214.5 mV, a duty of 43.6 to 51.6 % and a clk
edge of 3.4 to 4.2 ns. The other four give no figure, because the macro's own
operating point stops in ngspice's transient fallback, so the mismatch rows
are open. In the operating-point mismatch run two samples settle in a dead
state in which the reference's PMOS cascodes are cut (doc/failures.rst).

## Supply current

At tt 3.3 V 27 C the battery current is 66.2 nA (sim 20f32ce): 48.8 nA for
the macro's analog blocks and 17.4 nA for the counter. The Pierce core carries
10.9 nA, and the other 37.9 nA of the analog share feed the regulator, the
reference, the power-down control, the amplitude loop, the low-pass buffer
and the output stage. The counter's share is the mean current of its whole
routed gate netlist on vreg, run on the output stage's clk: the edges of every
clocked cell and the leakage of every cell, with the LFSR held in reset as
once clock_ok is high. The flow's Liberty leakage for the same counter is
7.25 nA.

At ss 1.8 V 0 C the battery current is 49.1 nA (10.2 nA in the core, 12.1 nA
in the counter). At ff 3.6 V 70 C it is 268 nA, of which the counter draws
190 nA on the 1.2 V rail, and the core carries 14.1 nA (sim 20f32ce). The
supply row holds at tt only.

## Wake-up and start-up

After pd falls, the rail settles within 2 % in 1.33 ms and the core's
start-up bias within 2 % in 3.68 ms at tt (sim 20f32ce). At ss 1.8 V 0 C the
rail takes 3.02 ms and the bias 5.62 ms after the first release and 7.04 ms
after a 50 us pd pulse, through which bias_ok stays high, so the reference
restarts from its own leakage; the row is open. With a 3.6 V battery at ss 0 C
the bias settles in 4.93 ms from the powered-down operating point (sim
8e32a2a, vdd 3.6 V), but fails the limit after a power-down that began at the
battery's insertion, which leaves the powered-down nodes in another state
(a design run from a battery ramp, in the design failures). Each settling time is read
against the value at the end of a 12 ms window, which moves by at most
0.031 % over that window's last millisecond. The start-up bias is 43.1 nA at
tt, 28.6 nA at ss and 79.4 nA at ff. The crystal then grows from noise with a
time constant set by the negative resistance at that bias.

## Power-down

With pd held high, the battery current at 70 C is 1.10 nA at tt, 0.27 nA at
ss 1.8 V and 4.44 nA at ff 3.6 V (sim 20f32ce), read 150 to 200 ms after
the battery ramp: leakage moves the powered-down cascode nodes for 20 to
100 ms after the ramp, and the current rises with them. At ff 70 C with a
1.8 V battery it is 2.01 nA.

## Start-up time from the model

The Python model (`pacexo/model.py`) follows the three-point oscillator
analysis of An Ultra Low Power Frequency Reference For Timekeeping
Applications (sections 2.1 to 2.3) and the Vittoz loop of the plan. Its bench
takes the loop's current, the core's transconductance and the pin loads from
short simulations of the macro with vgdc held, at the same corner as the
transistors. The envelope grows at (Rneg - Rm)/(2 Lm) from the crystal's
thermal motional current until amp_ok at 0.65 of the settled swing, and
startup_s adds 1,024 clock periods and the 5 ms wake-up limit.

| corner | model swing | transistor swing | swing error | start-up to clock_ok (model) |
|---|---|---|---|---|
| tt | 179.6 mV | 203.0 mV | 11.5 % | 0.32 s |
| ss | 145.2 mV | 169.8 mV | 14.5 % | 0.45 s |
| ff | 261.3 mV | 278.0 mV | 6.0 % | 0.23 s |

These come from the model bench in the CI run of a93dfd8. The model leaves
out the offset that the swing rectifies in the low-pass buffer (vgdc sits
8.5 mV above mean(xi) in the tt search), so it reads low. The stretch limit on
start-up is 1 s. The model's ripple transfer and period-jitter estimate are
written and tested, but no bench prints them yet, so this datasheet gives no
jitter figure.

## Battery ripple and line

The period change with 100 mV of square ripple at 1 MHz on the battery is a
paired transient, with and without ripple, from one settled state, at 20 ns and
10 ns steps. The frequency over the battery range comes from the .ac impedance
that the crystal sees at the settled bias at 1.8 V and at 3.6 V, through the
pulling equation. Both are in the performance table.

## Counter

The counter synchronises amp_ok into the clk domain with two flip-flops,
holds it until reset and raises clock_ok on the 1,024th counted edge. rst_n
clears it at once. The count is an 11-bit LFSR that runs only while it counts.
Its self-checking bench passes with no failure and no unknown output after
reset on the RTL and on the gate netlist (CI a93dfd8). The stock
OpenROAD flow routes it with no violation in 28 cells on a 3,632 um2 die, with
24.4 us of setup slack and 0.14 ns of hold slack at the fast library with a 5 %
derate. Its leakage at the typical library on 1.2 V is 7.25 nA (CI a93dfd8).

## Area

The drawn oscillator core (xo_core) covers 104,727 um2 (CI a93dfd8). Before
the bias resistor became two devices it covered 103,810 um2, of which the
bounding boxes of its 35 MIM units took 38,560 um2 and those of its 74 device
and dummy cells 51,240 um2, as read from the GDS that `make layout` wrote
(CI f54dae8).
The counter's die is 3,632 um2 (CI a93dfd8).

The rest of the macro is not drawn yet. Its 224 MOS devices and 10 resistors
(counted in the netlists that `make netlist` writes), at the core's 690 um2 a
device, would take about 161,000 um2, and its 19,700 um2 of MIM plates about
27,600 um2 at the core's spacing. With the core and the counter, the macro's
estimated area is therefore about 297,000 um2 (0.30 mm2). This is an
estimate from device counts, not a layout.

![xo_core layout](layout.png)

The core's devices stand in four guard-ringed rows, with the MIM capacitors
in columns above them.
