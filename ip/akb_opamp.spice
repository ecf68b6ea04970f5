* akb_opamp: two-stage Miller op-amp that holds VR at VREF

.subckt akb_opamp INP INN OUT VBP VDD VSS ENB
* tail
* two bias units for 10 uA
XMtail_u0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail_u1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 1000 um2 a side for offset. The wells sit on VDD because the body effect
* raises |V_T| and keeps the pair saturated above the load's V_GS at ff_hot.
* four units of 25/10 a side, ABBA twice in one row
XMinn_u0 DIODE INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinn_u1 DIODE INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinn_u2 DIODE INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinn_u3 DIODE INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinp_u0 STAGE1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinp_u1 STAGE1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinp_u2 STAGE1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMinp_u3 STAGE1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMpair_dummy_u0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XMpair_dummy_u1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=10 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* mirror load
* W/L = 8 runs the load near weak inversion, so its V_GS (0.49 V at fs, 85 C,
* 1.62 V) leaves the pair at least 0.19 V over V_DSAT. 800 um2 for offset,
* because gm3 is 1.4 to 1.7 gm1 there.
* four units of 20/10 a side, in the same order as the pair
XMload_d_u0 DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_d_u1 DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_d_u2 DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_d_u3 DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_o_u0 STAGE1 DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_o_u1 STAGE1 DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_o_u2 STAGE1 DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_o_u3 STAGE1 DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_dummy_u0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_dummy_u1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* second stage
* W/L = 70 carries 30 uA at the diode's V_GS, so STAGE1 balances. At L = 2 its V_T
* is 30 mV above the load's, hence nine times the load's W/L and not six.
XMgain OUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=2 nf=8 ad=20.3 as=25.375 pd=142.32 ps=177.9
* six bias units for 30 uA
XMsrc_u0 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u2 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u3 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u4 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u5 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ends of the bias row
XMbias_dummy_u0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias_dummy_u1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* Rz is about 5.3 kOhm, 3.3/gm6 at tt now that the second stage runs near weak
* inversion. The zero sits in the left half-plane near 5 MHz and is worth about
* 7 deg of margin against l = 10.
XRz OUT ZERO VSS sky130_fd_pr__res_high_po w=1.41 l=22
* one dummy strip each side
XRz_dummy_u0 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=22
XRz_dummy_u1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=22
* 9 pF in total, from gm1 = 63 uS, for about 0.8 MHz unity gain in the loop
XCc_u0 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc_u1 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc_u2 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc_u3 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc_u4 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down
* OUT low turns the follower off
XMpd_out OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends akb_opamp
