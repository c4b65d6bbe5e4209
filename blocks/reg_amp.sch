v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l0 lab=t0}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vbat}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vbat}
T {1.5 nA tail} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MTC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=t0}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=t0}
T {cascode} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l8 lab=da}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vfb}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=tail}
T {input pair, weak inversion} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=db}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=tail}
T {matches MA} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MDA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=da}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=da}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vss}
T {diode load, low gain fast node} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MDB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=db}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=db}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=vss}
T {matches MDA} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MSA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l24 lab=sa}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=da}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vss}
T {1:1 copy of MDA} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MSAC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l28 lab=pgate}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vcn}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=sa}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vss}
T {cascode, output impedance} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MSB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=sb}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=db}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vss}
T {1:1 copy of MDB} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MSBC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l36 lab=pd}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=vcn}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=sb}
C {lab_pin.sym} 420 300 0 1 {name=l39 lab=vss}
T {cascode for 3.6 V} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MPD l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l40 lab=pd}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 820 270 0 1 {name=l42 lab=vbat}
C {lab_pin.sym} 820 300 0 1 {name=l43 lab=vbat}
T {mirror input} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPM l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l44 lab=pm}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 1220 270 0 1 {name=l46 lab=vbat}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=vbat}
T {sources into pgate} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPMC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l48 lab=pgate}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=vcp}
C {lab_pin.sym} 1620 270 0 1 {name=l50 lab=pm}
C {lab_pin.sym} 1620 300 0 1 {name=l51 lab=pm}
T {cascode, output impedance} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CC model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l52 lab=vreg}
C {lab_pin.sym} 2000 330 0 0 {name=l53 lab=pgate}
T {Miller, 0.7 pF sets the loop bandwidth} 2060 240 0 0 0.2 0.2 {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=vbat}
C {iopin.sym} -600 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p2 lab=vbp}
C {ipin.sym} -600 120 0 0 {name=p3 lab=vcp}
C {ipin.sym} -600 160 0 0 {name=p4 lab=vcn}
C {ipin.sym} -600 200 0 0 {name=p5 lab=vref}
C {ipin.sym} -600 240 0 0 {name=p6 lab=vfb}
C {iopin.sym} -600 280 0 0 {name=p7 lab=vreg}
C {opin.sym} -600 320 0 0 {name=p8 lab=pgate}
