* akabiastree: resistor-tracking current reference, four 20 uA outputs

* The loop closes here: INN and VR are one net. The loop bench breaks it by
* instancing akb_core directly.
.subckt akabiastree VREF EN OUT0 OUT1 OUT2 OUT3 VDD VSS
Xcore VREF VR VR EN OUT0 OUT1 OUT2 OUT3 VDD VSS akb_core
.ends akabiastree
