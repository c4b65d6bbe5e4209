v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output stage} -400 -700 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR1 l=6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=rep}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=xi}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {thick oxide like core M1, same W so its threshold tracks over corners, L sets 50% duty at the feed} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MR2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 sig_type=std_logic lab=vsrep}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=xi}
C {lab_pin.sym} 520 30 0 1 {name=l7 sig_type=std_logic lab=rep}
C {lab_pin.sym} 520 0 0 1 {name=l8 sig_type=std_logic lab=vsrep}
T {core M2 at a quarter of its W, sets only the vsrep level, bulk on its source as in the core} 560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MA l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 0 0 0 {name=l10 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1020 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {restorer, thick oxide so its threshold sits near the middle of the replica swing} 1060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPL l=10u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vreg}
T {4x MPD, 2 nA PTAT load of the restorer} 1560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPD l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vreg}
T {limiter bias diode, 0.5 nA static from vreg} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=MN0A l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l21 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 480 300 0 0 {name=l22 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 520 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ib_out termination, first half} 560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MN0B l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l25 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 980 300 0 0 {name=l26 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 1020 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l28 sig_type=std_logic lab=vss}
T {ib_out termination, second half} 1060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MN1 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l29 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1480 300 0 0 {name=l30 sig_type=std_logic lab=ib_out}
C {lab_pin.sym} 1520 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l32 sig_type=std_logic lab=vss}
T {one of two units, so MPD carries half of ib_out} 1560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MO1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 600 0 0 {name=l34 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 630 0 1 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 600 0 1 {name=l36 sig_type=std_logic lab=vreg}
T {thick oxide, L of 1 um holds the crowbar peak near 20 nA while node a stays light} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MO2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l37 sig_type=std_logic lab=b}
C {lab_pin.sym} 480 600 0 0 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 520 630 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {thick oxide; its load is the next stage only, so b switches fast even on the slow node a} 560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C4 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l41 sig_type=std_logic lab=vsrep}
C {lab_pin.sym} 0 930 0 1 {name=l42 sig_type=std_logic lab=vss}
T {5 pF holds vsrep, 12 mV ripple per cycle at 2 nA} 60 850 0 0 0.2 0.2 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=xi}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vsrep}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=vreg}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vss}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=ib_out}
C {opin.sym} -400 -450 0 0 {name=p6 lab=clk}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l43 lab=vreg}
C {lab_pin.sym} 380 0 0 0 {name=l44 lab=b}
C {lab_pin.sym} 420 30 0 1 {name=l45 lab=c}
C {lab_pin.sym} 420 0 0 1 {name=l46 lab=vreg}
T {thick oxide: the two thresholds add to more than vreg, so no crowbar between edges} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MB2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l47 lab=c}
C {lab_pin.sym} 780 0 0 0 {name=l48 lab=b}
C {lab_pin.sym} 820 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MC1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l51 lab=vreg}
C {lab_pin.sym} 1180 0 0 0 {name=l52 lab=c}
C {lab_pin.sym} 1220 30 0 1 {name=l53 lab=clk}
C {lab_pin.sym} 1220 0 0 1 {name=l54 lab=vreg}
T {drives clk, its wire and the counter's first cells in a few ns, so their thin-oxide clock pins draw little crowbar} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MC2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l55 lab=clk}
C {lab_pin.sym} 1580 0 0 0 {name=l56 lab=c}
C {lab_pin.sym} 1620 30 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l58 lab=vss}
