* akb_code8: the trim's reset code 8, held by the kit's tie cells

.subckt akb_code8 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 VDD VSS
* one tie cell a line, as synthesis places them; the unused output of each is left open
Xtie0 VSS VSS VDD VDD HI0 SEL0 sky130_fd_sc_hd__conb_1
Xtie1 VSS VSS VDD VDD HI1 SEL1 sky130_fd_sc_hd__conb_1
Xtie2 VSS VSS VDD VDD HI2 SEL2 sky130_fd_sc_hd__conb_1
Xtie3 VSS VSS VDD VDD HI3 SEL3 sky130_fd_sc_hd__conb_1
Xtie4 VSS VSS VDD VDD HI4 SEL4 sky130_fd_sc_hd__conb_1
Xtie5 VSS VSS VDD VDD HI5 SEL5 sky130_fd_sc_hd__conb_1
Xtie6 VSS VSS VDD VDD HI6 SEL6 sky130_fd_sc_hd__conb_1
Xtie7 VSS VSS VDD VDD HI7 SEL7 sky130_fd_sc_hd__conb_1
Xtie8 VSS VSS VDD VDD SEL8 LO8 sky130_fd_sc_hd__conb_1
Xtie9 VSS VSS VDD VDD HI9 SEL9 sky130_fd_sc_hd__conb_1
Xtie10 VSS VSS VDD VDD HI10 SEL10 sky130_fd_sc_hd__conb_1
Xtie11 VSS VSS VDD VDD HI11 SEL11 sky130_fd_sc_hd__conb_1
Xtie12 VSS VSS VDD VDD HI12 SEL12 sky130_fd_sc_hd__conb_1
Xtie13 VSS VSS VDD VDD HI13 SEL13 sky130_fd_sc_hd__conb_1
Xtie14 VSS VSS VDD VDD HI14 SEL14 sky130_fd_sc_hd__conb_1
Xtie15 VSS VSS VDD VDD HI15 SEL15 sky130_fd_sc_hd__conb_1
.ends akb_code8
