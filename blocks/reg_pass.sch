v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=1u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vbat}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vbat}
T {150 nA in boost at 0.6 V VSG} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPC l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=vreg}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=mid}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=mid}
T {cascode, a switch at 1.8 V} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPU l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=pgate}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=bias_ok}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vbat}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vbat}
T {holds pgate at vbat until bias_ok} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MCL1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=c1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=c1}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vbat}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vbat}
T {clamp, about 2 V below vbat} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MCL2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=c2}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=c2}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=c1}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=c1}
T {same as above} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MCL3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l20 lab=c3}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=c3}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=c2}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=c2}
T {same as above} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MCL4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l24 lab=vcas}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vcas}
C {lab_pin.sym} 2420 -30 0 1 {name=l26 lab=c3}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=c3}
T {same as above} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MCK l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l28 lab=vcas}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vlow}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vss}
T {leakage pull-down in power-down} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MCB l=4u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=vcas}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vss}
T {1 nA, vcas near 0 at 1.8 V} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CCS model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l36 lab=vbat}
C {lab_pin.sym} 400 330 0 0 {name=l37 lab=vcas}
T {vcas follows vbat} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MU1 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l38 lab=u1}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=vfb}
C {lab_pin.sym} 820 270 0 1 {name=l40 lab=vreg}
C {lab_pin.sym} 820 300 0 1 {name=l41 lab=vreg}
T {replica of the vref stack} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MU2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l42 lab=u2}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=vfb}
C {lab_pin.sym} 1220 270 0 1 {name=l44 lab=u1}
C {lab_pin.sym} 1220 300 0 1 {name=l45 lab=vreg}
T {same as above} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MU3 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l46 lab=u3}
C {lab_pin.sym} 1580 300 0 0 {name=l47 lab=vfb}
C {lab_pin.sym} 1620 270 0 1 {name=l48 lab=u2}
C {lab_pin.sym} 1620 300 0 1 {name=l49 lab=vreg}
T {same as above} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MU4 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l50 lab=u4}
C {lab_pin.sym} 1980 300 0 0 {name=l51 lab=vfb}
C {lab_pin.sym} 2020 270 0 1 {name=l52 lab=u3}
C {lab_pin.sym} 2020 300 0 1 {name=l53 lab=vreg}
T {same as above} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MU5 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l54 lab=u5}
C {lab_pin.sym} 2380 300 0 0 {name=l55 lab=vfb}
C {lab_pin.sym} 2420 270 0 1 {name=l56 lab=u4}
C {lab_pin.sym} 2420 300 0 1 {name=l57 lab=vreg}
T {same as above} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MU6 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 1 {name=l58 lab=vfb}
C {lab_pin.sym} 2780 300 0 0 {name=l59 lab=vfb}
C {lab_pin.sym} 2820 270 0 1 {name=l60 lab=u5}
C {lab_pin.sym} 2820 300 0 1 {name=l61 lab=vreg}
T {same as above} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=ML1 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l62 lab=w1}
C {lab_pin.sym} -20 600 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 570 0 1 {name=l64 lab=vfb}
C {lab_pin.sym} 20 600 0 1 {name=l65 lab=vfb}
T {replica of the vref stack} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=ML2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l66 lab=w2}
C {lab_pin.sym} 380 600 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 570 0 1 {name=l68 lab=w1}
C {lab_pin.sym} 420 600 0 1 {name=l69 lab=vfb}
T {same as above} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=ML3 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l70 lab=w3}
C {lab_pin.sym} 780 600 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 820 570 0 1 {name=l72 lab=w2}
C {lab_pin.sym} 820 600 0 1 {name=l73 lab=vfb}
T {same as above} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=ML4 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l74 lab=w4}
C {lab_pin.sym} 1180 600 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1220 570 0 1 {name=l76 lab=w3}
C {lab_pin.sym} 1220 600 0 1 {name=l77 lab=vfb}
T {same as above} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=ML5 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l78 lab=w5}
C {lab_pin.sym} 1580 600 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 570 0 1 {name=l80 lab=w4}
C {lab_pin.sym} 1620 600 0 1 {name=l81 lab=vfb}
T {same as above} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=ML6 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1980 600 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 570 0 1 {name=l84 lab=w5}
C {lab_pin.sym} 2020 600 0 1 {name=l85 lab=vfb}
T {same as above} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CF1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l86 lab=vreg}
C {lab_pin.sym} 2400 630 0 0 {name=l87 lab=vfb}
T {divider zero, equal to CF2} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CF2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l88 lab=vfb}
C {lab_pin.sym} 2800 630 0 0 {name=l89 lab=vss}
T {same as above} 2860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CR1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l90 lab=vreg}
C {lab_pin.sym} 0 930 0 0 {name=l91 lab=vss}
T {C_reg 20 pF in four plates} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CR2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l92 lab=vreg}
C {lab_pin.sym} 400 930 0 0 {name=l93 lab=vss}
T {same as above} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CR3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l94 lab=vreg}
C {lab_pin.sym} 800 930 0 0 {name=l95 lab=vss}
T {same as above} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CR4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l96 lab=vreg}
C {lab_pin.sym} 1200 930 0 0 {name=l97 lab=vss}
T {same as above} 1260 840 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=vbat}
C {iopin.sym} -600 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p2 lab=pgate}
C {ipin.sym} -600 120 0 0 {name=p3 lab=bias_ok}
C {ipin.sym} -600 160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -600 200 0 0 {name=p5 lab=vlow}
C {iopin.sym} -600 240 0 0 {name=p6 lab=vreg}
C {opin.sym} -600 280 0 0 {name=p7 lab=vfb}
