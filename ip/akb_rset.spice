* akb_rset: reference resistor, 15 kOhm res_high_po

.subckt akb_rset P N
* kit width 1.41 um for matching; l trimmed so head plus body is 15.0 kOhm at tt, 27 C
XRset P N N sky130_fd_pr__res_high_po w=1.41 l=63.9
.ends akb_rset
