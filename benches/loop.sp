akabiastree loop: return ratio at the SENSE to INN junction, voltage and current injection, trim codes 8, 0 and 15

.include ip/akb_core.spice

Vdd vdd 0 {vdd}
Vtap tap 0 {vref}
Rsrc tap vref 10k

* enable, high through its driver's resistance
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* trim code 8 first; the control block moves it to 0 and 15
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vsel5 sel5 0 0
Vsel6 sel6 0 0
Vsel7 sel7 0 0
Vsel8 sel8 0 {vdd}
Vsel9 sel9 0 0
Vsel10 sel10 0 0
Vsel11 sel11 0 0
Vsel12 sel12 0 0
Vsel13 sel13 0 0
Vsel14 sel14 0 0
Vsel15 sel15 0 0

Xcore vref inn sense vr en vdd vdd vdd vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out0 out1 out2 out3 vdd 0 akb_core

* The loop stays closed at DC and SENSE keeps the INN gate as its load. Two
* runs, one through the series source and one through the shunt current, give
* the return ratio without the loading error of a single injection.
Vinject inn sense dc 0 ac 1
Iinject 0 sense dc 0 ac 0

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
save v(sense) v(inn) i(vinject) v(vdd)
op
let high = v(vdd)
set high = $&high

* code 8
ac dec 40 1 1g
wrdata loop_voltage.txt v(sense) v(inn)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 1g
wrdata loop_current.txt i(vinject)
alter @iinject[acmag] = 0
alter @vinject[acmag] = 1

* code 0
alter vsel8 dc = 0
alter vsel0 dc = $high
ac dec 40 1 1g
wrdata loop_voltage0.txt v(sense) v(inn)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 1g
wrdata loop_current0.txt i(vinject)
alter @iinject[acmag] = 0
alter @vinject[acmag] = 1

* code 15
alter vsel0 dc = 0
alter vsel15 dc = $high
ac dec 40 1 1g
wrdata loop_voltage15.txt v(sense) v(inn)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 1g
wrdata loop_current15.txt i(vinject)
.endc
.end
