* crystal fixture: motional branch, shunt capacitance, pad and board
* vpump_on and vpump_off make a burst of pump_cycles cycles in series with the
* motional branch; they cancel exactly afterwards because the burst holds whole cycles
lmot xi xm1 {xtal_lm}
cmot xm1 xm2 {xtal_cm}
rmot xm2 xm3 {xtal_rm}
vmot xm3 xm4 dc 0
vpump_on xm4 xm5 dc 0 sin(0 {pump_v} {pump_f} 0 0)
vpump_off xm5 xo dc 0 sin(0 {-pump_v} {pump_f} {pump_cycles/pump_f} 0)
cshunt xi xo {xtal_c0}
cpad_xi xi 0 {xtal_cpad}
cpad_xo xo 0 {xtal_cpad}
