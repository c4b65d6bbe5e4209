v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=vbat}
C {iopin.sym} -600 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p2 lab=vbp}
C {ipin.sym} -600 120 0 0 {name=p3 lab=vcp}
C {opin.sym} -600 160 0 0 {name=p4 lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vbat}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=r1}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vbat}
T {2 nA PTAT, fast enough to settle the stack} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MIC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l4 lab=r1}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vref}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=r1}
T {cascode, line rejection} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MV1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=vref}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=v1}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vref}
T {strong inversion, PTAT overdrive cancels Vth; 300 um in 30} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MV2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=v1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=v2}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vref}
T {same as above} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MV3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=v2}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=v3}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vref}
T {same as above} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MV4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=v3}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=v4}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vref}
T {same as above} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MV5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l24 lab=v4}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=v5}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vref}
T {same as above} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MV6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l28 lab=v5}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=v6}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vref}
T {same as above} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MV7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=v6}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=v7}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vref}
T {same as above} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MV8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l36 lab=v7}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=v8}
C {lab_pin.sym} 420 300 0 1 {name=l39 lab=vref}
T {same as above} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MV9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l40 lab=v8}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=v9}
C {lab_pin.sym} 820 300 0 1 {name=l43 lab=vref}
T {same as above} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MV10 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l44 lab=v9}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=v10}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=vref}
T {same as above} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MV11 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l48 lab=v10}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1620 330 0 1 {name=l50 lab=v11}
C {lab_pin.sym} 1620 300 0 1 {name=l51 lab=vref}
T {same as above} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MV12 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l52 lab=v11}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l54 lab=v12}
C {lab_pin.sym} 2020 300 0 1 {name=l55 lab=vref}
T {same as above} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MV13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l56 lab=v12}
C {lab_pin.sym} 2380 300 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2420 330 0 1 {name=l58 lab=v13}
C {lab_pin.sym} 2420 300 0 1 {name=l59 lab=vref}
T {same as above} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MV14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l60 lab=v13}
C {lab_pin.sym} 2780 300 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2820 330 0 1 {name=l62 lab=v14}
C {lab_pin.sym} 2820 300 0 1 {name=l63 lab=vref}
T {same as above} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MV15 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l64 lab=v14}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=v15}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=vref}
T {same as above} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MV16 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l68 lab=v15}
C {lab_pin.sym} 380 600 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l70 lab=v16}
C {lab_pin.sym} 420 600 0 1 {name=l71 lab=vref}
T {same as above} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MV17 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l72 lab=v16}
C {lab_pin.sym} 780 600 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l74 lab=v17}
C {lab_pin.sym} 820 600 0 1 {name=l75 lab=vref}
T {same as above} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MV18 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l76 lab=v17}
C {lab_pin.sym} 1180 600 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1220 630 0 1 {name=l78 lab=v18}
C {lab_pin.sym} 1220 600 0 1 {name=l79 lab=vref}
T {same as above} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MV19 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l80 lab=v18}
C {lab_pin.sym} 1580 600 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1620 630 0 1 {name=l82 lab=v19}
C {lab_pin.sym} 1620 600 0 1 {name=l83 lab=vref}
T {same as above} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MV20 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l84 lab=v19}
C {lab_pin.sym} 1980 600 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2020 630 0 1 {name=l86 lab=v20}
C {lab_pin.sym} 2020 600 0 1 {name=l87 lab=vref}
T {same as above} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=MV21 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l88 lab=v20}
C {lab_pin.sym} 2380 600 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2420 630 0 1 {name=l90 lab=v21}
C {lab_pin.sym} 2420 600 0 1 {name=l91 lab=vref}
T {same as above} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MV22 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l92 lab=v21}
C {lab_pin.sym} 2780 600 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 2820 630 0 1 {name=l94 lab=v22}
C {lab_pin.sym} 2820 600 0 1 {name=l95 lab=vref}
T {same as above} 2860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MV23 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l96 lab=v22}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 930 0 1 {name=l98 lab=v23}
C {lab_pin.sym} 20 900 0 1 {name=l99 lab=vref}
T {same as above} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MV24 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l100 lab=v23}
C {lab_pin.sym} 380 900 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l102 lab=v24}
C {lab_pin.sym} 420 900 0 1 {name=l103 lab=vref}
T {same as above} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MV25 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l104 lab=v24}
C {lab_pin.sym} 780 900 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 820 930 0 1 {name=l106 lab=v25}
C {lab_pin.sym} 820 900 0 1 {name=l107 lab=vref}
T {same as above} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MV26 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l108 lab=v25}
C {lab_pin.sym} 1180 900 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1220 930 0 1 {name=l110 lab=v26}
C {lab_pin.sym} 1220 900 0 1 {name=l111 lab=vref}
T {same as above} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MV27 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l112 lab=v26}
C {lab_pin.sym} 1580 900 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1620 930 0 1 {name=l114 lab=v27}
C {lab_pin.sym} 1620 900 0 1 {name=l115 lab=vref}
T {same as above} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MV28 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l116 lab=v27}
C {lab_pin.sym} 1980 900 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2020 930 0 1 {name=l118 lab=v28}
C {lab_pin.sym} 2020 900 0 1 {name=l119 lab=vref}
T {same as above} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MV29 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l120 lab=v28}
C {lab_pin.sym} 2380 900 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 2420 930 0 1 {name=l122 lab=v29}
C {lab_pin.sym} 2420 900 0 1 {name=l123 lab=vref}
T {same as above} 2460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=MV30 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l124 lab=v29}
C {lab_pin.sym} 2780 900 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2820 930 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2820 900 0 1 {name=l127 lab=vref}
T {same as above} 2860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CV model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l128 lab=vref}
C {lab_pin.sym} 0 1230 0 0 {name=l129 lab=vss}
T {filters vref} 60 1140 0 0 0.2 0.2 {}
