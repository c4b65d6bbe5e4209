slow battery insertion with pd low

.include ../spice/regulator.sp

* battery from 0 V to its corner value over 100 ms, then held for 20 ms
vbat_source supply 0 pwl(0 0 100m {vdd})
rbat supply vbat 10
vpd pd_drive 0 dc 0
rpd pd_drive pd 1k

xregulator vbat 0 pd vreg rst_n ib_trickle ib_boost ib_ampok ib_buf ib_bufboost ib_out regulator

* consumers of the bias outputs
xtrickle ib_trickle ib_trickle 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xboost ib_boost ib_boost 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xampok ib_ampok ib_ampok 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xbufboost ib_bufboost ib_bufboost 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xout ib_out ib_out 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* rail load, about the core's start-up bias
rload vreg 0 30meg
cw_vreg vreg 0 60f
cw_rst rst_n 0 10f

.option method=gear reltol=1e-4

.control
set num_threads=1

* 2 us steps: at 5 us and more the start of the rail near 1.6 V (tt) and 1.2 V (ss) stopped
* with 'timestep too small'
save v(vreg) @n.xregulator.xref.xm1.nsg13_hv_nmos[ids]
tran 2u 120m 0 2u
meas tran vreg_end find v(vreg) at=120m
meas tran vreg_late find v(vreg) at=110m
meas tran iref_end find @n.xregulator.xref.xm1.nsg13_hv_nmos[ids] at=120m

* distance from the value 10 ms earlier, and the level, so that a dead rail fails too
let vreg_error_pct = 100 * abs(vreg_end - vreg_late) / vreg_end
let iref_na = 1e9 * iref_end
echo "vreg_v = $&vreg_end"
echo "vreg_error_pct = $&vreg_error_pct"
echo "iref_na = $&iref_na"
.endc
.end
