long start-up from a small swing, whole macro

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp

* small initial swing: a short pump burst in series with the motional branch
.param pump_v=1 pump_f=32768 pump_cycles=8 pump_delay=50u
.param stop_ms=120
.include crystal.inc

* battery through its source resistance, pd driven low
vbat_source supply 0 dc {vdd}
rbat supply vbat 10
vpd_source pd_drive 0 dc 0
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

.include shunt.inc
.option method=trap reltol=1e-4

* Trapezoidal steps of 400 ns (T/76) keep the crystal lossless; the frequency error
* of about 0.1 % does not matter for the envelope.
.tran 400n {stop_ms*1m} 0 400n

.control
set num_threads=1
save v(xi) v(xtop.vgdc) v(xtop.vs) v(xtop.vreg) v(xtop.amp_ok) i(vmot) i(vbat_source)
run

* Print the envelope once per millisecond
let ms = 1
let last = floor(tran.time[length(tran.time) - 1] * 1e3)
echo "t_ms swing_mv mean_xi_v vgdc_v vs_v im_na ibat_na amp_ok_v"
while ms <= last
  let from = (ms - 1) * 1m
  let to = ms * 1m
  meas tran xhi max v(xi) from=$&from to=$&to
  meas tran xlo min v(xi) from=$&from to=$&to
  meas tran xavg avg v(xi) from=$&from to=$&to
  meas tran gavg avg v(xtop.vgdc) from=$&from to=$&to
  meas tran savg avg v(xtop.vs) from=$&from to=$&to
  meas tran imax max i(vmot) from=$&from to=$&to
  meas tran iavg avg i(vbat_source) from=$&from to=$&to
  meas tran okv find v(xtop.amp_ok) at=$&to
  let swing = 1000 * (xhi - xlo)
  let im = 1e9 * imax
  let ibat = -1e9 * iavg
  echo "$&ms $&swing $&xavg $&gavg $&savg $&im $&ibat $&okv"
  let ms = ms + 1
end
.endc
.end
