akabiastree enable: EN low for 20 us, then high, with VDD steady

.include ip/akb_core.spice
.include ip/akb_analog.spice
.include ip/akabiastree.spice

Vdd vdd 0 {vdd}
Vtap tap 0 {vref}
Rsrc tap vref 10k

* EN falls at 5 us and rises at 25 us, 10 ns edges, through its driver's resistance
Ven en_drive 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 25u 0 25.01u {vdd} 60u {vdd})
Ren en_drive en 1k

* register inputs through 200 Ohm with 2 ns edges: reset released at 1 us,
* the arming edge at 2 us, and at 15 us, with EN low, one edge with LOAD high
* and code 3 on CODE, which the stopped clock must not load
Vrst rst_drive 0 pwl(0 0 1u 0 1.002u {vdd})
Rrst rst_drive rst_n 200
Vclk clk_drive 0 pulse(0 {vdd} 2u 2n 2n 8n 13u 2)
Rclk clk_drive clk 200
Vload load_drive 0 pwl(0 0 14.9u 0 14.902u {vdd} 15.1u {vdd} 15.102u 0)
Rload load_drive load 200
Vcode0 code0_drive 0 pwl(0 0 14.8u 0 14.802u {vdd} 15.2u {vdd} 15.202u 0)
Rcode0 code0_drive code0 200
Vcode1 code1_drive 0 pwl(0 0 14.8u 0 14.802u {vdd} 15.2u {vdd} 15.202u 0)
Rcode1 code1_drive code1 200
Vcode2 code2_drive 0 0
Rcode2 code2_drive code2 200
Vcode3 code3_drive 0 0
Rcode3 code3_drive code3 200

Xdut vref en vdd vdd vdd vdd clk rst_n load code0 code1 code2 code3 out0 out1 out2 out3 vdd 0 akabiastree

Vo0 out0 0 0.6
Vo1 out1 0 0.6
Vo2 out2 0 0.6
Vo3 out3 0 0.6
Cl0 out0 0 1p
Cl1 out1 0 1p
Cl2 out2 0 1p
Cl3 out3 0 1p

* Gear keeps trapezoidal ringing out of the held outputs. The flip-flops
* lose their state on a 2 ns edge at the default reltol.
.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(en) i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.xanalog.xcore.xmirror.vbc)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
tran 10n 60u 0 50n
let vbc = v(xdut.xanalog.xcore.xmirror.vbc)
wrdata enable.txt v(en) i(vo0) i(vo1) i(vo2) i(vo3) i(vdd) vbc v(vdd)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
.endc
.end
