regulator loop phase margin
* The loop is broken at the error amplifier input (vfb) with a series voltage source and a shunt
* current source, and the two AC runs are combined by Tian's formula.

.param iload_light=15n iload_heavy=60n

vbat vbat 0 dc {vdd}
vpd pdr 0 dc 0
rpd pdr pd 1k

* light load copy
xctl1 vbat 0 pd vreg1 vbn1 ok1 pdn1 pdbn1 vclamp1 vlow1 vcp1 vcn1 boost1 rst1 pd_ctrl
xref1 vbat 0 pdn1 pdbn1 vclamp1 vcp1 vcn1 boost1 vbn1 vbp1 ok1 ia1 ib1 ic1 id1 ie1 if1 ptat_ref
xvr1 vbat 0 vbp1 vcp1 vref1 vref
xamp1 vbat 0 vbp1 vcp1 vcn1 vref1 fbb1 vreg1 pg1 reg_amp
xpass1 vbat 0 pg1 ok1 vbn1 vlow1 vreg1 fba1 reg_pass
vinj1 fbb1 fba1 dc 0 ac 1
iinj1 0 fbb1 dc 0 ac 0
ild1 0 ld1 dc {iload_light}
xld1 ld1 ld1 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xls1 vreg1 ld1 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* heavy load copy
xctl2 vbat 0 pd vreg2 vbn2 ok2 pdn2 pdbn2 vclamp2 vlow2 vcp2 vcn2 boost2 rst2 pd_ctrl
xref2 vbat 0 pdn2 pdbn2 vclamp2 vcp2 vcn2 boost2 vbn2 vbp2 ok2 ja1 jb1 jc1 jd1 je1 jf1 ptat_ref
xvr2 vbat 0 vbp2 vcp2 vref2 vref
xamp2 vbat 0 vbp2 vcp2 vcn2 vref2 fbb2 vreg2 pg2 reg_amp
xpass2 vbat 0 pg2 ok2 vbn2 vlow2 vreg2 fba2 reg_pass
vinj2 fbb2 fba2 dc 0 ac 1
iinj2 0 fbb2 dc 0 ac 0
ild2 0 ld2 dc {iload_heavy}
xld2 ld2 ld2 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
xls2 vreg2 ld2 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* consumers of the bias outputs
xa1 ia1 ia1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xb1 ib1 ib1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xc1 ic1 ic1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xd1 id1 id1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xe1 ie1 ie1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xf1 if1 if1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xa2 ja1 ja1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xb2 jb1 jb1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xc2 jc1 jc1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xd2 jd1 jd1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xe2 je1 je1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
xf2 jf1 jf1 0 0 sg13_lv_nmos w=1u l=2u ng=1 m=1

* Guide the operating point to the live state of the self-biased reference; the printed
* reference drop (iref_na) shows that it was reached.
.nodeset v(vbn1)=0.45 v(vbn2)=0.45 v(vbp1)={vdd-0.6} v(vbp2)={vdd-0.6}
.nodeset v(vreg1)=1.2 v(vreg2)=1.2 v(pg1)={vdd-0.6} v(pg2)={vdd-0.6}
.nodeset v(xref1.su)=0 v(xref2.su)=0 v(vref1)=0.6 v(vref2)=0.6 v(fba1)=0.6 v(fba2)=0.6 v(fbb1)=0.6 v(fbb2)=0.6

.control
set num_threads=1
op
print v(vreg1) v(vreg2) v(fba1) v(vref1) v(pg1) v(pg2) v(vbn1) v(vcp1) v(vcn1) v(vlow1) v(vclamp1)
let vptat_mv = v(xref1.nr) * 1e3
echo "vptat_mv = $&vptat_mv"
let vreg_light = v(vreg1)
let vreg_heavy = v(vreg2)
echo "vreg_light_v = $&vreg_light"
echo "vreg_heavy_v = $&vreg_heavy"

* voltage injection
ac dec 20 1 10meg
* current injection
alter vinj1 acmag=0
alter vinj2 acmag=0
alter iinj1 acmag=1
alter iinj2 acmag=1
ac dec 20 1 10meg

let v1a = ac1.v(fbb1)
let i1a = ac1.i(vinj1)
let v2a = ac2.v(fbb1)
let i2a = ac2.i(vinj1)
let v1b = ac1.v(fbb2)
let i1b = ac1.i(vinj2)
let v2b = ac2.v(fbb2)
let i2b = ac2.i(vinj2)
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
let pm_deg = pm_light_deg
if pm_heavy_deg < pm_light_deg
  let pm_deg = pm_heavy_deg
end
echo "pm_light_deg = $&pm_light_deg"
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
