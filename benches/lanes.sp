akabiastree lanes: LANE_EN1 switched off and on, then lanes 1 to 3 together, OUT0 always on

.include ip/akb_core.spice
.include ip/akb_analog.spice

* supply, tap, enable and lane enables ramp together
Vdd vdd 0 pwl(0 0 10u {vdd})
Vtap tap 0 pwl(0 0 10u {vref})
Rsrc tap vref 10k
Ven en_drive 0 pwl(0 0 10u {vdd})
Ren en_drive en 1k
Vlane0 lane0_drive 0 pwl(0 0 10u {vdd})
Rlane0 lane0_drive lane_en0 1k

* LANE_EN1 off at 60 us and on at 110 us, then LANE_EN1 to LANE_EN3 off at
* 160 us and on at 210 us, 10 ns edges
Vlane1 lane1_drive 0 pwl(0 0 10u {vdd} 60u {vdd} 60.01u 0 110u 0 110.01u {vdd} 160u {vdd} 160.01u 0 210u 0 210.01u {vdd})
Rlane1 lane1_drive lane_en1 1k
Vlane23 lane23_drive 0 pwl(0 0 10u {vdd} 160u {vdd} 160.01u 0 210u 0 210.01u {vdd})
Rlane2 lane23_drive lane_en2 1k
Rlane3 lane23_drive lane_en3 1k

* trim at its reset code
Xcode8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 akb_code8
Xdut vref en lane_en0 lane_en1 lane_en2 lane_en3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out0 out1 out2 out3 vdd 0 akb_analog

* outputs held at 0.6 V; an off lane's output pulled to VSS for 20 us, from
* 20 us after its LANE_EN falls
Vo0 out0 0 pwl(0 0 10u 0.6)
Vo1 out1 0 pwl(0 0 10u 0.6 80u 0.6 80.01u 0 100u 0 100.01u 0.6 180u 0.6 180.01u 0 200u 0 200.01u 0.6)
Vo2 out2 0 pwl(0 0 10u 0.6 180u 0.6 180.01u 0 200u 0 200.01u 0.6)
Vo3 out3 0 pwl(0 0 10u 0.6 180u 0.6 180.01u 0 200u 0 200.01u 0.6)
Cl0 out0 0 1p
Cl1 out1 0 1p
Cl2 out2 0 1p
Cl3 out3 0 1p

* Gear keeps trapezoidal ringing out of the held outputs.
.options method=gear

.control
set wr_vecnames
set wr_singlescale
save v(lane_en1) v(lane_en2) v(out1) i(vdd) i(vo0) i(vo1) i(vo2) i(vo3)
tran 10n 260u 0 20n
wrdata lanes.txt v(lane_en1) v(lane_en2) v(out1) i(vo0) i(vo1) i(vo2) i(vo3) i(vdd)
.endc
.end
