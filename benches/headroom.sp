amplitude loop mirror headroom at the start-up bias

.include ../spice/regulator.sp

* battery through its source resistance, pd driven low
vbat_source supply 0 dc {vdd}
rbat supply vbat 10
vpd_source pd_drive 0 dc 0
rpd pd_drive pd 1k

* The regulator keeps its own rail and supplies the bias currents; the core's rail
* is a separate source that the sweep lowers.
xregulator vbat 0 pd vreg rst_n ib_trickle ib_boost ib_ampok ib_buf ib_bufboost ib_out regulator
vcore vcore 0 dc 1.2
xxo xi xo vcore 0 vgdc vs vsrep amp_ok ib_trickle ib_boost ib_ampok ib_buf ib_bufboost vsc xo_core
vsense vsc 0 dc 0
xout xi vsrep vreg 0 ib_out clk out_stage
cclk clk 0 {cload_clk}

* crystal pins without the motional branch
cshunt xi xo {xtal_c0}
cpad_xi xi 0 {xtal_cpad}
cpad_xo xo 0 {xtal_cpad}

.include shunt.inc

.control
set num_threads=1
op
let ibias = 1e9 * i(vsense)
let vsd_op = 1000 * (v(vcore) - v(vs))
echo "ibias_na = $&ibias"
echo "vs_v = $&v(vs)"
echo "mirror_vsd_1v2_mv = $&vsd_op"

* Sweep the core's rail down from 1.2 V, 2 mV a step
if ibias > 10
  save all i(vsense)
  dc vcore 1.2 0.5 -0.002
  let icore = i(vsense)
  let deviation = abs(icore / icore[0] - 1)
  let vsd = 1000 * (v(vcore) - v(vs))
  meas dc rail_min_v find v(vcore) when deviation=0.05 cross=1
  meas dc mirror_min_vsd_mv find vsd when deviation=0.05 cross=1
else
  echo "headroom skipped: the start-up bias is not live"
end
.endc
.end
