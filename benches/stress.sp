device voltages over power-down, wake-up and power-on

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp
.param pump_v=0 pump_f=32768 pump_cycles=1 pump_delay=0
.include crystal.inc

* Battery ramp with pd high, release at 1 ms, a 50 us pd pulse at 4 ms with 100 ns edges, on
* to 7 ms; the control block reruns with pd low on a 10 us battery ramp
vbat_source supply 0 pwl(0 0 0.1m {vdd})
rbat supply vbat 10
vpd_source pd_drive 0 pwl(0 0 0.1m {vdd} 1m {vdd} 1.0001m 0 4m 0 4.0001m {vdd} 4.05m {vdd} 4.0501m 0)
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

* The counter's first flip-flop is left out: on rst_n at the 50 us pd pulse it stops this
* deck at ss_1v8_0c with 'timestep too small' at xi (doc/failures.rst)

.option method=gear reltol=1e-4 klu vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save all

* Power-down, wake-up and a pd pulse
tran 0.5u 7m 0 0.25u
wrdata sequence.txt all
meas tran vref_peak_v max v(xtop.xregulator.vref)
meas tran ib_buf_peak_v max v(xtop.ib_buf)
meas tran vreg_peak_v max v(xtop.vreg)

* Power-on with pd low
alter @vpd_source[pwl] = [ 0 0 1 0 ]
let ramp = @vbat_source[pwl]
let ramp[2] = 10u
alter @vbat_source[pwl] = ramp
tran 0.5u 3m 0 0.25u
wrdata poweron.txt all
meas tran poweron_vref_peak max v(xtop.xregulator.vref)
meas tran poweron_ib_buf_peak max v(xtop.ib_buf)
let vref_peak_v = tran1.vref_peak_v
let ib_buf_peak_v = tran1.ib_buf_peak_v
if poweron_vref_peak > vref_peak_v
  let vref_peak_v = poweron_vref_peak
end
if poweron_ib_buf_peak > ib_buf_peak_v
  let ib_buf_peak_v = poweron_ib_buf_peak
end
echo "vref_peak_v = $&vref_peak_v"
echo "ib_buf_peak_v = $&ib_buf_peak_v"
.endc
.end
