akb_mirror alone: master fed V_ref/R, each output swept 0.2 to 0.95 V, the others at 0.6 V

Vdd vdd 0 {vdd}

* enable as akb_enable drives it with EN high
Vena ena 0 {vdd}

Xdut min out0 out1 out2 out3 vdd 0 ena vdd vdd vdd vdd akb_mirror

* feed: lvt NMOS into 15 kOhm of res_high_po
* The gate is servoed so that the resistor sits at vref at every corner, because
* a fixed gate feeds up to 17% off the wanted current at the resistor corners.
Vset set 0 {vref}
Eservo gate 0 set vr 1e5
Vfeed min feed 0
XMfeed feed gate vr 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=2.9 pd=24.6 ps=24.6
XRfeed vr 0 0 sky130_fd_pr__res_high_po w=1.41 l=63.9

* output holds and loads
Vo0 out0 0 0.6
Vo1 out1 0 0.6
Vo2 out2 0 0.6
Vo3 out3 0 0.6
Cl0 out0 0 1p
Cl1 out1 0 1p
Cl2 out2 0 1p
Cl3 out3 0 1p

.control
set wr_vecnames
set wr_singlescale
op
let vset = v(set)
let vfeed = v(vr)
wrdata mirror_op.txt i(vfeed) vset vfeed i(vo0) i(vo1) i(vo2) i(vo3)
dc Vo0 0.2 0.95 0.01
wrdata mirror0.txt i(vo0)
dc Vo1 0.2 0.95 0.01
wrdata mirror1.txt i(vo1)
dc Vo2 0.2 0.95 0.01
wrdata mirror2.txt i(vo2)
dc Vo3 0.2 0.95 0.01
wrdata mirror3.txt i(vo3)
.endc
.end
