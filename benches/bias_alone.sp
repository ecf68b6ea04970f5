akb_bias alone: start-up from a 10 us supply ramp, the op-amp's eight bias units as its load

* both branches of the core at tt
.param design_current=10u
.csparam design_current={design_current}

* The dc value serves the op at full supply, the pwl the transient from VDD = 0.
Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd} 30u {vdd})
Vcore vdd vdd_core 0
Xdut vbp vdd_core 0 ena enb akb_bias

* enabled throughout: ENA follows the supply, ENB stays at VSS
Vena ena 0 dc {vdd} pwl(0 0 10u {vdd} 30u {vdd})
Venb enb 0 0

* op-amp bias units (two tail, six second stage), drains held at VSS
XMload_u0 sink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_u1 sink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_u2 sink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_u3 sink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_u4 sink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_u5 sink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_u6 sink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_u7 sink vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsink sink 0 0

* No gmin or source stepping and no transient op, so a missed op is an error.
* The nodeset starts the op near the on state, which it failed to find from
* zero at sf, -40 C, 1.62 V with high R. VBP sits 0.72 to 0.92 V below VDD.
.nodeset v(vbp)={vdd - 0.8}
* Gear keeps trapezoidal ringing out of the supply current.
.options gminsteps=0 srcsteps=0 method=gear

.control
set wr_vecnames
set wr_singlescale
optran 1 0 0 0 10u 0
save i(vcore)

op
let design = design_current
wrdata bias_op.txt i(vcore) design

tran 10n 30u 0 20n
wrdata bias_tran.txt i(vcore)
.endc
.end
