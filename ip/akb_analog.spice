* akb_analog: the reference with its loop closed, trim taps on SEL0 to SEL15

* The loop closes here: SENSE drives INN. The loop bench breaks it by
* instancing akb_core directly.
.subckt akb_analog VREF EN LANE_EN0 LANE_EN1 LANE_EN2 LANE_EN3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 OUT0 OUT1 OUT2 OUT3 VDD VSS
Xcore VREF SENSE SENSE VR EN LANE_EN0 LANE_EN1 LANE_EN2 LANE_EN3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 OUT0 OUT1 OUT2 OUT3 VDD VSS akb_core
.ends akb_analog
