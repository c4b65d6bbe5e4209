* crystal fixture: motional branch, shunt capacitance, pad and board
* vpump_on and vpump_off make a burst of pump_cycles cycles in series with the
* motional branch; they cancel exactly afterwards because the burst holds whole cycles
* The motional inductance is a gyrator loaded by a capacitor, L = cgyr / g^2 with g = 1 uS.
* A 3.9 kH inductor stamps L/dt near 1e10 beside picosiemens of the core, a matrix that
* ngspice cannot solve at the short steps of a battery ramp or a pd edge.
ggyr_a xi xm1 gyr 0 1u
ggyr_b 0 gyr xi xm1 1u
cgyr gyr 0 {xtal_lm*1e-12}
cmot xm1 xm2 {xtal_cm}
rmot xm2 xm3 {xtal_rm}
vmot xm3 xm4 dc 0
* the burst starts after pump_delay, so that a bench can let the rail come up first
vpump_on xm4 xm5 dc 0 sin(0 {pump_v} {pump_f} {pump_delay} 0)
vpump_off xm5 xo dc 0 sin(0 {-pump_v} {pump_f} {pump_delay+pump_cycles/pump_f} 0)
cshunt xi xo {xtal_c0}
cpad_xi xi 0 {xtal_cpad}
cpad_xo xo 0 {xtal_cpad}
* insulation of each pin to ground on the board, 1 TOhm; it also gives the xi-xo island
* a path to ground while the core is off, without which ngspice stalls on a battery ramp
rboard_xi xi 0 1e12
rboard_xo xo 0 1e12
