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

* register inputs through 200 Ohm with 2 ns edges: held in reset through the
* ramp, released at 12 us, the arming edge at 13 us and a load of code 8, the
* reset code, at 14 us
Vrst rst_drive 0 pwl(0 0 12u 0 12.002u {vdd})
Rrst rst_drive rst_n 200
Vclk clk_drive 0 pulse(0 {vdd} 13u 2n 2n 8n 1u 2)
Rclk clk_drive clk 200
Vload load_drive 0 pwl(0 0 13.9u 0 13.902u {vdd} 14.1u {vdd} 14.102u 0)
Rload load_drive load 200
Vcode0 code0_drive 0 0
Rcode0 code0_drive code0 200
Vcode1 code1_drive 0 0
Rcode1 code1_drive code1 200
Vcode2 code2_drive 0 0
Rcode2 code2_drive code2 200
Vcode3 code3_drive 0 pwl(0 0 10u {vdd})
Rcode3 code3_drive code3 200

Xdut vref en vdd vdd vdd vdd clk rst_n load code0 code1 code2 code3 out0 out1 out2 out3 vdd 0 akabiastree

Vo0 out0 0 pwl(0 0 10u 0.6)
Vo1 out1 0 pwl(0 0 10u 0.6)
Vo2 out2 0 pwl(0 0 10u 0.6)
Vo3 out3 0 pwl(0 0 10u 0.6)
Cl0 out0 0 1p
Cl1 out1 0 1p
Cl2 out2 0 1p
Cl3 out3 0 1p

* Gear keeps trapezoidal ringing out of the held outputs. The flip-flops
* lose their state on a 2 ns edge at the default reltol.
.options method=gear reltol=1e-4

Vrep rep 0 {vref}
Xrep rep 0 akb_rset

.control
set wr_vecnames
set wr_singlescale
save v(vdd) i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) i(vrep)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
tran 20n 60u 0 50n
wrdata power_up.txt i(vo0) i(vo1) i(vo2) i(vo3) i(vrep) i(vdd) v(vdd)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
.endc
.end
