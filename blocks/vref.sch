v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MI l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=r1}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vbat}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vbat}
T {2 nA PTAT, fast enough to settle the stack} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MIC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=vref}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=r1}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=r1}
T {cascode, line rejection} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MV1 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=v1}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vref}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vref}
T {strong inversion, PTAT overdrive cancels Vth} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MV2 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=v2}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=v1}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vref}
T {same as above} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MV3 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l16 lab=v3}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1620 -30 0 1 {name=l18 lab=v2}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vref}
T {same as above} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MV4 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l20 lab=v4}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 -30 0 1 {name=l22 lab=v3}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vref}
T {same as above} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MV5 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l24 lab=v5}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 2420 -30 0 1 {name=l26 lab=v4}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vref}
T {same as above} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MV6 l=50u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2820 -30 0 1 {name=l30 lab=v5}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vref}
T {same as above} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CV model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l32 lab=vref}
C {lab_pin.sym} 0 330 0 0 {name=l33 lab=vss}
T {filters vref} 60 240 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=vbat}
C {iopin.sym} -600 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p2 lab=vbp}
C {ipin.sym} -600 120 0 0 {name=p3 lab=vcp}
C {opin.sym} -600 160 0 0 {name=p4 lab=vref}
