* xo_core: Pierce core, amplitude loop, low-pass buffer and their capacitors

.subckt xo_core xi xo vreg vss vgdc vs vsrep amp_ok ib_trickle ib_boost ib_ampok ib_buf ib_bufboost

xcore xi xo vs vss pierce_core
xctrl vgdc vs vsrep vreg vss ib_trickle ib_boost ib_ampok amp_ok amp_ctrl
xbuffer xi vgdc vreg vss ib_buf ib_bufboost lpf_buffer

* load capacitors C1, C2, 6 pF each
xc1 xi vss cap_cmim w=63u l=63u m=1
xc2 xo vss cap_cmim w=63u l=63u m=1

* C3 on the core supply, 4 x 5 pF
xc3a vs vss cap_cmim w=57.7u l=57.7u m=1
xc3b vs vss cap_cmim w=57.7u l=57.7u m=1
xc3c vs vss cap_cmim w=57.7u l=57.7u m=1
xc3d vs vss cap_cmim w=57.7u l=57.7u m=1

* C_LF on the buffer output, 2 x 5 pF
xclfa vgdc vss cap_cmim w=57.7u l=57.7u m=1
xclfb vgdc vss cap_cmim w=57.7u l=57.7u m=1

* estimated wire loads
cw_xi xi vss 40f
cw_xo xo vss 40f
cw_vs vs vss 20f
cw_vgdc vgdc vss 15f
cw_vsrep vsrep vss 15f
.ends
