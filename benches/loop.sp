akabiastree loop: return ratio at the VR to INN junction, voltage and current injection

.include ip/akb_core.spice

Vdd vdd 0 {vdd}
Vtap tap 0 {vref}
Rsrc tap vref 10k

* enable, high through its driver's resistance
Ven en_drive 0 {vdd}
Ren en_drive en 1k

Xcore vref inn vr en out0 out1 out2 out3 vdd 0 akb_core

* The loop stays closed at DC and VR keeps the INN gate as its load. Two runs,
* one through the series source and one through the shunt current, give the
* return ratio without the loading error of a single injection.
Vinject inn vr dc 0 ac 1
Iinject 0 vr dc 0 ac 0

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
save v(vr) v(inn) i(vinject)
ac dec 40 1 1g
wrdata loop_voltage.txt v(vr) v(inn)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 1g
wrdata loop_current.txt i(vinject)
.endc
.end
