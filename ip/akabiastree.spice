* akabiastree: resistor-tracking current reference, four 20 uA outputs, four-bit trim

.subckt akabiastree VREF EN LANE_EN0 LANE_EN1 LANE_EN2 LANE_EN3 CLK RST_N LOAD CODE0 CODE1 CODE2 CODE3 OUT0 OUT1 OUT2 OUT3 VDD VSS
Xtrim CLK RST_N EN LOAD CODE0 CODE1 CODE2 CODE3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD VSS akb_trim
Xanalog VREF EN LANE_EN0 LANE_EN1 LANE_EN2 LANE_EN3
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ OUT0 OUT1 OUT2 OUT3 VDD VSS akb_analog
.ends akabiastree
