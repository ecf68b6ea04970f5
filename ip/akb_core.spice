* akb_core: the reference loop with its feedback open between SENSE and INN

.subckt akb_core VREF INN SENSE VR EN LANE_EN0 LANE_EN1 LANE_EN2 LANE_EN3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 OUT0 OUT1 OUT2 OUT3 VDD VSS
Xenable EN ENA ENB VDD VSS akb_enable
Xbias VBP VDD VSS ENA ENB akb_bias
Xopamp VREF INN VG VBP VDD VSS ENB akb_opamp
Xfollower VG MIN VR VSS akb_follower
Xrtrim VR SENSE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VSS akb_rtrim
Xmirror MIN OUT0 OUT1 OUT2 OUT3 VDD VSS ENA LANE_EN0 LANE_EN1 LANE_EN2 LANE_EN3 akb_mirror
.ends akb_core
