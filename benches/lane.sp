* lane bias input: what a lane presents to one output

* Each output reaches a diode-connected NMOS (0.6 V at 20 uA, tt) through a
* transmission gate, with a shunt NMOS to VSS; Vm0..Vm3 measure the lanes.
.subckt lane out meas diode on onb short vdd vss
XMn out on meas vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp out onb meas vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMshort out short vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdiode diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends lane
