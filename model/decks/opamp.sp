akb_opamp open loop, the follower's gate as its load
.include {header}
.include {netlist}
.options reltol=1e-7 abstol=1e-16 vntol=1e-10

Vdd vdd 0 {vdd}
Vena ena 0 {vdd}
Venb enb 0 0
Xbias vbp vdd 0 ena enb akb_bias
Vsupply vdd supply 0
Xopamp inp inn out vbp supply 0 enb akb_opamp

* the follower's gate as the load
Vdrain drain 0 {drain}
Xfollower out drain vr 0 akb_follower
Xrset vr 0 akb_rset

* An unbounded servo let ngspice settle with INN near -900 V and the output
* at ground, so INN moves at most 50 mV from INP.
Vinp inp 0 {vref}
Vtarget target 0 {target}
Bservo inn 0 V = v(inp) + 0.05 * tanh(2e4 * (v(out) - v(target)))

.control
set numdgt=12
op
let amp_out = v(out)
let amp_inn = v(inn)
let amp_supply = i(vsupply)
let amp_vbp = v(vbp)
print amp_out amp_inn amp_supply amp_vbp
alter vtarget = {low}
op
let amp_out_low = v(out)
let amp_inn_low = v(inn)
print amp_out_low amp_inn_low
alter vtarget = {high}
op
let amp_out_high = v(out)
let amp_inn_high = v(inn)
print amp_out_high amp_inn_high
.endc
.end
