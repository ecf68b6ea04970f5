* small akb_mirror in the schematic's form: three master units
.subckt akb_mirror MIN OUT0 OUT1 OUT2 OUT3 VDD VSS
XMcopy_u01 NC MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.6 l=11.2 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMsinkd NC NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink VBC NC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbias VBC VBC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=2 nf=1 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* master
XMmain_u01 DM MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMmain_u02 DM MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMmain_u03 DM MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMcasm MIN VBC DM VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2.5 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2

* outputs
XMout0_u01 D0 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMout0_u02 D0 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMout0_u03 D0 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMcas0 OUT0 VBC D0 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2.5 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2
XMout1_u01 D1 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMout1_u02 D1 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMout1_u03 D1 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMcas1 OUT1 VBC D1 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2.5 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2
XMout2_u01 D2 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMout2_u02 D2 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMout2_u03 D2 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMcas2 OUT2 VBC D2 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2.5 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2
XMout3_u01 D3 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMout3_u02 D3 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMout3_u03 D3 MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.2 l=8.4 nf=1 ad=1.2 as=1.2 pd=9 ps=9
XMcas3 OUT3 VBC D3 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=2.5 nf=16 ad=29 as=32.62 pd=204.6 ps=230.2

* wire load estimate
Cw_MIN MIN VSS 50f
.ends akb_mirror
