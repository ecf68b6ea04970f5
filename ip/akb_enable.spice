* akb_enable: enable buffer for the power-down switches

.subckt akb_enable EN ENA ENB VDD VSS
* input inverter
* switching point near VDD/2 for a 1.8 V CMOS input; L = 0.5 keeps the leakage low at 85 C
XMn_in ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp_in ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output inverter
XMn_out ENA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp_out ENA ENB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends akb_enable
