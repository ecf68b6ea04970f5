* small akb_mirror in the form Magic extracts it: renumbered devices, drain and
* source in either order, lower-case inner nets, dummies on VDD, fingers of the
* cascodes as devices of their own, a continuation line
.subckt akb_rset P N
XRset P N N sky130_fd_pr__res_high_po w=1.41 l=63.9
.ends akb_rset

.subckt akb_mirror MIN OUT0 OUT1 OUT2 OUT3 VDD VSS
X0 VDD MIN dm VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9 w=4.2 l=8.4
X1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=274.7605 ps=1.9935k w=4.2 l=8.4
X2 d1 vbc OUT1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=2.5
X3 dm MIN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9
+ w=4.2 l=8.4
X4 VDD MIN d0 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9 w=4.2 l=8.4
X5 VDD MIN nc VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9 w=4.2 l=8.4
X6 MIN vbc dm VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8125 pd=12.79 as=3.625 ps=25.58 w=12.5 l=2.5
X7 dm vbc MIN VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=2.5
X8 VDD MIN d1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9 w=4.2 l=8.4
X9 d0 vbc OUT0 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=2.5
X10 VDD MIN dm VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9 w=4.2 l=8.4
X12 VDD MIN d2 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9 w=4.2 l=8.4
X13 d2 vbc OUT2 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=2.5
X14 VDD MIN d3 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=9 as=1.2 ps=9 w=4.2 l=8.4
X15 OUT3 vbc d3 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8125 pd=12.79 as=1.8125 ps=12.79 w=12.5 l=2.5
X16 nc nc VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X17 vbc nc VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X18 vbc vbc VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.3045 pd=2.68 as=0.3045 ps=2.68 w=1.05 l=2
C0 MIN VSS 1.2f
C1 dm VSS 0.4f
.ends akb_mirror
