regulator loop phase margin
* The loop is broken at the error amplifier input (vfb) with a series voltage source and a shunt
* current source, and the two AC runs are combined by Tian's formula.

.param iload_light=15n
* heavy load: 60 nA, set by alter in the control block

vbat vbat 0 dc {vdd}
vpd pdr 0 dc 0
rpd pdr pd 1k

* one copy of the regulator, run at the light and then the heavy load
xctl1 vbat 0 pd vreg1 vbn1 vbp1 ok1 pdn1 pdbn1 vclamp1 vlow1 vcp1 boost1 rst1 pd_ctrl
xref1 vbat 0 pdn1 pdbn1 vclamp1 vcp1 vclamp1 boost1 vlow1 vbn1 vbp1 ok1 ia1 ib1 ic1 id1 ie1 if1 ptat_ref
xvr1 vbat 0 vbp1 vcp1 vref1 vref
xamp1 vbat 0 vbp1 vcp1 vclamp1 vref1 fbb1 vreg1 pg1 reg_amp
xpass1 vbat 0 pg1 ok1 vbn1 vlow1 vreg1 fba1 reg_pass
vinj1 fbb1 fba1 dc 0 ac 1
iinj1 0 fbb1 dc 0 ac 0
ild1 0 ld1 dc {iload_light}
xld1 ld1 ld1 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xls1 vreg1 ld1 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* consumers of the bias outputs
xa1 ia1 ia1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xb1 ib1 ib1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xc1 ic1 ic1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xd1 id1 id1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xe1 ie1 ie1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xf1 if1 if1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

.control
set num_threads=1
* light load: operating point, then voltage and current injection
op
print v(vreg1) v(fba1) v(vref1) v(pg1) v(vbn1) v(vcp1) v(vlow1) v(vclamp1)
let vptat_mv = v(xref1.nr) * 1e3
echo "vptat_mv = $&vptat_mv"
let vreg_light_v = v(vreg1)
echo "vreg_light_v = $&vreg_light_v"
set vlight = $&vreg_light_v
ac dec 20 1 10meg
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 20 1 10meg
* heavy load
alter ild1 dc=60n
alter vinj1 acmag=1
alter iinj1 acmag=0
op
let vreg_heavy_v = v(vreg1)
echo "vreg_heavy_v = $&vreg_heavy_v"
set vheavy = $&vreg_heavy_v
ac dec 20 1 10meg
alter vinj1 acmag=0
alter iinj1 acmag=1
ac dec 20 1 10meg

let v1a = ac1.v(fbb1)
let i1a = ac1.i(vinj1)
let v2a = ac2.v(fbb1)
let i2a = ac2.i(vinj1)
let v1b = ac3.v(fbb1)
let i1b = ac3.i(vinj1)
let v2b = ac4.v(fbb1)
let i2b = ac4.i(vinj1)
let tl = -1/(1 - 1/(2*(i1a*v2a - v1a*i2a) + v1a + i2a))
let th = -1/(1 - 1/(2*(i1b*v2b - v1b*i2b) + v1b + i2b))
let tl_mag = abs(tl)
let th_mag = abs(th)
let tl_ph = cph(tl) * 180 / pi
let th_ph = cph(th) * 180 / pi
let tl_db = db(tl)
let th_db = db(th)
meas ac dc_gain_light_db find tl_db at=1
meas ac dc_gain_heavy_db find th_db at=1
meas ac ugf_light_hz when tl_mag=1 fall=1
meas ac ugf_heavy_hz when th_mag=1 fall=1
meas ac ph_light find tl_ph at=ugf_light_hz
meas ac ph_heavy find th_ph at=ugf_heavy_hz
let pm_light_deg = 180 + ph_light
let pm_heavy_deg = 180 + ph_heavy
echo "pm_light_deg = $&pm_light_deg"
echo "pm_heavy_deg = $&pm_heavy_deg"
* the margin counts only at the live operating point of the regulator
if $vlight > 1.0 & $vheavy > 1.0
  let pm_deg = pm_light_deg
  if pm_heavy_deg < pm_light_deg
    let pm_deg = pm_heavy_deg
  end
  echo "pm_deg = $&pm_deg"
else
  echo "regulator operating point is not live: no phase margin"
end
.endc
.end
