akabiastree psrr: 1 V of AC on VDD, outputs held at 0.6 V

.include ip/akb_core.spice
.include ip/akb_analog.spice

Vdd vdd 0 dc {vdd} ac 1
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

* replica resistor at V = vref, to show that the core is on
Vrep rep 0 {vref}
Xrep rep 0 akb_rset

.control
set wr_vecnames
set wr_singlescale
save i(vo0) i(vrep)
op
wrdata psrr_op.txt i(vo0) i(vrep)
ac dec 20 10 100meg
wrdata psrr_ac.txt i(vo0)
.endc
.end
