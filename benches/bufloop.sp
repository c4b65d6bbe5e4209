lpf_buffer unity-gain loop with its filter capacitor

* corner levels from the temperature
Bvreg vreg 0 V = temper < 10 ? 1.1 : (temper > 50 ? 1.35 : 1.2)
Bxi xsrc 0 V = temper < 10 ? 0.56 : (temper > 50 ? 0.38 : 0.49)
Bib vreg ib_buf I = 2n * (temper < 10 ? 0.68 : (temper > 50 ? 1.2 : 1.0))
Iboost vreg ib_bufboost 0

* xi through the core's source impedance
Vac xdrive xsrc dc 0 ac 1
Rxi xdrive xi 10k
Cxi xi 0 7p

xdut xi vgdc vreg 0 ib_buf ib_bufboost lpf_buffer

* filter capacitor and the reference transistors
xclf vgdc 0 cap_cmim w=81.6u l=81.6u
xm3a m3d vgdc m3s 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xm3b m3d vgdc m3s 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
xm3c m3d vgdc m3s 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Vm3d m3d 0 0.65
Vm3s m3s 0 0.02

.control
set num_threads=1

* operating point
op
let offset_mv = 1000 * (v(vgdc) - v(xi))
let tail_headroom_mv = 1000 * v(xdut.tail)
let supply_na = -1e9 * i(bvreg)
echo "xi_v = $&v(xi)"
echo "vgdc_v = $&v(vgdc)"
echo "offset_mv = $&offset_mv"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "supply_na = $&supply_na"

* The cell ties vgdc to its inverting input inside, so no pin of the loop can take an
* injection source. The loop gain comes from the closed-loop transfer as T = H/(1-H),
* which is exact for unity feedback and matches an injection at the MPF gate.
ac dec 40 1 1e6
let h = v(vgdc) / v(xi)
let t = h / (1 - h)
let tmag = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_hz when tmag=0 fall=1
meas ac phase_deg find tph at=ugf_hz
let pm_deg = 180 + phase_deg
let dc_gain_db = tmag[0]
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
