wake-up after power-down

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp
.param pump_v=0 pump_f=32768 pump_cycles=1 pump_delay=0
.include crystal.inc

* Battery at its corner value; pd released at 0.1 ms, then a 50 us pulse at 12.1 ms, 100 ns
* edges.  Each settling window runs 12 ms.  Its final value is the value at its end, taken only
* where the node moves by less than a tenth of the 2 % band over the window's last
* millisecond; otherwise the deck prints no settling time, since one read against a value
* that still moves comes out early.
vbat_source supply 0 dc {vdd}
rbat supply vbat 10
vpd_source pd_drive 0 pwl(0 {vdd} 0.1m {vdd} 0.1001m 0 12.1m 0 12.1001m {vdd} 12.15m {vdd} 12.1501m 0)
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

* A 1 us step reads the settling times within 0.01 ms of a 0.25 us step at ss_1v8_0c; a 2 us
* step stops at the pulse's rising edge there.
.option method=gear reltol=1e-4 klu vntol=1e-5
.tran 0.5u 24.15m 0 1u

.control
set num_threads=1
save v(xtop.vreg) v(xtop.amp_ok) v(xtop.xregulator.vref) v(xtop.ib_buf) i(v.xtop.vcore) @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids]
run
let vreg = v(xtop.vreg)
let core = i(v.xtop.vcore)
let reference = @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids]

* Final values at each window's end, and how far each node moves over the last millisecond
meas tran vreg_first find vreg at=12.1m
meas tran vreg_end find vreg at=24.15m
meas tran core_first find core at=12.1m
meas tran core_end find core at=24.15m
meas tran vreg_first_pp pp vreg from=11.1m to=12.1m
meas tran vreg_end_pp pp vreg from=23.15m to=24.15m
meas tran core_first_pp pp core from=11.1m to=12.1m
meas tran core_end_pp pp core from=23.15m to=24.15m
let vreg_hold_pct = 100 * abs(vreg_first_pp / vreg_first)
let vreg_hold_end = 100 * abs(vreg_end_pp / vreg_end)
if vreg_hold_end > vreg_hold_pct
  let vreg_hold_pct = vreg_hold_end
end
let ibias_hold_pct = 100 * abs(core_first_pp / core_first)
let ibias_hold_end = 100 * abs(core_end_pp / core_end)
if ibias_hold_end > ibias_hold_pct
  let ibias_hold_pct = ibias_hold_end
end
echo "vreg_hold_pct = $&vreg_hold_pct"
echo "ibias_hold_pct = $&ibias_hold_pct"

* Settling to 2 % after the release and after the pulse, each against its own final value
let vreg_band = abs(vreg - vreg_first) - 0.02 * abs(vreg_first)
let core_band = abs(core - core_first) - 0.02 * abs(core_first)
meas tran vreg_out1 when vreg_band=0 cross=last from=0.1m to=12.1m
meas tran core_out1 when core_band=0 cross=last from=0.1m to=12.1m
let vreg_band = abs(vreg - vreg_end) - 0.02 * abs(vreg_end)
let core_band = abs(core - core_end) - 0.02 * abs(core_end)
meas tran vreg_out2 when vreg_band=0 cross=last from=12.15m to=24.15m
meas tran core_out2 when core_band=0 cross=last from=12.15m to=24.15m
let vreg_settle_first_ms = (vreg_out1 - 0.1m) * 1e3
let vreg_settle_pulse_ms = (vreg_out2 - 12.15m) * 1e3
let ibias_settle_first_ms = (core_out1 - 0.1m) * 1e3
let ibias_settle_pulse_ms = (core_out2 - 12.15m) * 1e3
let vreg_settle_ms = vreg_settle_first_ms
if vreg_settle_pulse_ms > vreg_settle_ms
  let vreg_settle_ms = vreg_settle_pulse_ms
end
let ibias_settle_ms = ibias_settle_first_ms
if ibias_settle_pulse_ms > ibias_settle_ms
  let ibias_settle_ms = ibias_settle_pulse_ms
end
echo "vreg_settle_first_ms = $&vreg_settle_first_ms"
echo "vreg_settle_pulse_ms = $&vreg_settle_pulse_ms"
echo "ibias_settle_first_ms = $&ibias_settle_first_ms"
echo "ibias_settle_pulse_ms = $&ibias_settle_pulse_ms"
if vreg_hold_pct < 0.2
  echo "vreg_settle_ms = $&vreg_settle_ms"
else
  echo "the rail still moves over a window's last millisecond: no settling time"
end
if ibias_hold_pct < 0.2
  echo "ibias_settle_ms = $&ibias_settle_ms"
else
  echo "the start-up bias still moves over a window's last millisecond: no settling time"
end

* Peaks and end values
meas tran vreg_peak_v max vreg
meas tran vref_peak_v max v(xtop.xregulator.vref)
meas tran ib_buf_peak_v max v(xtop.ib_buf)
meas tran reference_end find reference at=24.15m
meas tran amp_ok_end find v(xtop.amp_ok) at=24.15m
let ibias_na = core_end * 1e9
let iref_na = reference_end * 1e9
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
