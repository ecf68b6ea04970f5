* small akb_opamp: pair 50/5 on a tail of three bias units, load 40/4, four
* second-stage units, so the tail holds 3 of 7 VBP units
.subckt akb_opamp INP INN OUT VBP VDD VSS
XMtail_u0 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail_u1 TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtail_u2 VDD VBP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinn DIODE INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMinp STAGE1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=5 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMload_d DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMload_o STAGE1 DIODE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgain OUT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=2 nf=1 ad=40.6 as=40.6 pd=280.58 ps=280.58
XMsrc_u0 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u1 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u2 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsrc_u3 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRz OUT ZERO VSS sky130_fd_pr__res_high_po w=1.41 l=22
XCc_u0 STAGE1 ZERO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw_OUT OUT VSS 15f
.ends akb_opamp
