akb_opamp alone, open loop, the follower's gate as its load

Vdd vdd 0 {vdd}
Venb enb 0 0

* VBP from one bias unit at the core's 5 uA
XMbias vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ibias vbp 0 5u

Xdut inp inn out vbp vdd 0 enb akb_opamp

* follower and R_SET as in the IP, drain on the supply
XMfollower vdd out vr 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=2.9 pd=24.6 ps=24.6
XRset vr 0 0 sky130_fd_pr__res_high_po w=1.41 l=63.9

* INN is servoed until VR sits at its set point, and moves at most 50 mV
* from INP, so that the operating point cannot run off to a false one
Vinp inp 0 {vref}
Vstep set inp 0
Bservo inn 0 V = v(inp) + 0.05 * tanh(2e4 * (v(vr) - v(set)))

.options reltol=1e-7 abstol=1e-16 vntol=1e-10

.control
set numdgt=12
op
let out_mid = v(out)
let offset_mv = 1000 * (v(inn) - v(inp))

* two set points 3 mV apart at VR, a few mV apart at the output
alter vstep dc = -1.5e-3
op
let out_low = v(out)
let inn_low = v(inn)
alter vstep dc = 1.5e-3
op
let out_high = v(out)
let inn_high = v(inn)

* each op is a plot of its own
let gain_db = 20 * log10(abs((out_high - op2.out_low) / (inn_high - op2.inn_low)))
let step_mv = 1000 * (out_high - op2.out_low)
let out_v = op1.out_mid
let offset_mv = op1.offset_mv
print out_v step_mv offset_mv gain_db
.endc
.end
