akabiastree clock: CLK at 50 MHz for 1 us with code 5 held, EN high, then EN low

.include ip/akb_core.spice
.include ip/akb_analog.spice
.include ip/akabiastree.spice

Vdd vdd 0 {vdd}
Vtap tap 0 {vref}
Rsrc tap vref 10k

* EN falls at 32 us and rises at 52 us, with LOAD low around both edges
Ven en_drive 0 pwl(0 {vdd} 32u {vdd} 32.002u 0 52u 0 52.002u {vdd})
Ren en_drive en 1k

* register inputs through 200 Ohm with 2 ns edges: reset released at 0.5 us,
* the arming edge at 1 us and the load of code 5 at 1.5 us
Vrst rst_drive 0 pwl(0 0 0.5u 0 0.502u {vdd})
Rrst rst_drive rst_n 200
Vload load_drive 0 pwl(0 0 1.4u 0 1.402u {vdd} 1.6u {vdd} 1.602u 0)
Rload load_drive load 200
Vcode0 code0_drive 0 {vdd}
Rcode0 code0_drive code0 200
Vcode1 code1_drive 0 0
Rcode1 code1_drive code1 200
Vcode2 code2_drive 0 {vdd}
Rcode2 code2_drive code2 200
Vcode3 code3_drive 0 0
Rcode3 code3_drive code3 200

* CLK is the sum of three sources: the two loading edges, then 50 pulses
* from 30 us with EN high and 50 from 45 us with EN low
Vclk_load clk_load 0 pulse(0 {vdd} 1u 2n 2n 8n 0.5u 2)
Vclk_on clk_on clk_load pulse(0 {vdd} 30u 2n 2n 8n 20n 50)
Vclk_off clk_drive clk_on pulse(0 {vdd} 45u 2n 2n 8n 20n 50)
Rclk clk_drive clk 200

Xdut vref en vdd vdd vdd vdd clk rst_n load code0 code1 code2 code3 out0 out1 out2 out3 vdd 0 akabiastree

Vo0 out0 0 0.6
Vo1 out1 0 0.6
Vo2 out2 0 0.6
Vo3 out3 0 0.6
Cl0 out0 0 1p
Cl1 out1 0 1p
Cl2 out2 0 1p
Cl3 out3 0 1p

* The flip-flops lose their state on a 2 ns edge at the default reltol.
.options method=gear reltol=1e-4

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(en) v(clk) i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) v(code0) v(code1) v(code2) v(code3)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
tran 1n 60u 0 50n
wrdata clock.txt v(vdd) v(en) v(clk) i(vdd) i(vo0) i(vo1) i(vo2) i(vo3) v(code0) v(code1) v(code2) v(code3)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(xdut.sel8) v(xdut.sel9) v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
.endc
.end
