* akb_rtrim: tapped res_high_po string, sixteen taps onto SENSE

.subckt akb_rtrim P SENSE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VSS
* main body
* w = 1.41 as in akb_rset for matching; l sets R_8 = 15.0 kOhm at tt, 27 C
XRbody T15 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=61.625

* tap chain, tap 0 on P and tap 15 on the body's top
* Fifteen equal steps of 75 Ohm make the section 1.12 kOhm, 7.5% of R_8, for
* 0.5% of current a code. The chain is the whole section, with no long units
* beside it, because the pair's gate then sees only the steps above the tap
* (0.6 kOhm at tap 8), and the supply current that the gate couples in turns
* into an error on that resistance.
* Each step is fourteen 1.41/3.34 units in parallel. The units' contact heads
* are then 16 Ohm of a step, so R_8 stays on the replica over corner and temperature.
XRtap0_0 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_1 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_2 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_3 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_4 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_5 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_6 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_7 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_8 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_9 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_10 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_11 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_12 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap0_13 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap1_0 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_1 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_2 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_3 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_4 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_5 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_6 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_7 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_8 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_9 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_10 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_11 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_12 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap1_13 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap2_0 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_1 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_2 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_3 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_4 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_5 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_6 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_7 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_8 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_9 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_10 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_11 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_12 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap2_13 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap3_0 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_1 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_2 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_3 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_4 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_5 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_6 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_7 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_8 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_9 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_10 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_11 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_12 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap3_13 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap4_0 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_1 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_2 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_3 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_4 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_5 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_6 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_7 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_8 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_9 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_10 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_11 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_12 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap4_13 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap5_0 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_1 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_2 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_3 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_4 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_5 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_6 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_7 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_8 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_9 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_10 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_11 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_12 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap5_13 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap6_0 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_1 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_2 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_3 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_4 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_5 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_6 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_7 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_8 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_9 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_10 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_11 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_12 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap6_13 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap7_0 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_1 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_2 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_3 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_4 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_5 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_6 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_7 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_8 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_9 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_10 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_11 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_12 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap7_13 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap8_0 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_1 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_2 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_3 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_4 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_5 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_6 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_7 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_8 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_9 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_10 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_11 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_12 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap8_13 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap9_0 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_1 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_2 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_3 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_4 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_5 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_6 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_7 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_8 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_9 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_10 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_11 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_12 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap9_13 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap10_0 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_1 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_2 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_3 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_4 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_5 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_6 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_7 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_8 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_9 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_10 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_11 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_12 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap10_13 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap11_0 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_1 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_2 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_3 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_4 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_5 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_6 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_7 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_8 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_9 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_10 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_11 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_12 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap11_13 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap12_0 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_1 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_2 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_3 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_4 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_5 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_6 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_7 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_8 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_9 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_10 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_11 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_12 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap12_13 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap13_0 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_1 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_2 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_3 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_4 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_5 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_6 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_7 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_8 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_9 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_10 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_11 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_12 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap13_13 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

XRtap14_0 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_1 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_2 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_3 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_4 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_5 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_6 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_7 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_8 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_9 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_10 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_11 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_12 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34
XRtap14_13 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=3.34

* tap switches
* They carry only the op-amp's gate current. At 6/0.15 R_on is 0.16 kOhm at tt;
* wider ones gain nothing, because the selected gate couples the supply into SENSE.
XMsw0 P SEL0 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw1 T1 SEL1 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw2 T2 SEL2 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw3 T3 SEL3 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw4 T4 SEL4 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw5 T5 SEL5 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw6 T6 SEL6 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw7 T7 SEL7 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw8 T8 SEL8 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw9 T9 SEL9 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw10 T10 SEL10 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw11 T11 SEL11 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw12 T12 SEL12 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw13 T13 SEL13 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw14 T14 SEL14 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMsw15 T15 SEL15 SENSE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire load estimate
Cw_SENSE SENSE VSS 20f
.ends akb_rtrim
