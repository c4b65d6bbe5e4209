v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MD1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=vclamp}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vclamp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vbat}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vbat}
T {ladder top in power-down; one VSG below vbat while running} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MD2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=tap6}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=tap6}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vclamp}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vclamp}
T {same as above} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MD3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=tap5}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=tap5}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=tap6}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=tap6}
T {same as above} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MD4 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=tap4}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=tap4}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=tap5}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=tap5}
T {same as above} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MD5 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=tap3}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=tap3}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=tap4}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=tap4}
T {same as above} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MD6 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l20 lab=tap2}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=tap2}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=tap3}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=tap3}
T {same as above} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MD7 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l24 lab=vlow}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vlow}
C {lab_pin.sym} 2420 -30 0 1 {name=l26 lab=tap2}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=tap2}
T {same as above} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MD8 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 lab=vlow}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vlow}
T {same as above} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CD1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l32 lab=vbat}
C {lab_pin.sym} 0 330 0 0 {name=l33 lab=vclamp}
T {ratio holds on a fast ramp} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CD2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l34 lab=vclamp}
C {lab_pin.sym} 400 330 0 0 {name=l35 lab=tap6}
T {same as above} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CD3 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l36 lab=tap6}
C {lab_pin.sym} 800 330 0 0 {name=l37 lab=tap5}
T {same as above} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CD4 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l38 lab=tap5}
C {lab_pin.sym} 1200 330 0 0 {name=l39 lab=tap4}
T {same as above} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CD5 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l40 lab=tap4}
C {lab_pin.sym} 1600 330 0 0 {name=l41 lab=tap3}
T {same as above} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CD6 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l42 lab=tap3}
C {lab_pin.sym} 2000 330 0 0 {name=l43 lab=tap2}
T {same as above} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CD7 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l44 lab=tap2}
C {lab_pin.sym} 2400 330 0 0 {name=l45 lab=vlow}
T {same as above} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CD8 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l46 lab=vlow}
C {lab_pin.sym} 2800 330 0 0 {name=l47 lab=vss}
T {same as above} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MTN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l48 lab=pd}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=vclamp}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=pd_n}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=vss}
T {pd series device, 3.6 V tolerant} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l52 lab=pdb_n}
C {lab_pin.sym} 380 600 0 0 {name=l53 lab=pd_n}
C {lab_pin.sym} 420 570 0 1 {name=l54 lab=vclamp}
C {lab_pin.sym} 420 600 0 1 {name=l55 lab=vclamp}
T {weak, low threshold} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MIN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l56 lab=pdb_n}
C {lab_pin.sym} 780 600 0 0 {name=l57 lab=pd_n}
C {lab_pin.sym} 820 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l59 lab=vss}
T {strong, low threshold} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MKP l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l60 lab=pd_n}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=pdb_n}
C {lab_pin.sym} 1220 570 0 1 {name=l62 lab=vclamp}
C {lab_pin.sym} 1220 600 0 1 {name=l63 lab=vclamp}
T {keeper restores pd_n to vclamp} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MBP l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l64 lab=bias_ok}
C {lab_pin.sym} 1580 600 0 0 {name=l65 lab=pd_n}
C {lab_pin.sym} 1620 630 0 1 {name=l66 lab=vlow}
C {lab_pin.sym} 1620 600 0 1 {name=l67 lab=vss}
T {bias_ok low in power-down} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CBO model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l68 lab=bias_ok}
C {lab_pin.sym} 2000 630 0 0 {name=l69 lab=vlow}
T {bias_ok low on a fast ramp} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MVP l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l70 lab=vreg}
C {lab_pin.sym} 2380 600 0 0 {name=l71 lab=pd_n}
C {lab_pin.sym} 2420 630 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2420 600 0 1 {name=l73 lab=vss}
T {discharges C_reg} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MTS l=4u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l74 lab=vtd}
C {lab_pin.sym} 2780 600 0 0 {name=l75 lab=vbn}
C {lab_pin.sym} 2820 630 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 2820 600 0 1 {name=l77 lab=vss}
T {0.5 nA timer current, runs on so C2 ends at vreg} 2860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MTD l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l78 lab=vtd}
C {lab_pin.sym} -20 900 0 0 {name=l79 lab=vtd}
C {lab_pin.sym} 20 870 0 1 {name=l80 lab=vreg}
C {lab_pin.sym} 20 900 0 1 {name=l81 lab=vreg}
T {timer mirror input} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MT1 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l82 lab=t1}
C {lab_pin.sym} 380 900 0 0 {name=l83 lab=vtd}
C {lab_pin.sym} 420 870 0 1 {name=l84 lab=vreg}
C {lab_pin.sym} 420 900 0 1 {name=l85 lab=vreg}
T {charges C1} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=C1 model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l86 lab=t1}
C {lab_pin.sym} 800 930 0 0 {name=l87 lab=vss}
T {0.5 pF, 0.5 ms boost} 860 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MR1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l88 lab=t1}
C {lab_pin.sym} 1180 900 0 0 {name=l89 lab=pd_n}
C {lab_pin.sym} 1220 930 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l91 lab=vss}
T {reset} 1260 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MAP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l92 lab=boost}
C {lab_pin.sym} 1580 900 0 0 {name=l93 lab=t1}
C {lab_pin.sym} 1620 870 0 1 {name=l94 lab=vreg}
C {lab_pin.sym} 1620 900 0 1 {name=l95 lab=vreg}
T {boost while C1 is low, long for low crowbar} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MAN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l96 lab=boost}
C {lab_pin.sym} 1980 900 0 0 {name=l97 lab=t1}
C {lab_pin.sym} 2020 930 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l99 lab=vss}
T {same as above} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MT2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l112 lab=x2}
C {lab_pin.sym} 380 1200 0 0 {name=l113 lab=vtd}
C {lab_pin.sym} 420 1170 0 1 {name=l114 lab=vreg}
C {lab_pin.sym} 420 1200 0 1 {name=l115 lab=vreg}
T {charges C2} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MS2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l116 lab=t2}
C {lab_pin.sym} 780 1200 0 0 {name=l117 lab=boost}
C {lab_pin.sym} 820 1170 0 1 {name=l118 lab=x2}
C {lab_pin.sym} 820 1200 0 1 {name=l119 lab=vreg}
T {C2 starts when boost ends} 860 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l120 lab=t2}
C {lab_pin.sym} 1200 1230 0 0 {name=l121 lab=vss}
T {1 pF, settle time over 1.5 ms at ss} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MR2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l122 lab=t2}
C {lab_pin.sym} 1580 1200 0 0 {name=l123 lab=pd_n}
C {lab_pin.sym} 1620 1230 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l125 lab=vss}
T {reset} 1660 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MCP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l126 lab=t2b}
C {lab_pin.sym} 1980 1200 0 0 {name=l127 lab=t2}
C {lab_pin.sym} 2020 1170 0 1 {name=l128 lab=vreg}
C {lab_pin.sym} 2020 1200 0 1 {name=l129 lab=vreg}
T {detects C2, long for low crowbar} 2060 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1200 0 0 {name=MCN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l130 lab=t2b}
C {lab_pin.sym} 2380 1200 0 0 {name=l131 lab=t2}
C {lab_pin.sym} 2420 1230 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l133 lab=vss}
T {same as above} 2460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MRP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l146 lab=r1}
C {lab_pin.sym} 780 1500 0 0 {name=l147 lab=pd_n}
C {lab_pin.sym} 820 1470 0 1 {name=l148 lab=vreg}
C {lab_pin.sym} 820 1500 0 1 {name=l149 lab=vreg}
T {NOR of pd_n and t2b} 860 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MRP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l150 lab=rst_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l151 lab=t2b}
C {lab_pin.sym} 1220 1470 0 1 {name=l152 lab=r1}
C {lab_pin.sym} 1220 1500 0 1 {name=l153 lab=vreg}
T {same as above} 1260 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MRN1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l154 lab=rst_n}
C {lab_pin.sym} 1580 1500 0 0 {name=l155 lab=pd_n}
C {lab_pin.sym} 1620 1530 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l157 lab=vss}
T {pd pulls rst_n low at once} 1660 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MRN2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l158 lab=rst_n}
C {lab_pin.sym} 1980 1500 0 0 {name=l159 lab=t2b}
C {lab_pin.sym} 2020 1530 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l161 lab=vss}
T {same as above} 2060 1440 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=vbat}
C {iopin.sym} -600 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p2 lab=pd}
C {iopin.sym} -600 120 0 0 {name=p3 lab=vreg}
C {ipin.sym} -600 160 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 200 0 0 {name=p5 lab=bias_ok}
C {opin.sym} -600 240 0 0 {name=p6 lab=pd_n}
C {opin.sym} -600 280 0 0 {name=p7 lab=pdb_n}
C {opin.sym} -600 320 0 0 {name=p8 lab=vclamp}
C {opin.sym} -600 360 0 0 {name=p9 lab=vlow}
C {opin.sym} -600 400 0 0 {name=p10 lab=vcp}
C {opin.sym} -600 480 0 0 {name=p12 lab=boost}
C {opin.sym} -600 520 0 0 {name=p13 lab=rst_n}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CL1 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l900 lab=boost}
C {lab_pin.sym} 0 2130 0 0 {name=l901 lab=vss}
T {timer output load: a slow, single edge on a slowly charged C1} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 2100 0 0 {name=CL3 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2070 0 0 {name=l904 lab=t2b}
C {lab_pin.sym} 800 2130 0 0 {name=l905 lab=vss}
T {same as above, for C2} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2100 0 0 {name=CL5 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 0 {name=l920 lab=pd_n}
C {lab_pin.sym} 1600 2130 0 0 {name=l921 lab=vss}
T {keeper loop node: charge keeps the pd level shifter from a zero-charge flip} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2100 0 0 {name=CL6 model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 0 {name=l922 lab=pdb_n}
C {lab_pin.sym} 2000 2130 0 0 {name=l923 lab=vss}
T {same as above} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MDP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l930 lab=vcp}
C {lab_pin.sym} -20 2400 0 0 {name=l931 lab=vcp}
C {lab_pin.sym} 20 2370 0 1 {name=l932 lab=vclamp}
C {lab_pin.sym} 20 2400 0 1 {name=l933 lab=vclamp}
T {vcp two VSG below vbat, so the PMOS mirrors keep about 0.5 V at any battery} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MCS l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l934 lab=vcp}
C {lab_pin.sym} 380 2400 0 0 {name=l935 lab=vbn}
C {lab_pin.sym} 420 2430 0 1 {name=l936 lab=vss}
C {lab_pin.sym} 420 2400 0 1 {name=l937 lab=vss}
T {0.6 nA quarter of the reference cell, defines vclamp and vcp while running} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=CVP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l958 lab=vbat}
C {lab_pin.sym} 1200 2430 0 0 {name=l959 lab=vcp}
T {vcp follows vbat on a ramp and on ripple, as the PMOS sources do} 1260 2340 0 0 0.2 0.2 {}
