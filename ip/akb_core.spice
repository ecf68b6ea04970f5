* akb_core: the reference loop with its feedback input left open

.subckt akb_core VREF INN VR EN OUT0 OUT1 OUT2 OUT3 VDD VSS
Xenable EN ENA ENB VDD VSS akb_enable
Xbias VBP VDD VSS ENA ENB akb_bias
Xopamp VREF INN VG VBP VDD VSS ENB akb_opamp
Xfollower VG MIN VR VSS akb_follower
Xrset VR VSS akb_rset
Xmirror MIN OUT0 OUT1 OUT2 OUT3 VDD VSS ENA akb_mirror
.ends akb_core
