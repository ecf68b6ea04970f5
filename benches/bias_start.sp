akabiastree bias_start: bias core from a 10 us supply ramp, op-amp as its load

* both branches of the core at tt
.param design_current=10u
.csparam design_current={design_current}

* The dc value serves the op at full supply, the pwl the transient from VDD = 0.
Vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd} 30u {vdd})
Vcore vdd vdd_core 0
Xdut vbp vdd_core 0 ena enb akb_bias

* enable rises with the supply through the IP's own buffer
Ven en_drive 0 dc {vdd} pwl(0 0 10u {vdd} 30u {vdd})
Ren en_drive en 1k
Xenable en ena enb vdd 0 akb_enable

* op-amp with both inputs on the tap and the follower's gate as its load
Vtap tap 0 {vref}
Xopamp tap tap gate vbp vdd 0 enb akb_opamp
Cgate gate 0 0.2p

* No gmin or source stepping and no transient op, so a missed op is an error.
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
