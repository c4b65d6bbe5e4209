out_stage unit testbench

.param xi_vpp = 0.18
.param xi_shift = 0
.param vreg_v = 1.2
.param vsrep_init = 0.5

* xi level from a core-size NMOS at the settled 10 nA
vbench bench 0 {vdd}
idiode bench xdiode 10n
xdiode xdiode xdiode 0 0 sg13_lv_nmos w=0.3u l=20u ng=1 m=1
exdc xdc 0 xdiode 0 1

* xi sine through the crystal network impedance
vsine xsrc xdc dc {xi_shift} sin({xi_shift} {xi_vpp/2} 32768)
rsrc xsrc xi 10k
cxi xi 0 7p

* regulated rail
vsupply supply 0 {vreg_v}
rsupply supply vreg 1k
creg vreg 0 20p
vmeter vreg vreg_cell 0

* replica feed from a PMOS mirror on vreg
xfeed_diode fdiode fdiode vreg vreg sg13_lv_pmos w=2u l=4u ng=1 m=1
ifeed fdiode 0 2n
xfeed_out fout fdiode vreg vreg sg13_lv_pmos w=2u l=4u ng=1 m=1
vfeed fout vsrep 0

* PTAT bias as the reference block delivers it at each corner
bbias bench ib_out i = temper < 13 ? 0.68n : (temper > 48 ? 1.2n : 1n)

* device under test
xdut xi vsrep vreg_cell 0 ib_out clk out_stage

* clk load with the counter input and wire
cclk clk 0 {cload_clk + 15f}

* start the C4 node where the search puts it
.ic v(vsrep)={vsrep_init}

* level helpers
bhalf half 0 v = 0.5 * v(vreg_cell)
bhigh clk_high 0 v = v(clk) > v(half) ? 1 : 0

.option method=gear reltol=1e-4

.control
set num_threads=1
let period = 1/32768
let t_two = 2 * period
let t_settle = 3 * period
let t_stop = 10 * period
let t_from = 5 * period
let t_last = 9 * period
let t_mid = 6 * period

* Bisect the starting vsrep on its drift between two whole cycles, because C4
* takes tens of cycles to settle and its ripple biases a single sample.
foreach vpp 0.18 0.1 0.3
  echo out_unit: searching vsrep for $vpp V peak to peak
  alterparam xi_vpp = $vpp
  let lo = 0.15
  let hi = 1.1
  let step = 0
  while step < 12
    let vinit = (lo + hi) / 2
    alterparam vsrep_init = $&vinit
    reset
    tran 20n $&t_settle
    meas tran vs_second avg v(vsrep) from=$&period to=$&t_two
    meas tran vs_third avg v(vsrep) from=$&t_two to=$&t_settle
    let rising = vs_third - vs_second
    set rising_value = $&rising
    setplot const
    destroy all
    if $rising_value > 0
      let lo = vinit
    else
      let hi = vinit
    end
    let step = step + 1
  end

  * measure the last five of ten cycles
  echo out_unit: running 10 cycles from vsrep $&vinit V
  alterparam vsrep_init = $&vinit
  reset
  tran 20n $&t_stop
  meas tran high_fraction avg v(clk_high) from=$&t_from to=$&t_stop
  meas tran clk_max max v(clk) from=$&t_from to=$&t_stop
  meas tran clk_min min v(clk) from=$&t_from to=$&t_stop
  meas tran vreg_mean avg v(vreg_cell) from=$&t_from to=$&t_stop
  meas tran ivreg avg i(vmeter) from=$&t_from to=$&t_stop
  meas tran ifeed_mean avg i(vfeed) from=$&t_from to=$&t_stop
  meas tran rep_max max v(xdut.rep) from=$&t_from to=$&t_stop
  meas tran trip_rise find v(xdut.rep) when v(xdut.a)=v(half) fall=last
  meas tran vs_early avg v(vsrep) from=$&t_from to=$&t_mid
  meas tran vs_late avg v(vsrep) from=$&t_last to=$&t_stop
  meas tran xi_max max v(xi) from=$&t_from to=$&t_stop
  meas tran xi_min min v(xi) from=$&t_from to=$&t_stop
  meas tran xi_mean avg v(xi) from=$&t_from to=$&t_stop

  let duty = 100 * high_fraction
  let swing = 100 * (clk_max - clk_min) / vreg_mean
  let ivreg_na = 1e9 * ivreg
  let ifeed_na = 1e9 * ifeed_mean
  let margin = rep_max - trip_rise
  let drift_mv = 1000 * (vs_late - vs_early)
  let xi_vpp_mv = 1000 * (xi_max - xi_min)

  if $vpp = 0.18
    echo duty_pct = $&duty
    echo out_swing_pct = $&swing
    echo ivreg_na = $&ivreg_na
    echo ifeed_na = $&ifeed_na
    echo rep_high_v = $&rep_max
    echo restorer_trip_v = $&trip_rise
    echo rep_margin_v = $&margin
    echo vsrep_v = $&vs_late
    echo vsrep_drift_mv = $&drift_mv
    echo xi_dc_v = $&xi_mean
    echo xi_vpp_mv = $&xi_vpp_mv
  end
  if $vpp = 0.1
    echo duty_100mv_pct = $&duty
    echo rep_margin_100mv_v = $&margin
    echo vsrep_100mv_drift_mv = $&drift_mv
  end
  if $vpp = 0.3
    echo duty_300mv_pct = $&duty
    echo rep_margin_300mv_v = $&margin
    echo vsrep_300mv_drift_mv = $&drift_mv
  end
  setplot const
  destroy all
end
.endc

.end
