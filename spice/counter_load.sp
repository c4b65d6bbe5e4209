* clock_ok counter as a load

* The analog benches take the routed counter as the Liberty capacitance of its input pins:
* the kit's cells on vreg stop the macro's transient at their first clk edge and defeat its
* operating point with a 1.8 V battery.  steady adds the counter's own supply current from
* decks of its own.  clock_ok stays low.
.subckt clock_ok_counter clk rst_n amp_ok clock_ok vdd vss

* clock tree root (sg13g2_buf_1 A)
cpin_clk clk vss 2.26f

* synchroniser D (sg13g2_dfrbpq_1 D)
cpin_amp_ok amp_ok vss 1.42f

* three flip-flop resets and one NAND input
cpin_rst_n rst_n vss 18.2f

* clock_ok held low
rhold clock_ok vss 1g
.ends clock_ok_counter
