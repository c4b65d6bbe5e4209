* pacexo top level

.subckt pacexo vbat vss pd xi xo clk clock_ok
xregulator vbat vss pd vreg rst_n ib_trickle ib_boost ib_ampok ib_buf ib_bufboost ib_out regulator
xxo xi xo vreg vss vgdc vs vsrep amp_ok ib_trickle ib_boost ib_ampok ib_buf ib_bufboost vsc xo_core

* sense the core current: the drawn core keeps no device names for probes
vcore vsc vss dc 0
xout xi vsrep vreg vss ib_out clk out_stage

* The analog benches define clock_ok_counter as its pin loads (spice/counter_load.sp)
xcounter clk rst_n amp_ok clock_ok vreg vss clock_ok_counter

* estimated wire loads
cw_vreg vreg vss 60f
cw_clk clk vss 15f
cw_clock_ok clock_ok vss 10f
cw_rst rst_n vss 10f
cw_ampok amp_ok vss 10f
cw_trickle ib_trickle vss 10f
cw_boost ib_boost vss 10f
cw_ampokref ib_ampok vss 10f
cw_buf ib_buf vss 10f
cw_bufboost ib_bufboost vss 10f
cw_out ib_out vss 10f
.ends
