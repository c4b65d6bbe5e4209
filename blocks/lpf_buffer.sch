v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-pass unity-gain buffer} -400 -600 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ib_buf diode; low W/L keeps VGS above 4 UT at ff 70 C} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNT l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib_buf}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {tail, 1:1 copy of ib_buf} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNX l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=ib_bufboost}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ib_bufboost}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {boost diode, same as MNB} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNXT l=50u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ib_bufboost}
C {lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {boost tail; off with no boost current} 1290 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=xi}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input pair, small W/L near strong inversion for low gm; xi sits 0.4 to 0.65 V} 90 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNF l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 420 230 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches MNA; gate at vgdc closes unity gain} 490 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPL1 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l25 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 820 170 0 1 {name=l27 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 820 200 0 1 {name=l28 sig_type=std_logic lab=vreg}
T {mirror load, long for low output conductance} 890 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPL2 l=40u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l29 sig_type=std_logic lab=vgdc}
C {lab_pin.sym} 1180 200 0 0 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1220 170 0 1 {name=l31 sig_type=std_logic lab=vreg}
C {lab_pin.sym} 1220 200 0 1 {name=l32 sig_type=std_logic lab=vreg}
T {matches MPL1} 1290 160 0 0 0.2 0.2 {}
C {ipin.sym} -400 -500 0 0 {name=p33 lab=xi}
C {opin.sym} -400 -470 0 0 {name=p34 lab=vgdc}
C {iopin.sym} -400 -440 0 0 {name=p35 lab=vreg}
C {iopin.sym} -400 -410 0 0 {name=p36 lab=vss}
C {ipin.sym} -400 -380 0 0 {name=p37 lab=ib_buf}
C {ipin.sym} -400 -350 0 0 {name=p38 lab=ib_bufboost}
