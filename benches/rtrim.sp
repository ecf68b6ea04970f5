akb_rtrim alone: R_8 against the replica, and every code's current step

Vhigh high 0 {vdd}
Vref vref 0 {vref}

* Each string's top is servoed so that its selected tap sits at vref, as the
* loop holds it. R_k is then vref over the current into the top.

* code 8 under the name the post script reads for the reset code
Eservo_tie drive_tie 0 vref sense_tie 1e5
Vp_tie drive_tie p_tie 0
Xtrim_tie p_tie sense_tie 0 0 0 0 0 0 0 0 high 0 0 0 0 0 0 0 0 akb_rtrim

* every code
Eservo0 drive0 0 vref sense0 1e5
Vp0 drive0 p0 0
Xtrim0 p0 sense0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 akb_rtrim
Eservo1 drive1 0 vref sense1 1e5
Vp1 drive1 p1 0
Xtrim1 p1 sense1 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 akb_rtrim
Eservo2 drive2 0 vref sense2 1e5
Vp2 drive2 p2 0
Xtrim2 p2 sense2 0 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 akb_rtrim
Eservo3 drive3 0 vref sense3 1e5
Vp3 drive3 p3 0
Xtrim3 p3 sense3 0 0 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 akb_rtrim
Eservo4 drive4 0 vref sense4 1e5
Vp4 drive4 p4 0
Xtrim4 p4 sense4 0 0 0 0 high 0 0 0 0 0 0 0 0 0 0 0 0 akb_rtrim
Eservo5 drive5 0 vref sense5 1e5
Vp5 drive5 p5 0
Xtrim5 p5 sense5 0 0 0 0 0 high 0 0 0 0 0 0 0 0 0 0 0 akb_rtrim
Eservo6 drive6 0 vref sense6 1e5
Vp6 drive6 p6 0
Xtrim6 p6 sense6 0 0 0 0 0 0 high 0 0 0 0 0 0 0 0 0 0 akb_rtrim
Eservo7 drive7 0 vref sense7 1e5
Vp7 drive7 p7 0
Xtrim7 p7 sense7 0 0 0 0 0 0 0 high 0 0 0 0 0 0 0 0 0 akb_rtrim
Eservo8 drive8 0 vref sense8 1e5
Vp8 drive8 p8 0
Xtrim8 p8 sense8 0 0 0 0 0 0 0 0 high 0 0 0 0 0 0 0 0 akb_rtrim
Eservo9 drive9 0 vref sense9 1e5
Vp9 drive9 p9 0
Xtrim9 p9 sense9 0 0 0 0 0 0 0 0 0 high 0 0 0 0 0 0 0 akb_rtrim
Eservo10 drive10 0 vref sense10 1e5
Vp10 drive10 p10 0
Xtrim10 p10 sense10 0 0 0 0 0 0 0 0 0 0 high 0 0 0 0 0 0 akb_rtrim
Eservo11 drive11 0 vref sense11 1e5
Vp11 drive11 p11 0
Xtrim11 p11 sense11 0 0 0 0 0 0 0 0 0 0 0 high 0 0 0 0 0 akb_rtrim
Eservo12 drive12 0 vref sense12 1e5
Vp12 drive12 p12 0
Xtrim12 p12 sense12 0 0 0 0 0 0 0 0 0 0 0 0 high 0 0 0 0 akb_rtrim
Eservo13 drive13 0 vref sense13 1e5
Vp13 drive13 p13 0
Xtrim13 p13 sense13 0 0 0 0 0 0 0 0 0 0 0 0 0 high 0 0 0 akb_rtrim
Eservo14 drive14 0 vref sense14 1e5
Vp14 drive14 p14 0
Xtrim14 p14 sense14 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high 0 0 akb_rtrim
Eservo15 drive15 0 vref sense15 1e5
Vp15 drive15 p15 0
Xtrim15 p15 sense15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high 0 akb_rtrim

* replica: the kit resistor of akb_rset, at V = vref
Vrep rep 0 {vref}
XRrep rep 0 0 sky130_fd_pr__res_high_po w=1.41 l=63.9

.control
set wr_vecnames
set wr_singlescale
op
wrdata rtrim.txt i(vrep) v(vref) i(vp_tie) v(sense_tie) i(vp0) v(sense0) v(p0) i(vp1) v(sense1) v(p1) i(vp2) v(sense2) v(p2) i(vp3) v(sense3) v(p3) i(vp4) v(sense4) v(p4) i(vp5) v(sense5) v(p5) i(vp6) v(sense6) v(p6) i(vp7) v(sense7) v(p7) i(vp8) v(sense8) v(p8) i(vp9) v(sense9) v(p9) i(vp10) v(sense10) v(p10) i(vp11) v(sense11) v(p11) i(vp12) v(sense12) v(p12) i(vp13) v(sense13) v(p13) i(vp14) v(sense14) v(p14) i(vp15) v(sense15) v(p15)
.endc
.end
