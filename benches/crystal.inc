* crystal fixture: motional branch, shunt capacitance, pad and board

* The motional branch is written as its two state equations, so that no inner node carries
* the 160 V that lies across Lm and across Cm at the settled current.  A 3.9 kH inductor
* stamps L/dt near 1e10 beside picosiemens of the core, which ngspice cannot solve at the
* short steps of a battery ramp, and a node at 160 V would turn a 10 TOhm shunt to ground
* into a loss larger than Rm.  Node im holds the motional current as im/gx, node vc the
* voltage across Cm scaled by kx; both stay below a volt.
.param gx=1u kx=1m

* motional current from xi to xo, measured by vmot
gmot xi xm im 0 {gx}
vmot xm xo dc 0

* Lm di/dt = v(xi,xo) - Rm i - v(Cm) - v(pump)
cim im 0 {xtal_lm*gx*gx}
gdrive 0 im xi xo {gx}
rloss im 0 {1/(xtal_rm*gx*gx)}
gcm im 0 vc 0 {gx/kx}
gpump im 0 pump 0 {gx}

* Cm dv/dt = i
cq vc 0 {xtal_cm/kx}
gcharge 0 vc im 0 {gx}

* vpump_on and vpump_off make a burst of pump_cycles cycles in series with the motional
* branch; they cancel exactly afterwards because the burst holds whole cycles.  The burst
* starts after pump_delay, so that a bench can let the rail come up first.
vpump_on pump1 0 dc 0 sin(0 {pump_v} {pump_f} {pump_delay} 0)
vpump_off pump pump1 dc 0 sin(0 {-pump_v} {pump_f} {pump_delay+pump_cycles/pump_f} 0)

* shunt capacitance, pads and board
cshunt xi xo {xtal_c0}
cpad_xi xi 0 {xtal_cpad}
cpad_xo xo 0 {xtal_cpad}
* insulation of each pin to ground on the board, 1 TOhm; it also gives the xi-xo island
* a path to ground while the core is off, without which ngspice stalls on a battery ramp
rboard_xi xi 0 1e12
rboard_xo xo 0 1e12
