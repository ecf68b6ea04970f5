akb_rset noise against 4kTR
.include {header}
.include {netlist}

* 20 uA into the reference resistor
Ibias 0 p 20u ac 1
Xrset p 0 akb_rset

.control
set wr_vecnames
set wr_singlescale
noise v(p) Ibias dec 5 100 100k
setplot noise1
wrdata resistor_noise.txt onoise_spectrum
ac dec 5 100 100k
let impedance = mag(v(p))
wrdata resistor_impedance.txt impedance
.endc
.end
