akabiastree step: VREF stepped up and back down by 10 mV

.include ip/akb_core.spice
.include ip/akb_analog.spice

Vdd vdd 0 {vdd}
Vtap tap 0 pwl(0 {vref} 5u {vref} 5.01u {vref+0.01} 25u {vref+0.01} 25.01u {vref} 45u {vref})
Rsrc tap vref 10k

* enable, high through its driver's resistance
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* trim at its reset code
Xcode8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 akb_code8
Xdut vref en vdd vdd vdd vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out0 out1 out2 out3 vdd 0 akb_analog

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
save v(tap) v(xdut.vr)
tran 5n 45u 0 20n
let vr = v(xdut.vr)
wrdata step.txt v(tap) vr
.endc
.end
