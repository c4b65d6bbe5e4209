* counter_cells: the clock_ok counter's first cells as loads on clk, amp_ok and rst_n

* Needs the kit's standard-cell netlist (libs.ref/sg13g2_stdcell/spice) in the deck.
.subckt counter_cells clk amp_ok rst_n vreg vss

* synchroniser's first flip-flop
xsync1 q1 q1_n clk amp_ok rst_n vreg vss sg13g2_dfrbp_1
.ends
