akabiastree power_up: whole IP from a 10 us supply ramp

.include ip/akb_core.spice
.include ip/akb_analog.spice
.include ip/akabiastree.spice

* supply, tap, enable and holds ramp together
Vdd vdd 0 pwl(0 0 10u {vdd})
Vtap tap 0 pwl(0 0 10u {vref})
Rsrc tap vref 10k
Ven en_drive 0 pwl(0 0 10u {vdd})
Ren en_drive en 1k

* trim register held in reset from the start, released at 12u, clock idle
Vrst rst_n 0 pwl(0 0 12u 0 12.01u {vdd})
Vclk clk 0 0
Vload load 0 0
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0

Xdut vref en clk rst_n load code0 code1 code2 code3 out0 out1 out2 out3 vdd 0 akabiastree

Vo0 out0 0 pwl(0 0 10u 0.6)
Vo1 out1 0 pwl(0 0 10u 0.6)
Vo2 out2 0 pwl(0 0 10u 0.6)
Vo3 out3 0 pwl(0 0 10u 0.6)
Cl0 out0 0 1p
Cl1 out1 0 1p
Cl2 out2 0 1p
Cl3 out3 0 1p

* Gear keeps trapezoidal ringing out of the held outputs.
.options method=gear

Vrep rep 0 {vref}
Xrep rep 0 akb_rset

.control
set wr_vecnames
set wr_singlescale
save i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) i(vrep)
tran 20n 60u 0 50n
wrdata power_up.txt i(vo0) i(vo1) i(vo2) i(vo3) i(vrep) i(vdd)
.endc
.end
