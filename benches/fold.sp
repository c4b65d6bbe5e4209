core current under a large motional drive switched on from rest

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp

* battery through its source resistance, pd driven low
vbat_source supply 0 dc {vdd}
rbat supply vbat 10
vpd_source pd_drive 0 dc 0
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

* A sinusoidal current at the crystal's series resonance stands in for the motional branch.
* At 430 nA it drives the gate well past its settled swing, where a loop whose gate level
* turns up with amplitude folds into a high-current state.  C0 and the pads stay.
.param drive_a=430n drive_f={0.1591549431/sqrt(xtal_lm*xtal_cm)} drive_delay=0.2m
.csparam drive_f={drive_f}
imot xi xo dc 0 sin(0 {drive_a} {drive_f} {drive_delay} 0)
cshunt xi xo {xtal_c0}
cpad_xi xi 0 {xtal_cpad}
cpad_xo xo 0 {xtal_cpad}

.include shunt.inc

* The default reltol keeps ngspice's own operating point live at ff_3v6_70c, where 1e-4 sends
* it to the transient fallback.  Steps of 0.25 us and more stop with 'timestep too small' where
* the output stage's replica node switches.
.option method=trap
.tran 1u 6m 0 0.1u

.control
set num_threads=1
save i(v.xtop.vcore) v(xi) v(xtop.vreg)
run
let core = i(v.xtop.vcore)

* Check the start from a live operating point
meas tran vreg_start find v(xtop.vreg) at=0
meas tran core_start find core at=0
let start_na = core_start * 1e9
echo "start_na = $&start_na"
echo "vreg_start_v = $&vreg_start"

* Average the core current over the last two spans of 33 drive cycles
let window = 33 / drive_f
let late_to = 6m
let late_from = late_to - window
let early_to = late_from
let early_from = early_to - window
meas tran core_late avg core from=$&late_from to=$&late_to
meas tran core_early avg core from=$&early_from to=$&early_to
meas tran xi_max max v(xi) from=$&late_from to=$&late_to
meas tran xi_min min v(xi) from=$&late_from to=$&late_to
let core_early_na = core_early * 1e9
let core_drift_na = abs(core_late - core_early) * 1e9
let gate_swing_mv = (xi_max - xi_min) * 1e3
echo "core_early_na = $&core_early_na"
echo "core_drift_na = $&core_drift_na"
echo "gate_swing_mv = $&gate_swing_mv"

* Print the figure only from a run that reached its end, a live start and a settled window, one that moves by under 2 nA
* (a tenth of the row's limit) or under 2 % of its value
let tolerance_na = 2
if core_late * 1e9 > 100
  let tolerance_na = 0.02 * core_late * 1e9
end
let t_end = time[length(time) - 1]
if t_end < late_to * 0.999
  echo "fold: no figure, the run stopped at $&t_end s"
else
if vreg_start < 1.0
  echo "fold: no figure, the operating point is not live"
else
  if core_drift_na > tolerance_na
    echo "fold: no figure, the core current drifts by more than $&tolerance_na nA"
  else
    let core_na = core_late * 1e9
    echo "core_na = $&core_na"
  end
end
end
.endc
.end
