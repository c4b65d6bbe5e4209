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
T {K = 2 copies of core M1, matched to M1} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3B l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=s3}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {second copy of M1} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R1 w=0.5u l=155u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 sig_type=std_logic lab=s3}
C {lab_pin.sym} 800 30 0 1 {name=l10 sig_type=std_logic lab=r12}
T {degeneration, 4 x 0.46 MOhm sets I_st with K B = 4} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=R2 w=0.5u l=155u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l11 sig_type=std_logic lab=r12}
C {lab_pin.sym} 1200 30 0 1 {name=l12 sig_type=std_logic lab=r23}
T {degeneration segment} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=R3 w=0.5u l=155u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=r23}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=r34}
T {degeneration segment} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=R4 w=0.5u l=155u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l15 sig_type=std_logic lab=r34}
C {lab_pin.sym} 400 230 0 1 {name=l16 sig_type=std_logic lab=vss}
T {degeneration segment} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l17 sig_type=std_logic lab=dm}
C {lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=vs}
C {lab_pin.sym} 820 230 0 1 {name=l19 sig_type=std_logic lab=d3}
C {lab_pin.sym} 820 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cascode; holds M3 drain near M1 drain level} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l21 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1180 200 0 0 {name=l22 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1220 230 0 1 {name=l23 sig_type=std_logic lab=n6}
C {lab_pin.sym} 1220 200 0 1 {name=l24 sig_type=std_logic lab=vreg}
T {mirror input; W/L 0.5 keeps it in weak inversion at 40 nA} 1290 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=n6}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 430 0 1 {name=l27 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=vreg}
T {self-cascode, 8x W/L of M6} 90 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M7A l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l29 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=dm}
C {lab_pin.sym} 420 430 0 1 {name=l31 sig_type=std_logic lab=n7}
C {lab_pin.sym} 420 400 0 1 {name=l32 sig_type=std_logic lab=vreg}
T {core leg, B = 2 unit copies of M6} 490 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M7B l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l33 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 780 400 0 0 {name=l34 sig_type=std_logic lab=dm}
C {lab_pin.sym} 820 430 0 1 {name=l35 sig_type=std_logic lab=n7}
C {lab_pin.sym} 820 400 0 1 {name=l36 sig_type=std_logic lab=vreg}
T {core leg second unit} 890 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M8A l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l37 sig_type=std_logic lab=n7}
C {lab_pin.sym} 1180 400 0 0 {name=l38 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1220 430 0 1 {name=l39 sig_type=std_logic lab=vs}
C {lab_pin.sym} 1220 400 0 1 {name=l40 sig_type=std_logic lab=vreg}
T {core leg self-cascode; drain works tens of mV from source} 1290 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M8B l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 sig_type=std_logic lab=n7}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 630 0 1 {name=l43 sig_type=std_logic lab=vs}
C {lab_pin.sym} 20 600 0 1 {name=l44 sig_type=std_logic lab=vreg}
T {core leg self-cascode second unit} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M7R l=8.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=dm}
C {lab_pin.sym} 420 630 0 1 {name=l47 sig_type=std_logic lab=n7r}
C {lab_pin.sym} 420 600 0 1 {name=l48 sig_type=std_logic lab=vreg}
T {replica feed; W/L sets the clock duty, 0.3 um wide because 0.15 um devices drift over corners} 490 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M8R l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l49 sig_type=std_logic lab=n7r}
C {lab_pin.sym} 780 600 0 0 {name=l50 sig_type=std_logic lab=dm}
C {lab_pin.sym} 820 630 0 1 {name=l51 sig_type=std_logic lab=vsrep}
C {lab_pin.sym} 820 600 0 1 {name=l52 sig_type=std_logic lab=vreg}
T {replica feed self-cascode} 890 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M7K l=4u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l53 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1180 600 0 0 {name=l54 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1220 630 0 1 {name=l55 sig_type=std_logic lab=n7k}
C {lab_pin.sym} 1220 600 0 1 {name=l56 sig_type=std_logic lab=vreg}
T {detect leg, 0.2 x loop current} 1290 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M8K l=1u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 sig_type=std_logic lab=n7k}
C {lab_pin.sym} -20 800 0 0 {name=l58 sig_type=std_logic lab=dm}
C {lab_pin.sym} 20 830 0 1 {name=l59 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 800 0 1 {name=l60 sig_type=std_logic lab=vreg}
T {detect leg self-cascode} 90 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MT1A l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l61 sig_type=std_logic lab=ib_trickle}
C {lab_pin.sym} 380 800 0 0 {name=l62 sig_type=std_logic lab=ib_trickle}
C {lab_pin.sym} 420 830 0 1 {name=l63 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 800 0 1 {name=l64 sig_type=std_logic lab=vss}
T {trickle input diode, 20 um as two in series} 490 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MT1B l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l65 sig_type=std_logic lab=t1}
C {lab_pin.sym} 780 800 0 0 {name=l66 sig_type=std_logic lab=ib_trickle}
C {lab_pin.sym} 820 830 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l68 sig_type=std_logic lab=vss}
T {trickle diode, lower half} 890 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MT2A l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l69 sig_type=std_logic lab=dm}
C {lab_pin.sym} 1180 800 0 0 {name=l70 sig_type=std_logic lab=ib_trickle}
C {lab_pin.sym} 1220 830 0 1 {name=l71 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1220 800 0 1 {name=l72 sig_type=std_logic lab=vss}
T {trickle sink, keeps loop off zero state} 1290 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MT2B l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l73 sig_type=std_logic lab=t2}
C {lab_pin.sym} -20 1000 0 0 {name=l74 sig_type=std_logic lab=ib_trickle}
C {lab_pin.sym} 20 1030 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l76 sig_type=std_logic lab=vss}
T {trickle sink, lower half} 90 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MB1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l77 sig_type=std_logic lab=ib_boost}
C {lab_pin.sym} 380 1000 0 0 {name=l78 sig_type=std_logic lab=ib_boost}
C {lab_pin.sym} 420 1030 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l80 sig_type=std_logic lab=vss}
T {boost input diode} 490 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MB2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l81 sig_type=std_logic lab=dm}
C {lab_pin.sym} 780 1000 0 0 {name=l82 sig_type=std_logic lab=ib_boost}
C {lab_pin.sym} 820 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {boost sink, about 50 nA while boost runs} 890 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MRP l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l85 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1180 1000 0 0 {name=l86 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1220 1030 0 1 {name=l87 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1220 1000 0 1 {name=l88 sig_type=std_logic lab=vreg}
T {start-up replica mirror input, as M6} 1290 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MROA l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 sig_type=std_logic lab=vreg}
C {lab_pin.sym} -20 1200 0 0 {name=l90 sig_type=std_logic lab=pr}
C {lab_pin.sym} 20 1230 0 1 {name=l91 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 1200 0 1 {name=l92 sig_type=std_logic lab=vreg}
T {replica B = 2, as M7A} 90 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MROB l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l93 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 380 1200 0 0 {name=l94 sig_type=std_logic lab=pr}
C {lab_pin.sym} 420 1230 0 1 {name=l95 sig_type=std_logic lab=vr}
C {lab_pin.sym} 420 1200 0 1 {name=l96 sig_type=std_logic lab=vreg}
T {replica B second unit} 490 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=M1R l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l97 sig_type=std_logic lab=vr}
C {lab_pin.sym} 780 1200 0 0 {name=l98 sig_type=std_logic lab=vr}
C {lab_pin.sym} 820 1230 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {replica of core M1 at zero swing, quarter W} 890 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=M3RA l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l101 sig_type=std_logic lab=pr}
C {lab_pin.sym} 1180 1200 0 0 {name=l102 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 1230 0 1 {name=l103 sig_type=std_logic lab=s3r}
C {lab_pin.sym} 1220 1200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {replica K = 2, matched to M1R} 1290 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M3RB l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l105 sig_type=std_logic lab=pr}
C {lab_pin.sym} -20 1400 0 0 {name=l106 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 1430 0 1 {name=l107 sig_type=std_logic lab=s3r}
C {lab_pin.sym} 20 1400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {replica K second unit} 90 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1400 0 0 {name=RR w=0.5u l=155u model=rhigh body=vss spiceprefix=X b=79 m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l109 sig_type=std_logic lab=s3r}
C {lab_pin.sym} 400 1430 0 1 {name=l110 sig_type=std_logic lab=vss}
T {replica degeneration, 80 segments = 20 R, so I_st / 20} 490 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MK1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l111 sig_type=std_logic lab=ib_ampok}
C {lab_pin.sym} 780 1400 0 0 {name=l112 sig_type=std_logic lab=ib_ampok}
C {lab_pin.sym} 820 1430 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l114 sig_type=std_logic lab=vss}
T {ib_ampok diode, thick oxide: an lv device leaks a nanoamp at ff 70 C} 890 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1400 0 0 {name=MKD l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l115 sig_type=std_logic lab=ib_ampok}
C {lab_pin.sym} 1180 1400 0 0 {name=l116 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1220 1430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l118 sig_type=std_logic lab=vss}
T {takes all of ib_ampok once the replica runs, which turns MKS off} 1290 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MKS l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l119 sig_type=std_logic lab=pr}
C {lab_pin.sym} -20 1600 0 0 {name=l120 sig_type=std_logic lab=ib_ampok}
C {lab_pin.sym} 20 1630 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l122 sig_type=std_logic lab=vss}
T {start-up kick of the replica, as MK1; off while it runs} 90 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1600 0 0 {name=MKN l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l123 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 1600 0 0 {name=l124 sig_type=std_logic lab=vr}
C {lab_pin.sym} 420 1630 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1600 0 1 {name=l126 sig_type=std_logic lab=vss}
T {copy of M1R: 0.1 I_st against 0.2 of the loop, trips at 0.5 I_st} 490 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1600 0 0 {name=MIP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l127 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 780 1600 0 0 {name=l128 sig_type=std_logic lab=ck}
C {lab_pin.sym} 820 1630 0 1 {name=l129 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 820 1600 0 1 {name=l130 sig_type=std_logic lab=vreg}
T {thick oxide, thresholds sum above vreg} 890 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=MIN l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l131 sig_type=std_logic lab=amp_ok}
C {lab_pin.sym} 1180 1600 0 0 {name=l132 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 1630 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l134 sig_type=std_logic lab=vss}
T {thick oxide, low crowbar on slow input} 1290 1560 0 0 0.2 0.2 {}
C {ipin.sym} -400 -500 0 0 {name=p135 lab=vgdc}
C {iopin.sym} -400 -470 0 0 {name=p136 lab=vs}
C {iopin.sym} -400 -440 0 0 {name=p137 lab=vsrep}
C {iopin.sym} -400 -410 0 0 {name=p138 lab=vreg}
C {iopin.sym} -400 -380 0 0 {name=p139 lab=vss}
C {ipin.sym} -400 -350 0 0 {name=p140 lab=ib_trickle}
C {ipin.sym} -400 -320 0 0 {name=p141 lab=ib_boost}
C {ipin.sym} -400 -290 0 0 {name=p142 lab=ib_ampok}
C {opin.sym} -400 -260 0 0 {name=p143 lab=amp_ok}
