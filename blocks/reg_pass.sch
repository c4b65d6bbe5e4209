v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=vbat}
C {iopin.sym} -600 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p2 lab=pgate}
C {ipin.sym} -600 120 0 0 {name=p3 lab=bias_ok}
C {ipin.sym} -600 160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -600 200 0 0 {name=p5 lab=vlow}
C {iopin.sym} -600 240 0 0 {name=p6 lab=vreg}
C {opin.sym} -600 280 0 0 {name=p7 lab=vfb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vbat}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vbat}
T {150 nA in boost at 0.6 V VSG} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPC l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l4 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vreg}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=mid}
T {cascode, a switch at 1.8 V} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPU l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=vbat}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=bias_ok}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=pgate}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vbat}
T {holds pgate at vbat until bias_ok} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MCL1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=vbat}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=c1}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=c1}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vbat}
T {clamp, about 2 V below vbat} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MCL2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=c1}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=c2}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=c2}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=c1}
T {same as above} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MCL3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=c2}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=c3}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=c3}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=c2}
T {same as above} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MCL4 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l24 lab=c3}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vcas}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=vcas}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MU1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l38 lab=vreg}
C {lab_pin.sym} 780 300 0 0 {name=l39 lab=vfb}
C {lab_pin.sym} 820 330 0 1 {name=l40 lab=u1}
C {lab_pin.sym} 820 300 0 1 {name=l41 lab=vreg}
T {replica of the vref stack} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MU2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l42 lab=u1}
C {lab_pin.sym} 1180 300 0 0 {name=l43 lab=vfb}
C {lab_pin.sym} 1220 330 0 1 {name=l44 lab=u2}
C {lab_pin.sym} 1220 300 0 1 {name=l45 lab=vreg}
T {same as above} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MU3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l46 lab=u2}
C {lab_pin.sym} 1580 300 0 0 {name=l47 lab=vfb}
C {lab_pin.sym} 1620 330 0 1 {name=l48 lab=u3}
C {lab_pin.sym} 1620 300 0 1 {name=l49 lab=vreg}
T {same as above} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MU4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l50 lab=u3}
C {lab_pin.sym} 1980 300 0 0 {name=l51 lab=vfb}
C {lab_pin.sym} 2020 330 0 1 {name=l52 lab=u4}
C {lab_pin.sym} 2020 300 0 1 {name=l53 lab=vreg}
T {same as above} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MU5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l54 lab=u4}
C {lab_pin.sym} 2380 300 0 0 {name=l55 lab=vfb}
C {lab_pin.sym} 2420 330 0 1 {name=l56 lab=u5}
C {lab_pin.sym} 2420 300 0 1 {name=l57 lab=vreg}
T {same as above} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MU6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l58 lab=u5}
C {lab_pin.sym} 2780 300 0 0 {name=l59 lab=vfb}
C {lab_pin.sym} 2820 330 0 1 {name=l60 lab=u6}
C {lab_pin.sym} 2820 300 0 1 {name=l61 lab=vreg}
T {same as above} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MU7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l62 lab=u6}
C {lab_pin.sym} -20 600 0 0 {name=l63 lab=vfb}
C {lab_pin.sym} 20 630 0 1 {name=l64 lab=u7}
C {lab_pin.sym} 20 600 0 1 {name=l65 lab=vreg}
T {same as above} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MU8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l66 lab=u7}
C {lab_pin.sym} 380 600 0 0 {name=l67 lab=vfb}
C {lab_pin.sym} 420 630 0 1 {name=l68 lab=u8}
C {lab_pin.sym} 420 600 0 1 {name=l69 lab=vreg}
T {same as above} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MU9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l70 lab=u8}
C {lab_pin.sym} 780 600 0 0 {name=l71 lab=vfb}
C {lab_pin.sym} 820 630 0 1 {name=l72 lab=u9}
C {lab_pin.sym} 820 600 0 1 {name=l73 lab=vreg}
T {same as above} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MU10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l74 lab=u9}
C {lab_pin.sym} 1180 600 0 0 {name=l75 lab=vfb}
C {lab_pin.sym} 1220 630 0 1 {name=l76 lab=u10}
C {lab_pin.sym} 1220 600 0 1 {name=l77 lab=vreg}
T {same as above} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MU11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l78 lab=u10}
C {lab_pin.sym} 1580 600 0 0 {name=l79 lab=vfb}
C {lab_pin.sym} 1620 630 0 1 {name=l80 lab=u11}
C {lab_pin.sym} 1620 600 0 1 {name=l81 lab=vreg}
T {same as above} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MU12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l82 lab=u11}
C {lab_pin.sym} 1980 600 0 0 {name=l83 lab=vfb}
C {lab_pin.sym} 2020 630 0 1 {name=l84 lab=u12}
C {lab_pin.sym} 2020 600 0 1 {name=l85 lab=vreg}
T {same as above} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MU13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l86 lab=u12}
C {lab_pin.sym} 2380 600 0 0 {name=l87 lab=vfb}
C {lab_pin.sym} 2420 630 0 1 {name=l88 lab=u13}
C {lab_pin.sym} 2420 600 0 1 {name=l89 lab=vreg}
T {same as above} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MU14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l90 lab=u13}
C {lab_pin.sym} 2780 600 0 0 {name=l91 lab=vfb}
C {lab_pin.sym} 2820 630 0 1 {name=l92 lab=u14}
C {lab_pin.sym} 2820 600 0 1 {name=l93 lab=vreg}
T {same as above} 2860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MU15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l94 lab=u14}
C {lab_pin.sym} -20 900 0 0 {name=l95 lab=vfb}
C {lab_pin.sym} 20 930 0 1 {name=l96 lab=u15}
C {lab_pin.sym} 20 900 0 1 {name=l97 lab=vreg}
T {same as above} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MU16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l98 lab=u15}
C {lab_pin.sym} 380 900 0 0 {name=l99 lab=vfb}
C {lab_pin.sym} 420 930 0 1 {name=l100 lab=u16}
C {lab_pin.sym} 420 900 0 1 {name=l101 lab=vreg}
T {same as above} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MU17 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l102 lab=u16}
C {lab_pin.sym} 780 900 0 0 {name=l103 lab=vfb}
C {lab_pin.sym} 820 930 0 1 {name=l104 lab=u17}
C {lab_pin.sym} 820 900 0 1 {name=l105 lab=vreg}
T {same as above} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MU18 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l106 lab=u17}
C {lab_pin.sym} 1180 900 0 0 {name=l107 lab=vfb}
C {lab_pin.sym} 1220 930 0 1 {name=l108 lab=u18}
C {lab_pin.sym} 1220 900 0 1 {name=l109 lab=vreg}
T {same as above} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MU19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l110 lab=u18}
C {lab_pin.sym} 1580 900 0 0 {name=l111 lab=vfb}
C {lab_pin.sym} 1620 930 0 1 {name=l112 lab=u19}
C {lab_pin.sym} 1620 900 0 1 {name=l113 lab=vreg}
T {same as above} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MU20 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l114 lab=u19}
C {lab_pin.sym} 1980 900 0 0 {name=l115 lab=vfb}
C {lab_pin.sym} 2020 930 0 1 {name=l116 lab=u20}
C {lab_pin.sym} 2020 900 0 1 {name=l117 lab=vreg}
T {same as above} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MU21 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l118 lab=u20}
C {lab_pin.sym} 2380 900 0 0 {name=l119 lab=vfb}
C {lab_pin.sym} 2420 930 0 1 {name=l120 lab=u21}
C {lab_pin.sym} 2420 900 0 1 {name=l121 lab=vreg}
T {same as above} 2460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MU22 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l122 lab=u21}
C {lab_pin.sym} 2780 900 0 0 {name=l123 lab=vfb}
C {lab_pin.sym} 2820 930 0 1 {name=l124 lab=u22}
C {lab_pin.sym} 2820 900 0 1 {name=l125 lab=vreg}
T {same as above} 2860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MU23 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l126 lab=u22}
C {lab_pin.sym} -20 1200 0 0 {name=l127 lab=vfb}
C {lab_pin.sym} 20 1230 0 1 {name=l128 lab=u23}
C {lab_pin.sym} 20 1200 0 1 {name=l129 lab=vreg}
T {same as above} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MU24 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l130 lab=u23}
C {lab_pin.sym} 380 1200 0 0 {name=l131 lab=vfb}
C {lab_pin.sym} 420 1230 0 1 {name=l132 lab=u24}
C {lab_pin.sym} 420 1200 0 1 {name=l133 lab=vreg}
T {same as above} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MU25 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l134 lab=u24}
C {lab_pin.sym} 780 1200 0 0 {name=l135 lab=vfb}
C {lab_pin.sym} 820 1230 0 1 {name=l136 lab=u25}
C {lab_pin.sym} 820 1200 0 1 {name=l137 lab=vreg}
T {same as above} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MU26 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l138 lab=u25}
C {lab_pin.sym} 1180 1200 0 0 {name=l139 lab=vfb}
C {lab_pin.sym} 1220 1230 0 1 {name=l140 lab=u26}
C {lab_pin.sym} 1220 1200 0 1 {name=l141 lab=vreg}
T {same as above} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MU27 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l142 lab=u26}
C {lab_pin.sym} 1580 1200 0 0 {name=l143 lab=vfb}
C {lab_pin.sym} 1620 1230 0 1 {name=l144 lab=u27}
C {lab_pin.sym} 1620 1200 0 1 {name=l145 lab=vreg}
T {same as above} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MU28 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l146 lab=u27}
C {lab_pin.sym} 1980 1200 0 0 {name=l147 lab=vfb}
C {lab_pin.sym} 2020 1230 0 1 {name=l148 lab=u28}
C {lab_pin.sym} 2020 1200 0 1 {name=l149 lab=vreg}
T {same as above} 2060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MU29 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l150 lab=u28}
C {lab_pin.sym} 2380 1200 0 0 {name=l151 lab=vfb}
C {lab_pin.sym} 2420 1230 0 1 {name=l152 lab=u29}
C {lab_pin.sym} 2420 1200 0 1 {name=l153 lab=vreg}
T {same as above} 2460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MU30 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l154 lab=u29}
C {lab_pin.sym} 2780 1200 0 0 {name=l155 lab=vfb}
C {lab_pin.sym} 2820 1230 0 1 {name=l156 lab=vfb}
C {lab_pin.sym} 2820 1200 0 1 {name=l157 lab=vreg}
T {same as above} 2860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=ML1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l158 lab=vfb}
C {lab_pin.sym} -20 1500 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 20 1530 0 1 {name=l160 lab=w1}
C {lab_pin.sym} 20 1500 0 1 {name=l161 lab=vfb}
T {replica of the vref stack} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=ML2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l162 lab=w1}
C {lab_pin.sym} 380 1500 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 420 1530 0 1 {name=l164 lab=w2}
C {lab_pin.sym} 420 1500 0 1 {name=l165 lab=vfb}
T {same as above} 460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=ML3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l166 lab=w2}
C {lab_pin.sym} 780 1500 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 820 1530 0 1 {name=l168 lab=w3}
C {lab_pin.sym} 820 1500 0 1 {name=l169 lab=vfb}
T {same as above} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=ML4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l170 lab=w3}
C {lab_pin.sym} 1180 1500 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1220 1530 0 1 {name=l172 lab=w4}
C {lab_pin.sym} 1220 1500 0 1 {name=l173 lab=vfb}
T {same as above} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=ML5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l174 lab=w4}
C {lab_pin.sym} 1580 1500 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1620 1530 0 1 {name=l176 lab=w5}
C {lab_pin.sym} 1620 1500 0 1 {name=l177 lab=vfb}
T {same as above} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=ML6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l178 lab=w5}
C {lab_pin.sym} 1980 1500 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 2020 1530 0 1 {name=l180 lab=w6}
C {lab_pin.sym} 2020 1500 0 1 {name=l181 lab=vfb}
T {same as above} 2060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=ML7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l182 lab=w6}
C {lab_pin.sym} 2380 1500 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2420 1530 0 1 {name=l184 lab=w7}
C {lab_pin.sym} 2420 1500 0 1 {name=l185 lab=vfb}
T {same as above} 2460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=ML8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l186 lab=w7}
C {lab_pin.sym} 2780 1500 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2820 1530 0 1 {name=l188 lab=w8}
C {lab_pin.sym} 2820 1500 0 1 {name=l189 lab=vfb}
T {same as above} 2860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=ML9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l190 lab=w8}
C {lab_pin.sym} -20 1800 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 20 1830 0 1 {name=l192 lab=w9}
C {lab_pin.sym} 20 1800 0 1 {name=l193 lab=vfb}
T {same as above} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=ML10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l194 lab=w9}
C {lab_pin.sym} 380 1800 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 420 1830 0 1 {name=l196 lab=w10}
C {lab_pin.sym} 420 1800 0 1 {name=l197 lab=vfb}
T {same as above} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=ML11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l198 lab=w10}
C {lab_pin.sym} 780 1800 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 820 1830 0 1 {name=l200 lab=w11}
C {lab_pin.sym} 820 1800 0 1 {name=l201 lab=vfb}
T {same as above} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=ML12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l202 lab=w11}
C {lab_pin.sym} 1180 1800 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1220 1830 0 1 {name=l204 lab=w12}
C {lab_pin.sym} 1220 1800 0 1 {name=l205 lab=vfb}
T {same as above} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=ML13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l206 lab=w12}
C {lab_pin.sym} 1580 1800 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 1620 1830 0 1 {name=l208 lab=w13}
C {lab_pin.sym} 1620 1800 0 1 {name=l209 lab=vfb}
T {same as above} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=ML14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l210 lab=w13}
C {lab_pin.sym} 1980 1800 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 2020 1830 0 1 {name=l212 lab=w14}
C {lab_pin.sym} 2020 1800 0 1 {name=l213 lab=vfb}
T {same as above} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=ML15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l214 lab=w14}
C {lab_pin.sym} 2380 1800 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2420 1830 0 1 {name=l216 lab=w15}
C {lab_pin.sym} 2420 1800 0 1 {name=l217 lab=vfb}
T {same as above} 2460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=ML16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l218 lab=w15}
C {lab_pin.sym} 2780 1800 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 2820 1830 0 1 {name=l220 lab=w16}
C {lab_pin.sym} 2820 1800 0 1 {name=l221 lab=vfb}
T {same as above} 2860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=ML17 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l222 lab=w16}
C {lab_pin.sym} -20 2100 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 20 2130 0 1 {name=l224 lab=w17}
C {lab_pin.sym} 20 2100 0 1 {name=l225 lab=vfb}
T {same as above} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=ML18 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l226 lab=w17}
C {lab_pin.sym} 380 2100 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 420 2130 0 1 {name=l228 lab=w18}
C {lab_pin.sym} 420 2100 0 1 {name=l229 lab=vfb}
T {same as above} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=ML19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l230 lab=w18}
C {lab_pin.sym} 780 2100 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 820 2130 0 1 {name=l232 lab=w19}
C {lab_pin.sym} 820 2100 0 1 {name=l233 lab=vfb}
T {same as above} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=ML20 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l234 lab=w19}
C {lab_pin.sym} 1180 2100 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1220 2130 0 1 {name=l236 lab=w20}
C {lab_pin.sym} 1220 2100 0 1 {name=l237 lab=vfb}
T {same as above} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=ML21 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l238 lab=w20}
C {lab_pin.sym} 1580 2100 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1620 2130 0 1 {name=l240 lab=w21}
C {lab_pin.sym} 1620 2100 0 1 {name=l241 lab=vfb}
T {same as above} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2100 0 0 {name=ML22 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l242 lab=w21}
C {lab_pin.sym} 1980 2100 0 0 {name=l243 lab=vss}
C {lab_pin.sym} 2020 2130 0 1 {name=l244 lab=w22}
C {lab_pin.sym} 2020 2100 0 1 {name=l245 lab=vfb}
T {same as above} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2100 0 0 {name=ML23 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l246 lab=w22}
C {lab_pin.sym} 2380 2100 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2420 2130 0 1 {name=l248 lab=w23}
C {lab_pin.sym} 2420 2100 0 1 {name=l249 lab=vfb}
T {same as above} 2460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2100 0 0 {name=ML24 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l250 lab=w23}
C {lab_pin.sym} 2780 2100 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2820 2130 0 1 {name=l252 lab=w24}
C {lab_pin.sym} 2820 2100 0 1 {name=l253 lab=vfb}
T {same as above} 2860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=ML25 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l254 lab=w24}
C {lab_pin.sym} -20 2400 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 20 2430 0 1 {name=l256 lab=w25}
C {lab_pin.sym} 20 2400 0 1 {name=l257 lab=vfb}
T {same as above} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=ML26 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l258 lab=w25}
C {lab_pin.sym} 380 2400 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 420 2430 0 1 {name=l260 lab=w26}
C {lab_pin.sym} 420 2400 0 1 {name=l261 lab=vfb}
T {same as above} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=ML27 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l262 lab=w26}
C {lab_pin.sym} 780 2400 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 820 2430 0 1 {name=l264 lab=w27}
C {lab_pin.sym} 820 2400 0 1 {name=l265 lab=vfb}
T {same as above} 860 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=ML28 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l266 lab=w27}
C {lab_pin.sym} 1180 2400 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 1220 2430 0 1 {name=l268 lab=w28}
C {lab_pin.sym} 1220 2400 0 1 {name=l269 lab=vfb}
T {same as above} 1260 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=ML29 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l270 lab=w28}
C {lab_pin.sym} 1580 2400 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1620 2430 0 1 {name=l272 lab=w29}
C {lab_pin.sym} 1620 2400 0 1 {name=l273 lab=vfb}
T {same as above} 1660 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=ML30 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l274 lab=w29}
C {lab_pin.sym} 1980 2400 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 2020 2430 0 1 {name=l276 lab=vss}
C {lab_pin.sym} 2020 2400 0 1 {name=l277 lab=vfb}
T {same as above} 2060 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2400 0 0 {name=CF1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=l278 lab=vreg}
C {lab_pin.sym} 2400 2430 0 0 {name=l279 lab=vfb}
T {divider zero, equal to CF2} 2460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2400 0 0 {name=CF2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2370 0 0 {name=l280 lab=vfb}
C {lab_pin.sym} 2800 2430 0 0 {name=l281 lab=vss}
T {same as above} 2860 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2700 0 0 {name=CR1 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l282 lab=vreg}
C {lab_pin.sym} 0 2730 0 0 {name=l283 lab=vss}
T {C_reg 20 pF in four plates} 60 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2700 0 0 {name=CR2 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2670 0 0 {name=l284 lab=vreg}
C {lab_pin.sym} 400 2730 0 0 {name=l285 lab=vss}
T {same as above} 460 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2700 0 0 {name=CR3 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2670 0 0 {name=l286 lab=vreg}
C {lab_pin.sym} 800 2730 0 0 {name=l287 lab=vss}
T {same as above} 860 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=CR4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l288 lab=vreg}
C {lab_pin.sym} 1200 2730 0 0 {name=l289 lab=vss}
T {same as above} 1260 2640 0 0 0.2 0.2 {}
