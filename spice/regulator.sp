* regulator: battery-domain reference, regulator and power-down control

.subckt regulator vbat vss pd vreg rst_n ib_trickle ib_boost ib_ampok ib_buf ib_bufboost ib_out

* rails, power-down and timer
xctl vbat vss pd vreg vbn vbp bias_ok pd_n pdb_n vclamp vlow vcp boost rst_n pd_ctrl
* The NMOS cascode gates take vclamp.  While running, vclamp and vcp hang one and two diodes below
* vbat on a copy of the reference current, and the power-down ladder, which carries femtoamps at
* 1.8 V, 0 C, is switched out and held at vlow; at 3.6 V vclamp stays below 3.3 V.

* PTAT reference and bias outputs
xref vbat vss pd_n pdb_n vclamp vcp vclamp boost vlow vbn vbp bias_ok ib_trickle ib_boost ib_ampok
+ ib_buf ib_bufboost ib_out ptat_ref

* reference voltage
xvr vbat vss vbp vcp vref vref

* error amplifier and pass pair
xamp vbat vss vbp vcp vclamp vref vfb vreg pgate reg_amp
xpass vbat vss pgate bias_ok vbn vlow vreg vfb reg_pass

.ends regulator
