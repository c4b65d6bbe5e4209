power-down battery current

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp
.include crystal.inc
.param pump_v=0 pump_f=32768 pump_cycles=1 pump_delay=0

* battery ramps up with pd tied high through its driver
vbat_source supply 0 pwl(0 0 100u {vdd})
rbat supply vbat 10
rpd vbat pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

* The current keeps rising after the ramp at 70 C while leakage moves the powered-down
* cascode nodes (vcp at tt, the pass device's vcas at ss): for about 20 ms at ff_3v6_70c,
* 30 ms at tt_3v3_27c and 100 ms at ss_1v8_0c.  So it is read over 150 to 200 ms, and only
* where that mean moves by less than 1 % from the mean of the 50 ms before.  Nothing
* switches once the ramp is over: at tt_3v3_27c a 10 us step gives the same mean within
* 0.01 %.
.option method=gear reltol=1e-4 klu vntol=1e-5
.tran 1u 200m 0 50u

.control
set num_threads=1
run
meas tran ibat_avg avg i(vbat_source) from=150m to=200m
meas tran ibat_before avg i(vbat_source) from=100m to=150m
let ibat_na = abs(ibat_avg) * 1e9
let ibat_move_pct = 100 * abs(ibat_avg - ibat_before) / abs(ibat_avg)
meas tran vreg_max max v(xtop.vreg) from=2m to=200m
echo "ibat_move_pct = $&ibat_move_pct"
if ibat_move_pct < 1
  echo "ibat_na = $&ibat_na"
else
  echo "the current still moves between the last two 50 ms windows: no power-down figure"
end
echo "vreg_pd_v = $&vreg_max"
.endc
.end
