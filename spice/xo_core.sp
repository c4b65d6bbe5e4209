* xo_core: Pierce core, amplitude loop, low-pass buffer and their capacitors

.subckt xo_core xi xo vreg vss vgdc vs vsrep amp_ok ib_trickle ib_boost ib_ampok ib_buf ib_bufboost vsc

xcore xi xo vs vss vsc pierce_core
xctrl vgdc vs vsrep vreg vss ib_trickle ib_boost ib_ampok amp_ok amp_ctrl
xbuffer xi vgdc vreg vss ib_buf ib_bufboost lpf_buffer

* MIM units of 28 um, 1.2 pF each, drawn in columns; bottom plates on vss
* C1 on xi, 6.0 pF
xc1_0 xi vss cap_cmim w=28u l=28u m=1
xc1_1 xi vss cap_cmim w=28u l=28u m=1
xc1_2 xi vss cap_cmim w=28u l=28u m=1
xc1_3 xi vss cap_cmim w=28u l=28u m=1
xc1_4 xi vss cap_cmim w=28u l=28u m=1

* C2 on xo, 6.0 pF
xc2_0 xo vss cap_cmim w=28u l=28u m=1
xc2_1 xo vss cap_cmim w=28u l=28u m=1
xc2_2 xo vss cap_cmim w=28u l=28u m=1
xc2_3 xo vss cap_cmim w=28u l=28u m=1
xc2_4 xo vss cap_cmim w=28u l=28u m=1

* C3 on the core supply, 20.3 pF
xc3_0 vs vss cap_cmim w=28u l=28u m=1
xc3_1 vs vss cap_cmim w=28u l=28u m=1
xc3_2 vs vss cap_cmim w=28u l=28u m=1
xc3_3 vs vss cap_cmim w=28u l=28u m=1
xc3_4 vs vss cap_cmim w=28u l=28u m=1
xc3_5 vs vss cap_cmim w=28u l=28u m=1
xc3_6 vs vss cap_cmim w=28u l=28u m=1
xc3_7 vs vss cap_cmim w=28u l=28u m=1
xc3_8 vs vss cap_cmim w=28u l=28u m=1
xc3_9 vs vss cap_cmim w=28u l=28u m=1
xc3_10 vs vss cap_cmim w=28u l=28u m=1
xc3_11 vs vss cap_cmim w=28u l=28u m=1
xc3_12 vs vss cap_cmim w=28u l=28u m=1
xc3_13 vs vss cap_cmim w=28u l=28u m=1
xc3_14 vs vss cap_cmim w=28u l=28u m=1
xc3_15 vs vss cap_cmim w=28u l=28u m=1
xc3_16 vs vss cap_cmim w=28u l=28u m=1

* C_LF on the buffer output, 9.6 pF
xclf_0 vgdc vss cap_cmim w=28u l=28u m=1
xclf_1 vgdc vss cap_cmim w=28u l=28u m=1
xclf_2 vgdc vss cap_cmim w=28u l=28u m=1
xclf_3 vgdc vss cap_cmim w=28u l=28u m=1
xclf_4 vgdc vss cap_cmim w=28u l=28u m=1
xclf_5 vgdc vss cap_cmim w=28u l=28u m=1
xclf_6 vgdc vss cap_cmim w=28u l=28u m=1
xclf_7 vgdc vss cap_cmim w=28u l=28u m=1
.ends
