power-on with pd low

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp
.param pump_v=0 pump_f=32768 pump_cycles=1 pump_delay=0
.include crystal.inc

* Battery ramp of 10 us here; the control block reruns it with a 10 ms ramp
vbat_source supply 0 pwl(0 0 10u {vdd})
rbat supply vbat 10
vpd pd_drive 0 dc 0
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

.option method=gear reltol=1e-4 klu vntol=1e-5

.control
set num_threads=1
save v(xtop.vreg) i(v.xtop.vcore) @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids]

* Fast ramp; at ss_1v8_0c the core bias is within 0.2 % of its 8 ms value from 7 ms on
* (this deck to 8 ms and 18 ms on 6246f7d)
tran 0.5u 7m 0 0.25u
meas tran fast_peak max v(xtop.vreg)
meas tran fast_core find i(v.xtop.vcore) at=7m
meas tran fast_reference find @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids] at=7m

* Slow ramp; at ss_1v8_0c the rail and the core bias are within 0.5 % of their 18 ms values
* from 12 ms on
let ramp = @vbat_source[pwl]
let ramp[2] = 10m
alter @vbat_source[pwl] = ramp
tran 0.5u 14m 0 0.5u
meas tran slow_peak max v(xtop.vreg)
meas tran slow_core find i(v.xtop.vcore) at=14m
meas tran slow_reference find @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids] at=14m

* The worse of the two
let vreg_peak_v = tran1.fast_peak
if slow_peak > vreg_peak_v
  let vreg_peak_v = slow_peak
end
let ibias_na = tran1.fast_core * 1e9
if slow_core * 1e9 < ibias_na
  let ibias_na = slow_core * 1e9
end
let iref_na = tran1.fast_reference * 1e9
if slow_reference * 1e9 < iref_na
  let iref_na = slow_reference * 1e9
end
echo "vreg_peak_v = $&vreg_peak_v"
echo "ibias_na = $&ibias_na"
echo "iref_na = $&iref_na"
.endc
.end
