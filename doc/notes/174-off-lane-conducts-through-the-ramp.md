# A lane held off from the start conducted through the supply ramp

With LANE_EN1 tied low from the start, OUT1 carried up to 3.9 uA at 8.8 us
of the 10 us supply ramp at tt, and fell to zero by 9.5 us, while the other
outputs started (a scratch copy of the power_up deck with LANE_EN1 on VSS,
run with `signoff sim` on a configuration in `build/` that adds it as a
bench, schematic, commit b5abb01).

Every node starts at 0 V, so SW1 starts low and the strap switch is on. The
slew's pull-up limiter copies I_ref from MIN, and MIN sits near VDD until
the follower pulls it, so nothing lifts SW1 until the loop has started. A
weak pull-up that needs no bias (four pfet_01v8 of 0.42/8 in series from
VDD) only brought the peak down to 1.34 uA, because it lags the ramp.

Fix: while HOLD is high, which covers the supply ramp and EN low, HOLDB
turns on a pfet_01v8 of 1/0.5 beside each lane's pull-up limiter, so an off
lane's SW_k follows VDD at once. HOLD falls when the copy branch conducts,
and from then on the slew is the limiters' alone. OUT1 now peaks at 68 nA in
the same run and carries 0.1 nA once settled. A lane that is on is not
touched, because its LANE_EN keeps XMslew_p off.
