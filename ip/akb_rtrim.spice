* akb_rtrim: tapped res_high_po string, sixteen taps onto SENSE

.subckt akb_rtrim P SENSE SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VSS
* main body
* w = 1.41 as in akb_rset for matching; l sets R_8 = 15.0 kOhm at tt, 27 C
XRbody T15 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=61.625

* top section, T15 to P
* Four long units in parallel with the tap chain make 1.10 kOhm, 7.5% of R_8,
* for 0.5% of current a code. Four long units in parallel put little contact
* head into R_8, which matters because head and body move apart with
* temperature and corner.
XRsec0 T15 P VSS sky130_fd_pr__res_high_po w=1.41 l=21.33
XRsec1 T15 P VSS sky130_fd_pr__res_high_po w=1.41 l=21.33
XRsec2 T15 P VSS sky130_fd_pr__res_high_po w=1.41 l=21.33
XRsec3 T15 P VSS sky130_fd_pr__res_high_po w=1.41 l=21.33

* tap chain, tap 0 on P and tap 15 at the section's foot
* Equal short units divide the section evenly. At 0.55 kOhm each the chain keeps
* the middle taps near 2 kOhm. The pair's gate hangs on the selected tap, and a
* higher tap resistance costs phase margin and lets the supply into INN.
XRtap0 T1 P VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap1 T2 T1 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap2 T3 T2 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap3 T4 T3 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap4 T5 T4 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap5 T6 T5 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap6 T7 T6 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap7 T8 T7 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap8 T9 T8 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap9 T10 T9 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap10 T11 T10 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap11 T12 T11 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap12 T13 T12 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap13 T14 T13 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2
XRtap14 T15 T14 VSS sky130_fd_pr__res_high_po w=1.41 l=1.2

* tap switches
* They carry only the op-amp's gate current. At 2/0.15 R_on stays under 1 kOhm
* and sixteen drains load SENSE with a few femtofarads.
XMsw0 P SEL0 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw1 T1 SEL1 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw2 T2 SEL2 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw3 T3 SEL3 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw4 T4 SEL4 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw5 T5 SEL5 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw6 T6 SEL6 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw7 T7 SEL7 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw8 T8 SEL8 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw9 T9 SEL9 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw10 T10 SEL10 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw11 T11 SEL11 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw12 T12 SEL12 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw13 T13 SEL13 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw14 T14 SEL14 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsw15 T15 SEL15 SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
Cw_SENSE SENSE VSS 20f
.ends akb_rtrim
