akabiastree isolation: OUT0 disconnected, reconnected, shorted and released, the other lanes watched

.include ip/akb_core.spice
.include ip/akb_analog.spice

* supply, tap and enable ramp together
Vdd vdd 0 pwl(0 0 10u {vdd})
Vtap tap 0 pwl(0 0 10u {vref})
Rsrc tap vref 10k
Ven en_drive 0 pwl(0 0 10u {vdd})
Ren en_drive en 1k

* trim at its reset code
Xcode8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 akb_code8
Xdut vref en vdd vdd vdd vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out0 out1 out2 out3 vdd 0 akb_analog

Cl0 out0 0 1p
Cl1 out1 0 1p
Cl2 out2 0 1p
Cl3 out3 0 1p

* lane inputs
.include benches/lane.sp

Xlane0 out0 m0 d0 on0 onb0 short0 vdd 0 lane
Vm0 m0 d0 0
Xlane1 out1 m1 d1 vdd 0 0 vdd 0 lane
Vm1 m1 d1 0
Xlane2 out2 m2 d2 vdd 0 0 vdd 0 lane
Vm2 m2 d2 0
Xlane3 out3 m3 d3 vdd 0 0 vdd 0 lane
Vm3 m3 d3 0

* OUT0's switches: 10 ns edges, 30 us apart from 60 us
* off at 60 us, on at 90 us, shorted at 120 us, released at 150 us
Von0 on0 0 pwl(0 0 10u {vdd} 60u {vdd} 60.01u 0 90u 0 90.01u {vdd})
Vonb0 onb0 0 pwl(0 0 60u 0 60.01u {vdd} 90u {vdd} 90.01u 0)
Vshort0 short0 0 pwl(0 0 120u 0 120.01u {vdd} 150u {vdd} 150.01u 0)

* Gear keeps trapezoidal ringing out of the lane currents.
.options method=gear

.control
set wr_vecnames
set wr_singlescale
save i(vm0) i(vm1) i(vm2) i(vm3) v(on0) v(short0) v(out0)
tran 10n 180u 0 20n
wrdata isolation.txt i(vm1) i(vm2) i(vm3) v(on0) v(short0) i(vm0) v(out0)
.endc
.end
