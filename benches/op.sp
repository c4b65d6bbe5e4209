operating point of the whole macro

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp
.param pump_v=0 pump_f=32768 pump_cycles=1 pump_delay=0
.include crystal.inc

* battery through its source resistance, pd driven low
vbat_source supply 0 dc {vdd}
rbat supply vbat 10
vpd_source pd_drive 0 dc 0
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

* ngspice's own operating point: no node set, no shunt to ground
.option klu
.control
set num_threads=1
op
let ibias_na = 1e9 * i(v.xtop.vcore)
let ibat_na = -1e9 * i(vbat_source)
let iref_na = 1e9 * @n.xtop.xregulator.xref.xm1.nsg13_hv_nmos[ids]
echo "vreg_v = $&v(xtop.vreg)"
echo "vref_v = $&v(xtop.xregulator.vref)"
echo "ibias_na = $&ibias_na"
echo "iref_na = $&iref_na"
echo "ibat_na = $&ibat_na"
.endc
.end
