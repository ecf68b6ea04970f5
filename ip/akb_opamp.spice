* akb_opamp: two-stage Miller op-amp that holds VR at VREF

.subckt akb_opamp INP INN OUT VBP VDD VSS ENB
* tail
* two bias units for 10 uA
XMtail_u0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail_u1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 1000 um2 a side for offset. The wells sit on VDD because the body effect
* raises |V_T| and keeps the pair saturated above the load's V_GS at ff_hot.
XMinn DIODE INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=1 ad=29 as=29 pd=200.58 ps=200.58
XMinp STAGE1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=1 ad=29 as=29 pd=200.58 ps=200.58

* mirror load
* W/L = 8 runs the load near weak inversion, so its V_GS (0.49 V at fs, 85 C,
* 1.62 V) leaves the pair at least 0.19 V over V_DSAT. 800 um2 for offset,
* because gm3 is 1.4 to 1.7 gm1 there.
XMload_d DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=10 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMload_o STAGE1 DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=10 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* second stage
* W/L = 70 carries 30 uA at the diode's V_GS, so STAGE1 balances. At L = 2 its V_T
* is 30 mV above the load's, hence nine times the load's W/L and not six.
XMgain OUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=2 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
* six bias units for 30 uA
XMsrc_u0 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u2 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u3 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u4 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u5 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
* Rz is about 5.3 kOhm, 3.3/gm6 at tt now that the second stage runs near weak
* inversion. The zero sits in the left half-plane near 5 MHz and is worth about
* 7 deg of margin against l = 10.
XRz OUT ZERO VSS sky130_fd_pr__res_high_po w=1.41 l=22
* 9 pF in total, from gm1 = 63 uS, for about 0.8 MHz unity gain in the loop
XCc_u0 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc_u1 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc_u2 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc_u3 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCc_u4 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* power-down
* OUT low turns the follower off
XMpd_out OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimate
Cw_TAIL TAIL VSS 20f
Cw_DIODE DIODE VSS 15f
Cw_STAGE1 STAGE1 VSS 20f
Cw_ZERO ZERO VSS 20f
Cw_OUT OUT VSS 15f
.ends akb_opamp
