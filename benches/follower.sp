akb_follower alone: drain headroom into 15 kOhm at vref

Vset set 0 {vref}
Vd d 0 {vref + 0.6}
Vg gate 0 0.8
Xdut gate d s 0 akb_follower
XRset s 0 0 sky130_fd_pr__res_high_po w=1.41 l=63.9

.control
* The least V_DS that the follower gets in the IP is V(MIN) - V(VR) =
* 0.641 - 0.312 = 0.329 V, at ss_cold_rlow in the datasheet's headroom table
* (schematic, make headroom). The margin is that less the knee found here.
set vds_ip = 0.329

* gate set so that S sits at vref with V_DS = 0.6 V, then held: a servo
* would keep the current up and hide the knee
dc Vg 0.3 1.6 0.001
meas dc vg_set find v(gate) when v(s)=v(set)
let top = v(set)[0] + 0.6
let bottom = v(set)[0]
set vg_set = $&vg_set
set top = $&top
set bottom = $&bottom
alter vg dc = $vg_set
dc Vd $top $bottom -0.001
let vds = v(d) - v(s)
let current = -i(vd)

* In saturation the current already falls about 3 %/V with V_DS (0.6% from
* 0.6 to 0.4 V), which the loop corrects through the gate, and 1% under the
* 0.6 V value alone came at 0.30 V at ss_cold_rlow. The knee is therefore taken
* 1% under the saturation line through V_DS = 0.6 and 0.45 V.
meas dc current_45 find current when vds=0.45
let slope = (current[0] - current_45) / (vds[0] - 0.45)
let line = current[0] + slope * (vds - vds[0])
let ratio = current / line
let flat = current / current[0]
meas dc knee_v find vds when ratio=0.99
meas dc flat_knee_v find vds when flat=0.99
let sat_slope_pct_v = 100 * slope / current[0]
let margin_mv = 1000 * ($vds_ip - knee_v)
echo "sat_slope_pct_v = $&sat_slope_pct_v"
echo "margin_mv = $&margin_mv"
.endc
.end
