negative resistance at the start-up bias

.include ../spice/regulator.sp
.include ../spice/pacexo.sp
.include ../spice/counter_load.sp

* battery through its source resistance, pd driven low
vbat_source supply 0 dc {vdd}
rbat supply vbat 10
vpd_source pd_drive 0 dc 0
rpd pd_drive pd 1k

xtop vbat 0 pd xi xo clk clock_ok pacexo
cclk clk 0 {cload_clk}

* the motional branch is replaced by the test source; C0 and the pads stay
vtest xi xo dc 0 ac 1
cshunt xi xo {xtal_c0}
cpad_xi xi 0 {xtal_cpad}
cpad_xo xo 0 {xtal_cpad}

.control
set num_threads=1
op
let ibias = 1e9 * i(v.xtop.vcore)
echo "ibias_na = $&ibias"
echo "vreg_v = $&v(xtop.vreg)"

* print the figure only from a live start-up bias
if ibias > 10
  ac lin 1 32768 32768
  let z = v(xi, xo) / (-i(vtest))
  let rneg = -1e-3 * real(z)
  let xload = 1e-3 * imag(z)
  echo "rneg_kohm = $&rneg"
  echo "xload_kohm = $&xload"
else
  echo "rneg skipped: the start-up bias is not live"
end
.endc
.end
