v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-pass unity-gain buffer} -400 -600 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=mnb_1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib_buf diode, 50 um as five in series; low W/L keeps VGS near 4 UT at ff 70 C} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNB2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=mnb_1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=mnb_2}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNB3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=mnb_2}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=mnb_3}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=mnb_3}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=mnb_4}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=mnb_4}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNT1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=mnt_1}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {tail, 1:1 copy of ib_buf, five in series} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNT2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=mnt_1}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 820 230 0 1 {name=l27 sig_type=std_logic lab=mnt_2}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNT3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 sig_type=std_logic lab=mnt_2}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 1220 230 0 1 {name=l31 sig_type=std_logic lab=mnt_3}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNT4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 sig_type=std_logic lab=mnt_3}
C {lab_pin.sym} -20 400 0 0 {name=l34 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 20 430 0 1 {name=l35 sig_type=std_logic lab=mnt_4}
C {lab_pin.sym} 20 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNT5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=mnt_4}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNX l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l41 sig_type=std_logic lab=ib_bufboost}
C {lab_pin.sym} 780 400 0 0 {name=l42 sig_type=std_logic lab=ib_bufboost}
C {lab_pin.sym} 820 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {boost diode; sets no VGS that matters} 890 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNXT l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=ib_bufboost}
C {lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {boost tail, 1:1; off with no boost current} 1290 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNA1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=xi}
C {lab_pin.sym} 20 630 0 1 {name=l51 sig_type=std_logic lab=mna_1}
C {lab_pin.sym} 20 600 0 1 {name=l52 sig_type=std_logic lab=vss}
T {input pair, 40 um as four in series; long, so DIBL adds no offset} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNA2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l53 sig_type=std_logic lab=mna_1}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=xi}
C {lab_pin.sym} 420 630 0 1 {name=l55 sig_type=std_logic lab=mna_2}
C {lab_pin.sym} 420 600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNA3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=mna_2}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=xi}
C {lab_pin.sym} 820 630 0 1 {name=l59 sig_type=std_logic lab=mna_3}
C {lab_pin.sym} 820 600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNA4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 sig_type=std_logic lab=mna_3}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1220 630 0 1 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNF1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} -20 800 0 0 {name=l66 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 20 830 0 1 {name=l67 sig_type=std_logic lab=mnf_1}
C {lab_pin.sym} 20 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {matches MNA; gate at vgdc closes unity gain} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNF2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l69 sig_type=std_logic lab=mnf_1}
C {lab_pin.sym} 380 800 0 0 {name=l70 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 420 830 0 1 {name=l71 sig_type=std_logic lab=mnf_2}
C {lab_pin.sym} 420 800 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNF3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l73 sig_type=std_logic lab=mnf_2}
C {lab_pin.sym} 780 800 0 0 {name=l74 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 820 830 0 1 {name=l75 sig_type=std_logic lab=mnf_3}
C {lab_pin.sym} 820 800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNF4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l77 sig_type=std_logic lab=mnf_3}
C {lab_pin.sym} 1180 800 0 0 {name=l78 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 1220 830 0 1 {name=l79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 800 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPL11 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l81 sig_type=std_logic lab=mpl1_1}
C {lab_pin.sym} -20 1000 0 0 {name=l82 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1030 0 1 {name=l83 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1000 0 1 {name=l84 sig_type=std_logic lab=vreg}
T {mirror load, 40 um as four in series} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPL12 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l85 sig_type=std_logic lab=mpl1_2}
C {lab_pin.sym} 380 1000 0 0 {name=l86 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 1030 0 1 {name=l87 sig_type=std_logic lab=mpl1_1}
C {lab_pin.sym} 420 1000 0 1 {name=l88 sig_type=std_logic lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPL13 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l89 sig_type=std_logic lab=mpl1_3}
C {lab_pin.sym} 780 1000 0 0 {name=l90 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 1030 0 1 {name=l91 sig_type=std_logic lab=mpl1_2}
C {lab_pin.sym} 820 1000 0 1 {name=l92 sig_type=std_logic lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPL14 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l93 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 1030 0 1 {name=l95 sig_type=std_logic lab=mpl1_3}
C {lab_pin.sym} 1220 1000 0 1 {name=l96 sig_type=std_logic lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPL21 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 sig_type=std_logic lab=mpl2_1}
C {lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1230 0 1 {name=l99 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 20 1200 0 1 {name=l100 sig_type=std_logic lab=vreg}
T {matches MPL1} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPL22 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l101 sig_type=std_logic lab=mpl2_2}
C {lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 1230 0 1 {name=l103 sig_type=std_logic lab=mpl2_1}
C {lab_pin.sym} 420 1200 0 1 {name=l104 sig_type=std_logic lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPL23 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l105 sig_type=std_logic lab=mpl2_3}
C {lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 1230 0 1 {name=l107 sig_type=std_logic lab=mpl2_2}
C {lab_pin.sym} 820 1200 0 1 {name=l108 sig_type=std_logic lab=vreg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPL24 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l109 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 1230 0 1 {name=l111 sig_type=std_logic lab=mpl2_3}
C {lab_pin.sym} 1220 1200 0 1 {name=l112 sig_type=std_logic lab=vreg}
C {ipin.sym} -400 -500 0 0 {name=p113 lab=xi}
C {opin.sym} -400 -470 0 0 {name=p114 lab=vgdc}
C {iopin.sym} -400 -440 0 0 {name=p115 lab=vreg}
C {iopin.sym} -400 -410 0 0 {name=p116 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p117 lab=ib_buf}
C {ipin.sym} -400 -350 0 0 {name=p118 lab=ib_bufboost}
