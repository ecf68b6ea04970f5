akabiastree devices alone as diodes at their currents in the IP, for the V_GS spread of the kit's mismatch
* a mirror unit at 20 uA / 16, a pair device and a load device at half the 10 uA tail,
* and R_SET's res_high_po twice, as the IP's resistor and the dc bench's replica

Vdd vdd 0 {vdd}

Iunit unit 0 1.25u
XMunit unit unit vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=11.2 nf=1

Ipair pair 0 5u
XMpair pair pair vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=10 nf=1

Iload vdd load 5u
XMload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=80 l=10 nf=1

Iset 0 set 20u
XRset set 0 0 sky130_fd_pr__res_high_po w=1.41 l=63.9
Ireplica 0 replica 20u
XRreplica replica 0 0 sky130_fd_pr__res_high_po w=1.41 l=63.9

.control
op
let unit_vsg_mv = (v(vdd) - v(unit)) * 1000
let pair_vsg_mv = (v(vdd) - v(pair)) * 1000
let load_vgs_mv = v(load) * 1000
let resistor_pct = (v(set) / v(replica) - 1) * 100
print unit_vsg_mv pair_vsg_mv load_vgs_mv resistor_pct
.endc
.end
