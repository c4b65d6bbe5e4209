* clock_ok counter's first cells

* The counter's cells on clk, amp_ok and rst_n, as the stock flow routes them, under the
* counter's own name.  steady drives them with the recorded clk; clock_ok stays low.
.subckt clock_ok_counter clk rst_n amp_ok clock_ok vdd vss

* clock tree root and one leaf buffer
xroot clock_root clk vdd vss sg13g2_buf_1
xleaf clock_leaf clock_root vdd vss sg13g2_buf_1

* synchroniser's first flip-flop
xmeta amp_meta clock_leaf amp_ok rst_n vdd vss sg13g2_dfrbpq_1

* clock_ok flip-flop, before its count
xdone clock_ok clock_leaf vss rst_n vdd vss sg13g2_dfrbpq_1
.ends clock_ok_counter
