akabiastree standby: supply current with EN low at its operating point, lanes enabled and then disabled

.include ip/akb_core.spice
.include ip/akb_analog.spice

Vdd vdd 0 {vdd}
Vtap tap 0 {vref}
Rsrc tap vref 10k
Ven en 0 0
Vlanes lanes 0 {vdd}

Xcode8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 akb_code8
Xdut vref en lanes lanes lanes lanes sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out0 out1 out2 out3 vdd 0 akb_analog

Vo0 out0 0 0.6
Vo1 out1 0 0.6
Vo2 out2 0 0.6
Vo3 out3 0 0.6

* gmin well below the switches' leakage, so that a node left between two off
* devices shows up instead of being held by the simulator
.options gmin=1e-14

.control
op
let idd_lanes_on = -i(vdd) * 1e6
echo "idd_standby_on_ua = $&idd_lanes_on"
alter vlanes dc = 0
op
let idd_lanes_off = -i(vdd) * 1e6
echo "idd_standby_off_ua = $&idd_lanes_off"
.endc
.end
