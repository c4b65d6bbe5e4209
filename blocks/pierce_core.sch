v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pierce core} -400 -600 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=xo}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=xi}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vsc}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {thick oxide: weak inversion at VGS 0.4 to 0.6 V, so xo sits well above 4 UT} 90 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=xo}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=xi}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=vs}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vs}
T {weak inversion; shares M1's current, gm adds} 490 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M9A l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=xo}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=mid}
T {bias resistor, first half, gate at vss: its threshold tracks M1 VGS} 890 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M9B l=5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l18 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l20 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1220 0 0 1 {name=l21 sig_type=std_logic lab=mid}
T {second half; both wells sit on the middle node, so neither pin's swing biases a well and the pair does not rectify} 1290 -40 0 0 0.2 0.2 {}
C {iopin.sym} -400 -500 0 0 {name=p13 lab=xi}
C {iopin.sym} -400 -470 0 0 {name=p14 lab=xo}
C {iopin.sym} -400 -440 0 0 {name=p15 lab=vs}
C {iopin.sym} -400 -410 0 0 {name=p16 lab=vss}
C {iopin.sym} -400 -380 0 0 {name=p17 lab=vsc}
T {M1's own source pin: a sense source above it reads the core current} -380 -385 0 0 0.2 0.2 {}
