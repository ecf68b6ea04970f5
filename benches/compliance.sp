akabiastree compliance: each output swept 0.2 to 0.95 V, the others at 0.6 V

.include ip/akb_core.spice
.include ip/akb_analog.spice

Vdd vdd 0 {vdd}
Vtap tap 0 {vref}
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

.control
set wr_vecnames
set wr_singlescale
dc Vo0 0.2 0.95 0.01
wrdata compliance0.txt i(vo0)
dc Vo1 0.2 0.95 0.01
wrdata compliance1.txt i(vo1)
dc Vo2 0.2 0.95 0.01
wrdata compliance2.txt i(vo2)
dc Vo3 0.2 0.95 0.01
wrdata compliance3.txt i(vo3)
.endc
.end
