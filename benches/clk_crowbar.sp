supply current of the counter's first flip-flop against its clock edge

.include ../spice/counter_cells.sp

* xi at the settled swing about the core's DC level at tt, vsrep at its start-up level
.param xi_dc=0.523 vsrep_dc=0.786 swing=0.2 rail=1.2 period=30.518u

* output stage on its own rail
vreg vreg 0 {rail}
vxi xi 0 dc {xi_dc} sin({xi_dc} {swing/2} 32768 0 0)
vsrep vsrep 0 {vsrep_dc}
iout vreg ib_out 0.97n
xout xi vsrep vreg 0 ib_out clk out_stage
cclk clk 0 {cload_clk}

* flip-flop clocked by the output stage, each flip-flop on its own supply
vamp amp_ok 0 {rail}
vff vff 0 {rail}
xff clk amp_ok amp_ok vff 0 counter_cells

* the same flip-flop clocked by ideal edges of 1 to 40 ns
vck1 ck1 0 pulse(0 {rail} 5u 1n 1n {period/2-1n} {period})
vff1 vff1 0 {rail}
xff1 ck1 amp_ok amp_ok vff1 0 counter_cells
vck5 ck5 0 pulse(0 {rail} 5u 5n 5n {period/2-5n} {period})
vff5 vff5 0 {rail}
xff5 ck5 amp_ok amp_ok vff5 0 counter_cells
vck10 ck10 0 pulse(0 {rail} 5u 10n 10n {period/2-10n} {period})
vff10 vff10 0 {rail}
xff10 ck10 amp_ok amp_ok vff10 0 counter_cells
vck20 ck20 0 pulse(0 {rail} 5u 20n 20n {period/2-20n} {period})
vff20 vff20 0 {rail}
xff20 ck20 amp_ok amp_ok vff20 0 counter_cells
vck40 ck40 0 pulse(0 {rail} 5u 40n 40n {period/2-40n} {period})
vff40 vff40 0 {rail}
xff40 ck40 amp_ok amp_ok vff40 0 counter_cells

.option method=gear reltol=1e-4
.tran 1n 160u 0 1n

.control
set num_threads=1
save clk i(vff) i(vff1) i(vff5) i(vff10) i(vff20) i(vff40)
run

* Average each supply over four whole periods after the first two
let from = 5u + 2 * 30.518u
let to = from + 4 * 30.518u
meas tran iavg avg i(vff) from=$&from to=$&to
meas tran iavg1 avg i(vff1) from=$&from to=$&to
meas tran iavg5 avg i(vff5) from=$&from to=$&to
meas tran iavg10 avg i(vff10) from=$&from to=$&to
meas tran iavg20 avg i(vff20) from=$&from to=$&to
meas tran iavg40 avg i(vff40) from=$&from to=$&to

* Measure the output stage's edges, 10 to 90 %
meas tran rise_a when v(clk)=0.12 rise=3
meas tran rise_b when v(clk)=1.08 rise=3
meas tran fall_a when v(clk)=1.08 fall=3
meas tran fall_b when v(clk)=0.12 fall=3
let rise_ns = 1e9 * (rise_b - rise_a)
let fall_ns = 1e9 * (fall_b - fall_a)
echo "clk_rise_ns = $&rise_ns"
echo "clk_fall_ns = $&fall_ns"

* Report the crowbar as the current above that of 1 ns edges
let base = -1e9 * iavg1
let crowbar = -1e9 * iavg - base
let crowbar5 = -1e9 * iavg5 - base
let crowbar10 = -1e9 * iavg10 - base
let crowbar20 = -1e9 * iavg20 - base
let crowbar40 = -1e9 * iavg40 - base
echo "ff_base_na = $&base"
echo "crowbar_5ns_na = $&crowbar5"
echo "crowbar_10ns_na = $&crowbar10"
echo "crowbar_20ns_na = $&crowbar20"
echo "crowbar_40ns_na = $&crowbar40"
echo "crowbar_out_stage_na = $&crowbar"
.endc
.end
