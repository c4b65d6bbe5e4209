v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p0 lab=vbat}
C {iopin.sym} -600 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p2 lab=pd_n}
C {ipin.sym} -600 120 0 0 {name=p3 lab=pdb_n}
C {ipin.sym} -600 160 0 0 {name=p4 lab=vclamp}
C {iopin.sym} -600 200 0 0 {name=p5 lab=vcp}
C {ipin.sym} -600 240 0 0 {name=p6 lab=vcn}
C {ipin.sym} -600 280 0 0 {name=p7 lab=boost}
C {ipin.sym} -600 320 0 0 {name=p8 lab=vlow}
C {opin.sym} -600 360 0 0 {name=p9 lab=vbn}
C {opin.sym} -600 400 0 0 {name=p10 lab=vbp}
C {opin.sym} -600 440 0 0 {name=p11 lab=bias_ok}
C {opin.sym} -600 480 0 0 {name=p12 lab=ib_trickle}
C {opin.sym} -600 520 0 0 {name=p13 lab=ib_boost}
C {opin.sym} -600 560 0 0 {name=p14 lab=ib_ampok}
C {opin.sym} -600 600 0 0 {name=p15 lab=ib_buf}
C {opin.sym} -600 640 0 0 {name=p16 lab=ib_bufboost}
C {opin.sym} -600 680 0 0 {name=p17 lab=ib_out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=10u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vbat}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=p3}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vbat}
T {2.5 nA, long for mirror match} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l4 lab=p3}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=vbn}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=p3}
T {cascode, wide for low VSG at 1.8 V} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l8 lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vcn}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=vss}
T {cascode, a switch at low vbat} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
T {unit, weak inversion at 2.5 nA} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=M4 l=10u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l16 lab=vbat}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=p4}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=vbat}
T {matches M3} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l20 lab=p4}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=vcp}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=p4}
T {matches M3C} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l24 lab=vbp}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=vcn}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vss}
T {keeps M2 under 3.3 V} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=M2A l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l28 lab=n2}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=nr}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vss}
T {N = 8 unit devices} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M2B l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=n2}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=nr}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vss}
T {same as above} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=M2C l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l36 lab=n2}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=nr}
C {lab_pin.sym} 420 300 0 1 {name=l39 lab=vss}
T {same as above} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M2D l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l40 lab=n2}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 820 330 0 1 {name=l42 lab=nr}
C {lab_pin.sym} 820 300 0 1 {name=l43 lab=vss}
T {same as above} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M2E l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l44 lab=n2}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=nr}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=vss}
T {same as above} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=M2F l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l48 lab=n2}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 1620 330 0 1 {name=l50 lab=nr}
C {lab_pin.sym} 1620 300 0 1 {name=l51 lab=vss}
T {same as above} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=M2G l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l52 lab=n2}
C {lab_pin.sym} 1980 300 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 2020 330 0 1 {name=l54 lab=nr}
C {lab_pin.sym} 2020 300 0 1 {name=l55 lab=vss}
T {same as above} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=M2H l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l56 lab=n2}
C {lab_pin.sym} 2380 300 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 2420 330 0 1 {name=l58 lab=nr}
C {lab_pin.sym} 2420 300 0 1 {name=l59 lab=vss}
T {same as above} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 300 0 0 {name=R1 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l60 lab=nr}
C {lab_pin.sym} 2800 330 0 0 {name=l61 lab=r1}
T {UT ln 8 / 2.5 nA, 10 segments} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R2 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l62 lab=r1}
C {lab_pin.sym} 0 630 0 0 {name=l63 lab=r2}
T {same as above} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R3 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l64 lab=r2}
C {lab_pin.sym} 400 630 0 0 {name=l65 lab=r3}
T {same as above} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=R4 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l66 lab=r3}
C {lab_pin.sym} 800 630 0 0 {name=l67 lab=r4}
T {same as above} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=R5 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l68 lab=r4}
C {lab_pin.sym} 1200 630 0 0 {name=l69 lab=r5}
T {same as above} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 600 0 0 {name=R6 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l70 lab=r5}
C {lab_pin.sym} 1600 630 0 0 {name=l71 lab=r6}
T {same as above} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 600 0 0 {name=R7 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l72 lab=r6}
C {lab_pin.sym} 2000 630 0 0 {name=l73 lab=r7}
T {same as above} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 600 0 0 {name=R8 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l74 lab=r7}
C {lab_pin.sym} 2400 630 0 0 {name=l75 lab=r8}
T {same as above} 2460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 600 0 0 {name=R9 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 570 0 0 {name=l76 lab=r8}
C {lab_pin.sym} 2800 630 0 0 {name=l77 lab=r9}
T {same as above} 2860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R10 w=0.5e-6 l=730e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l78 lab=r9}
C {lab_pin.sym} 0 930 0 0 {name=l79 lab=vss}
T {same as above} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MPD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l182 lab=vbn}
C {lab_pin.sym} 1180 1800 0 0 {name=l183 lab=pd_n}
C {lab_pin.sym} 1220 1830 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l185 lab=vss}
T {stops the core} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MOK l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l186 lab=vbat}
C {lab_pin.sym} 1580 1800 0 0 {name=l187 lab=vbp}
C {lab_pin.sym} 1620 1830 0 1 {name=l188 lab=bias_ok}
C {lab_pin.sym} 1620 1800 0 1 {name=l189 lab=vbat}
T {wide and short: lifts bias_ok as soon as the reference conducts, also under the solver's gmin} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1800 0 0 {name=MT l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l198 lab=vbat}
C {lab_pin.sym} 2780 1800 0 0 {name=l199 lab=vbp}
C {lab_pin.sym} 2820 1830 0 1 {name=l200 lab=o1}
C {lab_pin.sym} 2820 1800 0 1 {name=l201 lab=vbat}
T {0.5 nA} 2860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MTC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l202 lab=o1}
C {lab_pin.sym} -20 2100 0 0 {name=l203 lab=vcp}
C {lab_pin.sym} 20 2130 0 1 {name=l204 lab=ib_trickle}
C {lab_pin.sym} 20 2100 0 1 {name=l205 lab=o1}
T {cascode} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2100 0 0 {name=MA l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l206 lab=vbat}
C {lab_pin.sym} 380 2100 0 0 {name=l207 lab=vbp}
C {lab_pin.sym} 420 2130 0 1 {name=l208 lab=o2}
C {lab_pin.sym} 420 2100 0 1 {name=l209 lab=vbat}
T {1 nA} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=MAC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l210 lab=o2}
C {lab_pin.sym} 780 2100 0 0 {name=l211 lab=vcp}
C {lab_pin.sym} 820 2130 0 1 {name=l212 lab=ib_ampok}
C {lab_pin.sym} 820 2100 0 1 {name=l213 lab=o2}
T {cascode} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MB l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l214 lab=vbat}
C {lab_pin.sym} 1180 2100 0 0 {name=l215 lab=vbp}
C {lab_pin.sym} 1220 2130 0 1 {name=l216 lab=o3}
C {lab_pin.sym} 1220 2100 0 1 {name=l217 lab=vbat}
T {2 nA} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2100 0 0 {name=MBC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l218 lab=o3}
C {lab_pin.sym} 1580 2100 0 0 {name=l219 lab=vcp}
C {lab_pin.sym} 1620 2130 0 1 {name=l220 lab=ib_buf}
C {lab_pin.sym} 1620 2100 0 1 {name=l221 lab=o3}
T {cascode} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2100 0 0 {name=MO l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l222 lab=vbat}
C {lab_pin.sym} 1980 2100 0 0 {name=l223 lab=vbp}
C {lab_pin.sym} 2020 2130 0 1 {name=l224 lab=o4}
C {lab_pin.sym} 2020 2100 0 1 {name=l225 lab=vbat}
T {1 nA} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2100 0 0 {name=MOC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l226 lab=o4}
C {lab_pin.sym} 2380 2100 0 0 {name=l227 lab=vcp}
C {lab_pin.sym} 2420 2130 0 1 {name=l228 lab=ib_out}
C {lab_pin.sym} 2420 2100 0 1 {name=l229 lab=o4}
T {cascode} 2460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2100 0 0 {name=MKS l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l230 lab=k1}
C {lab_pin.sym} 2780 2100 0 0 {name=l231 lab=vbn}
C {lab_pin.sym} 2820 2130 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 2820 2100 0 1 {name=l233 lab=vss}
T {2.5 nA boost reference} 2860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MKW l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l234 lab=k2}
C {lab_pin.sym} -20 2400 0 0 {name=l235 lab=boost}
C {lab_pin.sym} 20 2430 0 1 {name=l236 lab=k1}
C {lab_pin.sym} 20 2400 0 1 {name=l237 lab=vss}
T {boost switch on vreg logic} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=MKC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l238 lab=vbpb}
C {lab_pin.sym} 380 2400 0 0 {name=l239 lab=vcn}
C {lab_pin.sym} 420 2430 0 1 {name=l240 lab=k2}
C {lab_pin.sym} 420 2400 0 1 {name=l241 lab=vss}
T {cascode for 3.6 V} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2400 0 0 {name=MKD l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l242 lab=vbat}
C {lab_pin.sym} 780 2400 0 0 {name=l243 lab=vbpb}
C {lab_pin.sym} 820 2430 0 1 {name=l244 lab=vbpb}
C {lab_pin.sym} 820 2400 0 1 {name=l245 lab=vbat}
T {boost mirror input, wide to track the outputs} 860 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MK1 l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l246 lab=vbat}
C {lab_pin.sym} 1180 2400 0 0 {name=l247 lab=vbpb}
C {lab_pin.sym} 1220 2430 0 1 {name=l248 lab=q1}
C {lab_pin.sym} 1220 2400 0 1 {name=l249 lab=vbat}
T {20 x, 50 nA} 1260 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MK1C l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l250 lab=q1}
C {lab_pin.sym} 1580 2400 0 0 {name=l251 lab=vcp}
C {lab_pin.sym} 1620 2430 0 1 {name=l252 lab=ib_boost}
C {lab_pin.sym} 1620 2400 0 1 {name=l253 lab=q1}
T {cascode} 1660 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MK2 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 1 {name=l254 lab=vbat}
C {lab_pin.sym} 1980 2400 0 0 {name=l255 lab=vbpb}
C {lab_pin.sym} 2020 2430 0 1 {name=l256 lab=q2}
C {lab_pin.sym} 2020 2400 0 1 {name=l257 lab=vbat}
T {8 x, 20 nA} 2060 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2400 0 0 {name=MK2C l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 1 {name=l258 lab=q2}
C {lab_pin.sym} 2380 2400 0 0 {name=l259 lab=vcp}
C {lab_pin.sym} 2420 2430 0 1 {name=l260 lab=ib_bufboost}
C {lab_pin.sym} 2420 2400 0 1 {name=l261 lab=q2}
T {cascode} 2460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MSG1 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l262 lab=vcn}
C {lab_pin.sym} 380 900 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 420 930 0 1 {name=l264 lab=g1}
C {lab_pin.sym} 420 900 0 1 {name=l265 lab=vcn}
T {start-up current limit, 100 um in all; gates on vss, so every node sits at vcn while running} 460 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=MSG2 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l266 lab=g1}
C {lab_pin.sym} 780 900 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 820 930 0 1 {name=l268 lab=g2}
C {lab_pin.sym} 820 900 0 1 {name=l269 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MSG3 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l270 lab=g2}
C {lab_pin.sym} 1180 900 0 0 {name=l271 lab=vss}
C {lab_pin.sym} 1220 930 0 1 {name=l272 lab=g3}
C {lab_pin.sym} 1220 900 0 1 {name=l273 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MSG4 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l274 lab=g3}
C {lab_pin.sym} 1580 900 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1620 930 0 1 {name=l276 lab=g4}
C {lab_pin.sym} 1620 900 0 1 {name=l277 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MSG5 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l278 lab=g4}
C {lab_pin.sym} 1980 900 0 0 {name=l279 lab=vss}
C {lab_pin.sym} 2020 930 0 1 {name=l280 lab=g5}
C {lab_pin.sym} 2020 900 0 1 {name=l281 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 900 0 0 {name=MSG6 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l282 lab=g5}
C {lab_pin.sym} 2380 900 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 2420 930 0 1 {name=l284 lab=g6}
C {lab_pin.sym} 2420 900 0 1 {name=l285 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=MSG7 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l286 lab=g6}
C {lab_pin.sym} 2780 900 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2820 930 0 1 {name=l288 lab=g7}
C {lab_pin.sym} 2820 900 0 1 {name=l289 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MSG8 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l290 lab=g7}
C {lab_pin.sym} -20 1200 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l292 lab=g8}
C {lab_pin.sym} 20 1200 0 1 {name=l293 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MSG9 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l294 lab=g8}
C {lab_pin.sym} 380 1200 0 0 {name=l295 lab=vss}
C {lab_pin.sym} 420 1230 0 1 {name=l296 lab=g9}
C {lab_pin.sym} 420 1200 0 1 {name=l297 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MSG10 l=10u w=0.15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l298 lab=g9}
C {lab_pin.sym} 780 1200 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 820 1230 0 1 {name=l300 lab=sx}
C {lab_pin.sym} 820 1200 0 1 {name=l301 lab=vcn}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MSI l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l302 lab=sx}
C {lab_pin.sym} 1180 1200 0 0 {name=l303 lab=bias_ok}
C {lab_pin.sym} 1220 1230 0 1 {name=l304 lab=sy}
C {lab_pin.sym} 1220 1200 0 1 {name=l305 lab=sx}
T {start-up into vbn while bias_ok is low, at any battery level, so the zero-current state is no DC solution} 1260 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1200 0 0 {name=MSR l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l306 lab=sy}
C {lab_pin.sym} 1580 1200 0 0 {name=l307 lab=pd_n}
C {lab_pin.sym} 1620 1230 0 1 {name=l308 lab=vbn}
C {lab_pin.sym} 1620 1200 0 1 {name=l309 lab=sy}
T {no start-up in power-down} 1660 1140 0 0 0.2 0.2 {}
