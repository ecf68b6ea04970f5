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

* trim register held in reset from the start, released at 1u, clock idle
Vrst rst_n 0 pwl(0 0 1u 0 1.01u {vdd})
Vclk clk 0 0
Vload load 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0

Xdut vref en clk rst_n load code0 code1 code2 code3 out0 out1 out2 out3 vdd 0 akabiastree

Vo0 out0 0 0.6
Vo1 out1 0 0.6
Vo2 out2 0 0.6
Vo3 out3 0 0.6
Cl0 out0 0 1p
Cl1 out1 0 1p
Cl2 out2 0 1p
Cl3 out3 0 1p

* Gear keeps trapezoidal ringing out of the held outputs.
.options method=gear

.control
set wr_vecnames
set wr_singlescale
save v(en) i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.xanalog.xcore.xmirror.vbc)
tran 10n 60u 0 50n
let vbc = v(xdut.xanalog.xcore.xmirror.vbc)
wrdata enable.txt v(en) i(vo0) i(vo1) i(vo2) i(vo3) i(vdd) vbc
.endc
.end
