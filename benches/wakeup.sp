wake-up after power-down

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp
.param pump_v=0 pump_f=32768 pump_cycles=1 pump_delay=0
.include crystal.inc

* Battery at its corner value; pd released at 0.1 ms, then a 50 us pulse at 5.7 ms, 100 ns
* edges.  Each settling window runs 5.5 ms, so that a settling time over the 5 ms limit shows.
vbat_source supply 0 dc {vdd}
rbat supply vbat 10
vpd_source pd_drive 0 pwl(0 {vdd} 0.1m {vdd} 0.1001m 0 5.7m 0 5.7001m {vdd} 5.75m {vdd} 5.7501m 0)
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

.option method=gear reltol=1e-4 klu vntol=1e-5
.tran 0.5u 11.25m 0 0.25u

.control
set num_threads=1
save v(xtop.vreg) v(xtop.amp_ok) v(xtop.xregulator.vref) v(xtop.ib_buf) i(v.xtop.vcore) @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids]
run
let vreg = v(xtop.vreg)
let core = i(v.xtop.vcore)
let reference = @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids]

* Settling to 2 % after the release and after the pulse, each against its own end value
meas tran vreg_first find vreg at=5.6m
meas tran vreg_end find vreg at=11.25m
meas tran core_first find core at=5.6m
meas tran core_end find core at=11.25m
let vreg_band = abs(vreg - vreg_first) - 0.02 * abs(vreg_first)
let core_band = abs(core - core_first) - 0.02 * abs(core_first)
meas tran vreg_out1 when vreg_band=0 cross=last from=0.1m to=5.6m
meas tran core_out1 when core_band=0 cross=last from=0.1m to=5.6m
let vreg_band = abs(vreg - vreg_end) - 0.02 * abs(vreg_end)
let core_band = abs(core - core_end) - 0.02 * abs(core_end)
meas tran vreg_out2 when vreg_band=0 cross=last from=5.75m to=11.25m
meas tran core_out2 when core_band=0 cross=last from=5.75m to=11.25m
let vreg_settle_ms = (vreg_out1 - 0.1m) * 1e3
let vreg_settle_pulse_ms = (vreg_out2 - 5.75m) * 1e3
let ibias_settle_ms = (core_out1 - 0.1m) * 1e3
let ibias_settle_pulse_ms = (core_out2 - 5.75m) * 1e3
if vreg_settle_pulse_ms > vreg_settle_ms
  let vreg_settle_ms = vreg_settle_pulse_ms
end
if ibias_settle_pulse_ms > ibias_settle_ms
  let ibias_settle_ms = ibias_settle_pulse_ms
end

* Peaks and end values
meas tran vreg_peak_v max vreg
meas tran vref_peak_v max v(xtop.xregulator.vref)
meas tran ib_buf_peak_v max v(xtop.ib_buf)
meas tran reference_end find reference at=11.25m
meas tran amp_ok_end find v(xtop.amp_ok) at=11.25m
let ibias_na = core_end * 1e9
let iref_na = reference_end * 1e9
echo "vreg_settle_ms = $&vreg_settle_ms"
echo "vreg_settle_pulse_ms = $&vreg_settle_pulse_ms"
echo "ibias_settle_ms = $&ibias_settle_ms"
echo "ibias_settle_pulse_ms = $&ibias_settle_pulse_ms"
echo "ibias_na = $&ibias_na"
echo "iref_na = $&iref_na"
echo "vreg_v = $&vreg_end"
echo "vreg_peak_v = $&vreg_peak_v"
echo "vref_peak_v = $&vref_peak_v"
echo "ib_buf_peak_v = $&ib_buf_peak_v"

* amp_ok has a level only once the rail is up
if vreg_end >= 1.0
  let amp_ok_level = amp_ok_end / vreg_end
  echo "amp_ok_level = $&amp_ok_level"
else
  echo "the rail is down: amp_ok has no level"
end
.endc
.end
