lpf_buffer loop in the whole macro, at the live start-up operating point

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

* The motional branch is replaced by a test source between xi and xo; C0 and the pads stay.
* The buffer sees xi from the core as it is, with the regulator's rail and bias currents.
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
let offset_mv = 1000 * (v(xtop.vgdc) - v(xi))
echo "offset_mv = $&offset_mv"
set live = 0
if ibias > 10
  set live = 1
end

* The cell ties vgdc to its inverting input inside, so no pin of the loop can take an
* injection source. The loop gain comes from the closed-loop transfer from xi to vgdc as
* T = H/(1-H), which is exact for unity feedback.
ac dec 40 1 1e6
let h = v(xtop.vgdc) / v(xi)
let t = h / (1 - h)
let tmag = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_hz when tmag=0 fall=1
meas ac phase_deg find tph at=ugf_hz
let pm = 180 + phase_deg
let dc_gain_db = tmag[0]
echo "dc_gain_db = $&dc_gain_db"
* the margin counts only at the live start-up bias
if $live = 1
  echo "pm_deg = $&pm"
else
  echo "buffer loop skipped: the start-up bias is not live"
end
.endc
.end
