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

.option method=gear reltol=1e-4 klu vntol=1e-5
.tran 0.5u 3m 0 0.5u

.control
set num_threads=1
run
meas tran ibat_avg avg i(vbat_source) from=2m to=3m
let ibat_na = abs(ibat_avg) * 1e9
meas tran vreg_max max v(xtop.vreg) from=2m to=3m
echo "ibat_na = $&ibat_na"
echo "vreg_pd_v = $&vreg_max"
.endc
.end
