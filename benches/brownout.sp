brown-out with pd low

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp
.param pump_v=0 pump_f=32768 pump_cycles=1 pump_delay=0
.include crystal.inc

* From the running state, the battery falls to 1.0 V for 200 us and returns over 10 ms
vbat_source supply 0 pwl(0 {vdd} 1m {vdd} 1.01m 1.0 1.21m 1.0 11.21m {vdd})
rbat supply vbat 10
vpd pd_drive 0 dc 0
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

.option method=gear reltol=1e-4 klu vntol=1e-5
.tran 0.5u 20m 0 0.5u

.control
set num_threads=1
save v(xtop.vreg) i(v.xtop.vcore) @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids]
run
let vreg = v(xtop.vreg)
let core = i(v.xtop.vcore)

* Lowest levels during the dip show whether the macro went down
meas tran vreg_min_v min vreg from=1m to=11.21m
meas tran core_min min core from=1m to=11.21m
meas tran reference_min min @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids] from=1m to=11.21m
let ibias_min_na = core_min * 1e9
let iref_min_na = reference_min * 1e9
echo "vreg_min_v = $&vreg_min_v"
echo "ibias_min_na = $&ibias_min_na"
echo "iref_min_na = $&iref_min_na"

* Settling to 2 % of the end values, counted from the return of the battery
meas tran vreg_end find vreg at=20m
meas tran core_end find core at=20m
meas tran reference_end find @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids] at=20m
let vreg_band = abs(vreg - vreg_end) - 0.02 * abs(vreg_end)
let core_band = abs(core - core_end) - 0.02 * abs(core_end)
meas tran vreg_out when vreg_band=0 cross=last from=1m to=20m
meas tran core_out when core_band=0 cross=last from=1m to=20m

* A signal that is back inside its band before the battery is has settled at 0 ms
let vreg_settle_ms = (vreg_out - 11.21m) * 1e3
let ibias_settle_ms = (core_out - 11.21m) * 1e3
if vreg_settle_ms < 0
  let vreg_settle_ms = 0
end
if ibias_settle_ms < 0
  let ibias_settle_ms = 0
end
let ibias_na = core_end * 1e9
let iref_na = reference_end * 1e9
echo "vreg_settle_ms = $&vreg_settle_ms"
echo "ibias_settle_ms = $&ibias_settle_ms"
echo "vreg_v = $&vreg_end"
echo "ibias_na = $&ibias_na"
echo "iref_na = $&iref_na"
.endc
.end
