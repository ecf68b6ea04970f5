* akb_follower: source follower that forces VR onto the resistor

.subckt akb_follower G D S VSS
* weak inversion at 24 uA keeps V_DSAT near 0.1 V for headroom under MIN at ss_cold_rlow; L = 1 for output resistance
XMfol D G S VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=2.9 pd=24.6 ps=24.6
.ends akb_follower
