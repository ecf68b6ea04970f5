akb_mirror alone, fed as in the IP
.include {header}
.include {netlist}
.options reltol=1e-7 abstol=1e-16 vntol=1e-10

Vdd vdd 0 {vdd}
Vena ena 0 {vdd}
Xmirror min out0 out1 out2 out3 vdd 0 ena vdd vdd vdd vdd akb_mirror

* feed as in the IP, servoed so that the resistor sits at vref
Vset set 0 {vref}
Eservo gate 0 set vr 1e6
Vfeed min drain 0
Xfollower gate drain vr 0 akb_follower
Xrset vr 0 akb_rset

* output holds
Vo0 out0 0 {hold}
Vo1 out1 0 {hold}
Vo2 out2 0 {hold}
Vo3 out3 0 {hold}

.control
set numdgt=12
op
let feed = i(vfeed)
let feed_vr = v(vr)
let feed_vset = v(set)
let feed_vg = v(gate)
let min_v = v(min)
let out0 = i(vo0)
let out1 = i(vo1)
let out2 = i(vo2)
let out3 = i(vo3)
print feed feed_vr feed_vset feed_vg min_v out0 out1 out2 out3

* each output stepped about its hold, printed at once because every op
* starts a plot of its own
alter vo0 = {low}
op
let out0_low = i(vo0)
print out0_low
alter vo0 = {high}
op
let out0_high = i(vo0)
print out0_high
alter vo0 = {hold}

alter vo1 = {low}
op
let out1_low = i(vo1)
print out1_low
alter vo1 = {high}
op
let out1_high = i(vo1)
print out1_high
alter vo1 = {hold}

alter vo2 = {low}
op
let out2_low = i(vo2)
print out2_low
alter vo2 = {high}
op
let out2_high = i(vo2)
print out2_high
alter vo2 = {hold}

alter vo3 = {low}
op
let out3_low = i(vo3)
print out3_low
alter vo3 = {high}
op
let out3_high = i(vo3)
print out3_high
alter vo3 = {hold}

* feed 1% up, for the units' gm/I and the follower's gm
alter vset = {vset_high}
op
let feed_high = i(vfeed)
let feed_vr_high = v(vr)
let feed_vg_high = v(gate)
let min_v_high = v(min)
print feed_high feed_vr_high feed_vg_high min_v_high
.endc
.end
