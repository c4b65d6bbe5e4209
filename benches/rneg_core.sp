negative resistance of the drawn core at the start-up bias

* bias blocks and output stage as schematics beside the drawn core
.include ../build/spice/ptat_ref.spice
.include ../build/spice/vref.spice
.include ../build/spice/reg_amp.spice
.include ../build/spice/reg_pass.spice
.include ../build/spice/pd_ctrl.spice
.include ../build/spice/out_stage.spice
.include ../spice/regulator.sp

* battery for the bias blocks, core rail at the corner's vdd
vbat_source vbat 0 dc {vbat}
vpd_source pd 0 dc 0
vrail_source rail 0 dc {vdd}

xregulator vbat 0 pd vreg_own rst_n ib_trickle ib_boost ib_ampok ib_buf ib_bufboost ib_out regulator
xdut xi xo rail 0 vgdc vs vsrep amp_ok ib_trickle ib_boost ib_ampok ib_buf ib_bufboost vsc xo_core
vsense vsc 0 dc 0
xout xi vsrep rail 0 ib_out clk out_stage
cclk clk 0 {cload_clk}

* the motional branch is replaced by the test source; C0 and the pads stay
vtest xi xo dc 0 ac 1
cshunt xi xo {xtal_c0}
cpad_xi xi 0 {xtal_cpad}
cpad_xo xo 0 {xtal_cpad}

.include shunt.inc

.control
set num_threads=1
op
let ibias = 1e9 * i(vrail_source)
echo "rail_na = $&ibias"
echo "vreg_own_v = $&v(vreg_own)"

* print the figure only with the regulator's own rail up
if v(vreg_own) > 1.0
  ac lin 1 32768 32768
  let z = v(xi, xo) / (-i(vtest))
  let rneg = -1e-3 * real(z)
  let xload = 1e-3 * imag(z)
  echo "rneg_kohm = $&rneg"
  echo "xload_kohm = $&xload"
else
  echo "rneg skipped: the bias blocks are not live"
end
.endc
.end
