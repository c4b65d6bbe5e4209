v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Vittoz amplitude control} -400 -600 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M3A l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=d3}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=s3}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {K = 3 copies of core M1, matched to M1} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3B l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=s3}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {second copy of M1} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3C l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=d3}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {third copy of M1} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R1 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1200 30 0 1 {name=l14 sig_type=std_logic lab=r12}
T {degeneration, 4 x 0.59 MOhm sets I_st} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R2 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l15 sig_type=std_logic lab=r12}
C {lab_pin.sym} 0 230 0 1 {name=l16 sig_type=std_logic lab=r23}
T {degeneration segment} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=R3 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l17 sig_type=std_logic lab=r23}
C {lab_pin.sym} 400 230 0 1 {name=l18 sig_type=std_logic lab=r34}
T {degeneration segment} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=R4 w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l19 sig_type=std_logic lab=r34}
C {lab_pin.sym} 800 230 0 1 {name=l20 sig_type=std_logic lab=vss}
T {degeneration segment} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l21 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1180 200 0 0 {name=l22 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1220 230 0 1 {name=l23 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1220 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {cascode; holds M3 drain near M1 drain level} 1290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M6 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=n6}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vreg}
T {mirror input, weak inversion, long for matching} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l29 sig_type=std_logic lab=dm}
C {lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=dm}
C {lab_pin.sym} 420 370 0 1 {name=l31 sig_type=std_logic lab=n6}
C {lab_pin.sym} 420 400 0 1 {name=l32 sig_type=std_logic lab=vreg}
T {self-cascode, 32x W/L of M6 keeps M6 saturated} 490 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M7A l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l33 sig_type=std_logic lab=n7}
C {lab_pin.sym} 780 400 0 0 {name=l34 sig_type=std_logic lab=dm}
C {lab_pin.sym} 820 370 0 1 {name=l35 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 820 400 0 1 {name=l36 sig_type=std_logic lab=vreg}
T {core leg, B = 2 unit copies of M6} 890 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M7B l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l37 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1180 400 0 0 {name=l38 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1220 370 0 1 {name=l39 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1220 400 0 1 {name=l40 sig_type=std_logic lab=vreg}
T {core leg second unit} 1290 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M8A l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=vs}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 570 0 1 {name=l43 sig_type=std_logic lab=n7}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vreg}
T {core leg self-cascode; drain works tens of mV from source} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M8B l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l45 sig_type=std_logic lab=vs}
C {lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=dm}
C {lab_pin.sym} 420 570 0 1 {name=l47 sig_type=std_logic lab=n7}
C {lab_pin.sym} 420 600 0 1 {name=l48 sig_type=std_logic lab=vreg}
T {core leg self-cascode second unit} 490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M7R l=17u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l49 sig_type=std_logic lab=n7r}
C {lab_pin.sym} 780 600 0 0 {name=l50 sig_type=std_logic lab=dm}
C {lab_pin.sym} 820 570 0 1 {name=l51 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 820 600 0 1 {name=l52 sig_type=std_logic lab=vreg}
T {replica feed, about 1/15 of the input leg; sets the clock duty} 890 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M8R l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l53 sig_type=std_logic lab=vsrep}
C {lab_pin.sym} 1180 600 0 0 {name=l54 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1220 570 0 1 {name=l55 sig_type=std_logic lab=n7r}
C {lab_pin.sym} 1220 600 0 1 {name=l56 sig_type=std_logic lab=vreg}
T {replica feed self-cascode} 1290 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M7K l=8u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l57 sig_type=std_logic lab=n7k}
C {lab_pin.sym} -20 800 0 0 {name=l58 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 770 0 1 {name=l59 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 800 0 1 {name=l60 sig_type=std_logic lab=vreg}
T {detect leg, 0.2 x loop current} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M8K l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l61 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 800 0 0 {name=l62 sig_type=std_logic lab=dm}
C {lab_pin.sym} 420 770 0 1 {name=l63 sig_type=std_logic lab=n7k}
C {lab_pin.sym} 420 800 0 1 {name=l64 sig_type=std_logic lab=vreg}
T {detect leg self-cascode} 490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MT1 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l65 sig_type=std_logic lab=ib_trickle}
C {lab_pin.sym} 780 800 0 0 {name=l66 sig_type=std_logic lab=ib_trickle}
C {lab_pin.sym} 820 830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {trickle input diode} 890 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MT2 l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l69 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1180 800 0 0 {name=l70 sig_type=std_logic lab=ib_trickle}
C {lab_pin.sym} 1220 830 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {trickle sink, keeps loop off zero state} 1290 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MB1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l73 sig_type=std_logic lab=ib_boost}
C {lab_pin.sym} -20 1000 0 0 {name=l74 sig_type=std_logic lab=ib_boost}
C {lab_pin.sym} 20 1030 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
T {boost input diode} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MB2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l77 sig_type=std_logic lab=dm}
C {lab_pin.sym} 380 1000 0 0 {name=l78 sig_type=std_logic lab=ib_boost}
C {lab_pin.sym} 420 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {boost sink, about 50 nA while boost runs} 490 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MK1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l81 sig_type=std_logic lab=ib_ampok}
C {lab_pin.sym} 780 1000 0 0 {name=l82 sig_type=std_logic lab=ib_ampok}
C {lab_pin.sym} 820 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {detect reference diode} 890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MK2 l=10u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l85 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1180 1000 0 0 {name=l86 sig_type=std_logic lab=ib_ampok}
C {lab_pin.sym} 1220 1030 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {2.6 x reference = 0.6 I_st copy at tt} 1290 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l89 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 1170 0 1 {name=l91 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=vreg}
T {thick oxide, thresholds sum above vreg} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MIN l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l93 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 380 1200 0 0 {name=l94 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 1230 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {thick oxide, low crowbar on slow input} 490 1160 0 0 0.2 0.2 {}
C {ipin.sym} -400 -500 0 0 {name=p97 lab=vgdc}
C {iopin.sym} -400 -470 0 0 {name=p98 lab=vs}
C {iopin.sym} -400 -440 0 0 {name=p99 lab=vsrep}
C {iopin.sym} -400 -410 0 0 {name=p100 lab=vreg}
C {iopin.sym} -400 -380 0 0 {name=p101 lab=vss}
C {ipin.sym} -400 -350 0 0 {name=p102 lab=ib_trickle}
C {ipin.sym} -400 -320 0 0 {name=p103 lab=ib_boost}
C {ipin.sym} -400 -290 0 0 {name=p104 lab=ib_ampok}
C {opin.sym} -400 -260 0 0 {name=p105 lab=amp_ok}
