* akb_bias: beta-multiplier bias core with start-up

.subckt akb_bias VBP VDD VSS ENA ENB
* pmos mirror
* one bias unit per branch, so the op-amp's units copy VBP at 1:1
XMmir_u1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmir_u2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ends of the row
XMmir_dummy_u0 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmir_dummy_u1 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos pair
* L = 4 for output resistance against the supply
XMref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4 as four repeated units of XMref
XMk_u1 VBP VBN VS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMk_u2 VBP VBN VS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMk_u3 VBP VBN VS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMk_u4 VBP VBN VS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drawn in one row, two K units each side of XMref, a dummy at each end
XMk_dummy_u0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMk_dummy_u1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l sets 5.0 uA in a bias unit at V_SD = 0.8 V, tt
XRs VS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=76
* one dummy strip each side
XRs_dummy_u0 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=76
XRs_dummy_u1 VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=76

* start-up
* pull-up: two long standard-VT devices keep SU high in the dead state for under 0.5 uA
XMpull_u1 SUP VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpull_u2 SU VSS SUP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sense: a copy of XMref pulls SU to VSS once the core conducts
XMsense SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The injector ties VBP to VBN while SU is high. Once the core is on its gate sits well below its source.
XMinj VBP SU VBN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down
* VBP up, VBN down and SU held low, so that the injector stays off. On EN
* rising all three let go at once and the start-up fires as from a ramp.
XMpd_vbp VBP ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd_vbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd_su SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends akb_bias
