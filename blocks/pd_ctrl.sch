v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=vbat}
C {iopin.sym} -600 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p2 lab=pd}
C {iopin.sym} -600 120 0 0 {name=p3 lab=vreg}
C {ipin.sym} -600 160 0 0 {name=p4 lab=vbn}
C {ipin.sym} -600 200 0 0 {name=p5 lab=vbp}
C {iopin.sym} -600 240 0 0 {name=p6 lab=bias_ok}
C {opin.sym} -600 280 0 0 {name=p7 lab=pd_n}
C {opin.sym} -600 320 0 0 {name=p8 lab=pdb_n}
C {opin.sym} -600 360 0 0 {name=p9 lab=vclamp}
C {opin.sym} -600 400 0 0 {name=p10 lab=vlow}
C {opin.sym} -600 440 0 0 {name=p11 lab=vcp}
C {opin.sym} -600 480 0 0 {name=p12 lab=boost}
C {opin.sym} -600 520 0 0 {name=p13 lab=rst_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vbat}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vclamp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vclamp}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vbat}
T {ladder top in power-down; one VSG below vbat while running} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MLT l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l4 lab=vclamp}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=pdb_n}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=ltop}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vclamp}
T {connects the ladder in power-down only} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MD2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=ltop}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=tap6}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=tap6}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=ltop}
T {same as above} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MD3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=tap6}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=tap5}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=tap5}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=tap6}
T {same as above} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MD4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=tap5}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=tap4}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=tap4}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=tap5}
T {same as above} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MD5 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=tap4}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=tap3}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=tap3}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=tap4}
T {same as above} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MD6 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l24 lab=tap3}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=tap2}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=tap2}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=tap3}
T {same as above} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MD7 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l28 lab=tap2}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vlow}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=vlow}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=tap2}
T {same as above} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MD8 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=vlow}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vlow}
T {same as above} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MLH1 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l36 lab=ltop}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=pdb_n}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=vlow}
C {lab_pin.sym} 420 300 0 1 {name=l39 lab=vss}
T {holds the idle ladder at vlow while running; weak, so a battery ramp with pd high does not switch the ladder in nanoseconds} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MLH2 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l40 lab=tap6}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=pdb_n}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=vlow}
C {lab_pin.sym} 820 300 0 1 {name=l43 lab=vss}
T {same as above} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MLH3 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l44 lab=tap5}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=pdb_n}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=vlow}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=vss}
T {same as above} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MLH4 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l48 lab=tap4}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=pdb_n}
C {lab_pin.sym} 1620 330 0 1 {name=l50 lab=vlow}
C {lab_pin.sym} 1620 300 0 1 {name=l51 lab=vss}
T {same as above} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MLH5 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l52 lab=tap3}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=pdb_n}
C {lab_pin.sym} 2020 330 0 1 {name=l54 lab=vlow}
C {lab_pin.sym} 2020 300 0 1 {name=l55 lab=vss}
T {same as above} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MLH6 l=10u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l56 lab=tap2}
C {lab_pin.sym} 2380 300 0 0 {name=l57 lab=pdb_n}
C {lab_pin.sym} 2420 330 0 1 {name=l58 lab=vlow}
C {lab_pin.sym} 2420 300 0 1 {name=l59 lab=vss}
T {same as above} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MLB l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l60 lab=vbat}
C {lab_pin.sym} 2780 300 0 0 {name=l61 lab=vbp}
C {lab_pin.sym} 2820 330 0 1 {name=l62 lab=mlb}
C {lab_pin.sym} 2820 300 0 1 {name=l63 lab=vbat}
T {0.25 nA copy holds vlow one VSG up while running} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MLBC l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l64 lab=mlb}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=vcp}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=vlow}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=mlb}
T {cascode for 3.6 V} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CD1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l68 lab=vbat}
C {lab_pin.sym} 400 630 0 0 {name=l69 lab=vclamp}
T {ratio holds on a fast ramp} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CD2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l70 lab=vclamp}
C {lab_pin.sym} 800 630 0 0 {name=l71 lab=tap6}
T {same as above} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CD3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l72 lab=tap6}
C {lab_pin.sym} 1200 630 0 0 {name=l73 lab=tap5}
T {same as above} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CD4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l74 lab=tap5}
C {lab_pin.sym} 1600 630 0 0 {name=l75 lab=tap4}
T {same as above} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CD5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l76 lab=tap4}
C {lab_pin.sym} 2000 630 0 0 {name=l77 lab=tap3}
T {same as above} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CD6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l78 lab=tap3}
C {lab_pin.sym} 2400 630 0 0 {name=l79 lab=tap2}
T {same as above} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CD7 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l80 lab=tap2}
C {lab_pin.sym} 2800 630 0 0 {name=l81 lab=vlow}
T {same as above} 2860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CD8 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l82 lab=vlow}
C {lab_pin.sym} 0 930 0 0 {name=l83 lab=vss}
T {same as above} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MTN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l84 lab=pd}
C {lab_pin.sym} 380 900 0 0 {name=l85 lab=vclamp}
C {lab_pin.sym} 420 930 0 1 {name=l86 lab=pd_n}
C {lab_pin.sym} 420 900 0 1 {name=l87 lab=vss}
T {pd series device, 3.6 V tolerant} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l88 lab=vclamp}
C {lab_pin.sym} 780 900 0 0 {name=l89 lab=pd_n}
C {lab_pin.sym} 820 930 0 1 {name=l90 lab=pdb_n}
C {lab_pin.sym} 820 900 0 1 {name=l91 lab=vclamp}
T {weak, low threshold} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MIN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l92 lab=pdb_n}
C {lab_pin.sym} 1180 900 0 0 {name=l93 lab=pd_n}
C {lab_pin.sym} 1220 930 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l95 lab=vss}
T {strong, low threshold} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MKP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l96 lab=vclamp}
C {lab_pin.sym} 1580 900 0 0 {name=l97 lab=pdb_n}
C {lab_pin.sym} 1620 930 0 1 {name=l98 lab=pd_n}
C {lab_pin.sym} 1620 900 0 1 {name=l99 lab=vclamp}
T {keeper restores pd_n to vclamp} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MBC l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l100 lab=bias_ok}
C {lab_pin.sym} 1980 900 0 0 {name=l101 lab=vclamp}
C {lab_pin.sym} 2020 930 0 1 {name=l102 lab=mb}
C {lab_pin.sym} 2020 900 0 1 {name=l103 lab=vss}
T {cascode, bias_ok sits at vbat while running} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=MBP l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l104 lab=mb}
C {lab_pin.sym} 2380 900 0 0 {name=l105 lab=pd_n}
C {lab_pin.sym} 2420 930 0 1 {name=l106 lab=vlow}
C {lab_pin.sym} 2420 900 0 1 {name=l107 lab=vss}
T {bias_ok low in power-down} 2460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=CBO model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l108 lab=bias_ok}
C {lab_pin.sym} 2800 930 0 0 {name=l109 lab=vlow}
T {bias_ok low on a fast ramp} 2860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MVP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l110 lab=vreg}
C {lab_pin.sym} -20 1200 0 0 {name=l111 lab=pd_n}
C {lab_pin.sym} 20 1230 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l113 lab=vss}
T {discharges C_reg} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MTS l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l114 lab=vtd}
C {lab_pin.sym} 380 1200 0 0 {name=l115 lab=vbn}
C {lab_pin.sym} 420 1230 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l117 lab=vss}
T {0.5 nA timer current, runs on so C2 ends at vreg} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MTD l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l118 lab=vreg}
C {lab_pin.sym} 780 1200 0 0 {name=l119 lab=vtd}
C {lab_pin.sym} 820 1230 0 1 {name=l120 lab=vtd}
C {lab_pin.sym} 820 1200 0 1 {name=l121 lab=vreg}
T {timer mirror input} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MT1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l122 lab=vreg}
C {lab_pin.sym} 1180 1200 0 0 {name=l123 lab=vtd}
C {lab_pin.sym} 1220 1230 0 1 {name=l124 lab=t1}
C {lab_pin.sym} 1220 1200 0 1 {name=l125 lab=vreg}
T {charges C1} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=C1 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l126 lab=t1}
C {lab_pin.sym} 1600 1230 0 0 {name=l127 lab=vss}
T {0.5 pF, 0.5 ms boost} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MR1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l128 lab=t1}
C {lab_pin.sym} 1980 1200 0 0 {name=l129 lab=pd_n}
C {lab_pin.sym} 2020 1230 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l131 lab=vss}
T {reset} 2060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1200 0 0 {name=MAP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l132 lab=vreg}
C {lab_pin.sym} 2380 1200 0 0 {name=l133 lab=t1}
C {lab_pin.sym} 2420 1230 0 1 {name=l134 lab=boost}
C {lab_pin.sym} 2420 1200 0 1 {name=l135 lab=vreg}
T {boost while C1 is low, long for low crowbar} 2460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=MAN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l136 lab=boost}
C {lab_pin.sym} 2780 1200 0 0 {name=l137 lab=t1}
C {lab_pin.sym} 2820 1230 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2820 1200 0 1 {name=l139 lab=vss}
T {same as above} 2860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MT2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l140 lab=vreg}
C {lab_pin.sym} -20 1500 0 0 {name=l141 lab=vtd}
C {lab_pin.sym} 20 1530 0 1 {name=l142 lab=x2}
C {lab_pin.sym} 20 1500 0 1 {name=l143 lab=vreg}
T {charges C2} 60 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1500 0 0 {name=MS2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l144 lab=x2}
C {lab_pin.sym} 380 1500 0 0 {name=l145 lab=boost}
C {lab_pin.sym} 420 1530 0 1 {name=l146 lab=t2}
C {lab_pin.sym} 420 1500 0 1 {name=l147 lab=vreg}
T {C2 starts when boost ends} 460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l148 lab=t2}
C {lab_pin.sym} 800 1530 0 0 {name=l149 lab=vss}
T {1 pF, settle time over 1.5 ms at ss} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MR2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l150 lab=t2}
C {lab_pin.sym} 1180 1500 0 0 {name=l151 lab=pd_n}
C {lab_pin.sym} 1220 1530 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l153 lab=vss}
T {reset} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MCP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l154 lab=vreg}
C {lab_pin.sym} 1580 1500 0 0 {name=l155 lab=t2}
C {lab_pin.sym} 1620 1530 0 1 {name=l156 lab=t2b}
C {lab_pin.sym} 1620 1500 0 1 {name=l157 lab=vreg}
T {detects C2, long for low crowbar} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MCN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l158 lab=t2b}
C {lab_pin.sym} 1980 1500 0 0 {name=l159 lab=t2}
C {lab_pin.sym} 2020 1530 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l161 lab=vss}
T {same as above} 2060 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1500 0 0 {name=MRP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l162 lab=vreg}
C {lab_pin.sym} 2380 1500 0 0 {name=l163 lab=pd_n}
C {lab_pin.sym} 2420 1530 0 1 {name=l164 lab=r1}
C {lab_pin.sym} 2420 1500 0 1 {name=l165 lab=vreg}
T {NOR of pd_n and t2b} 2460 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1500 0 0 {name=MRP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l166 lab=r1}
C {lab_pin.sym} 2780 1500 0 0 {name=l167 lab=t2b}
C {lab_pin.sym} 2820 1530 0 1 {name=l168 lab=rst_n}
C {lab_pin.sym} 2820 1500 0 1 {name=l169 lab=vreg}
T {same as above} 2860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MRN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l170 lab=rst_n}
C {lab_pin.sym} -20 1800 0 0 {name=l171 lab=pd_n}
C {lab_pin.sym} 20 1830 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l173 lab=vss}
T {pd pulls rst_n low at once} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MRN2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l174 lab=rst_n}
C {lab_pin.sym} 380 1800 0 0 {name=l175 lab=t2b}
C {lab_pin.sym} 420 1830 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l177 lab=vss}
T {same as above} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MKT l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l178 lab=t2}
C {lab_pin.sym} 780 1800 0 0 {name=l179 lab=boost}
C {lab_pin.sym} 820 1830 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l181 lab=vss}
T {holds C2 empty during boost} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MPZ1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l182 lab=vtd}
C {lab_pin.sym} 1180 1800 0 0 {name=l183 lab=pd_n}
C {lab_pin.sym} 1220 1830 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l185 lab=vss}
T {vreg logic nodes to 0 V in power-down} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MPZ2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l186 lab=x2}
C {lab_pin.sym} 1580 1800 0 0 {name=l187 lab=pd_n}
C {lab_pin.sym} 1620 1830 0 1 {name=l188 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l189 lab=vss}
T {same as above} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MPZ3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l190 lab=boost}
C {lab_pin.sym} 1980 1800 0 0 {name=l191 lab=pd_n}
C {lab_pin.sym} 2020 1830 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l193 lab=vss}
T {same as above} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1800 0 0 {name=MPZ4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l194 lab=t2b}
C {lab_pin.sym} 2380 1800 0 0 {name=l195 lab=pd_n}
C {lab_pin.sym} 2420 1830 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 2420 1800 0 1 {name=l197 lab=vss}
T {same as above} 2460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1800 0 0 {name=MPZ5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l198 lab=r1}
C {lab_pin.sym} 2780 1800 0 0 {name=l199 lab=pd_n}
C {lab_pin.sym} 2820 1830 0 1 {name=l200 lab=vss}
C {lab_pin.sym} 2820 1800 0 1 {name=l201 lab=vss}
T {same as above} 2860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CL1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l202 lab=boost}
C {lab_pin.sym} 0 2130 0 0 {name=l203 lab=vss}
T {timer output load: a slow, single edge on a slowly charged C1} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=CL3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l204 lab=vreg}
C {lab_pin.sym} 400 2130 0 0 {name=l205 lab=t2b}
T {to vreg, so t2b rises with the rail and rst_n stays low at power-up} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2100 0 0 {name=CL5 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l206 lab=pd_n}
C {lab_pin.sym} 800 2130 0 0 {name=l207 lab=vss}
T {keeper loop node: charge keeps the pd level shifter from a zero-charge flip} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2100 0 0 {name=CL6 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2070 0 0 {name=l208 lab=pdb_n}
C {lab_pin.sym} 1200 2130 0 0 {name=l209 lab=vss}
T {same as above} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2100 0 0 {name=MDP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l210 lab=vclamp}
C {lab_pin.sym} 1580 2100 0 0 {name=l211 lab=vcp}
C {lab_pin.sym} 1620 2130 0 1 {name=l212 lab=vcp}
C {lab_pin.sym} 1620 2100 0 1 {name=l213 lab=vclamp}
T {vcp two VSG below vbat, so the PMOS mirrors keep about 0.5 V at any battery} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=MCS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l214 lab=vcp}
C {lab_pin.sym} 1980 2100 0 0 {name=l215 lab=dcs}
C {lab_pin.sym} 2020 2130 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 2020 2100 0 1 {name=l217 lab=vss}
T {vcp sink, a copy of the PMOS side: when vcp stands high the PMOS gates are pulled hard, so this sink pulls vcp down and the cascodes conduct} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 2100 0 0 {name=CVP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 2070 0 0 {name=l218 lab=vbat}
C {lab_pin.sym} 2400 2130 0 0 {name=l219 lab=vcp}
T {vcp follows vbat on a ramp and on ripple, as the PMOS sources do} 2460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2100 0 0 {name=MW l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l220 lab=mb}
C {lab_pin.sym} 2780 2100 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 2820 2130 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2820 2100 0 1 {name=l223 lab=vss}
T {leakage only: holds mb, and bias_ok through MBC, low while the reference is dead; femtoamps at 1.8 V, 0 C} 2860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MQP l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l224 lab=vbat}
C {lab_pin.sym} -20 2400 0 0 {name=l225 lab=vbp}
C {lab_pin.sym} 20 2430 0 1 {name=l226 lab=q1}
C {lab_pin.sym} 20 2400 0 1 {name=l227 lab=vbat}
T {one fifth of the reference current for the vcp sink} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=MQC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l228 lab=q1}
C {lab_pin.sym} 380 2400 0 0 {name=l229 lab=vlow}
C {lab_pin.sym} 420 2430 0 1 {name=l230 lab=dcs}
C {lab_pin.sym} 420 2400 0 1 {name=l231 lab=q1}
T {gate on vlow, not vcp, so a high vcp cannot switch off its own sink; holds q1 a threshold above vlow, so MQP stays under 3.3 V} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MQD l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l232 lab=dcs}
C {lab_pin.sym} 780 2400 0 0 {name=l233 lab=dcs}
C {lab_pin.sym} 820 2430 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l235 lab=vss}
