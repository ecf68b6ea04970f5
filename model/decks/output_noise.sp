akabiastree output current noise
.include {header}
.include {netlist}
.include {core}
.include {analog}

* supply and reference tap
* The noise input source must carry an AC value: without one ngspice drops
* the analysis with a mere warning, and only the missing plot shows it.
Vdd vdd 0 {vdd}
Vtap tap 0 {vref} ac 1
Rsrc tap vref 10k

Ven en_drive 0 {vdd}
Ren en_drive en 1k
Xcode8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd 0 akb_code8
Xdut vref en vdd vdd vdd vdd sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 out0 out1 out2 out3 vdd 0 akb_analog

* output holds
Vo0 out0 0 0.6
Vo1 out1 0 0.6
Vo2 out2 0 0.6
Vo3 out3 0 0.6

* OUT0 current as a voltage, 1 V/A
* .noise can only report a node voltage. Hsense reads the 0.6 V holding
* source and drives a node of its own, so the IP sees the dc bench's circuit.
Hsense sense 0 Vo0 1

.control
set wr_vecnames
set wr_singlescale
op
let out0_current = i(vo0)
print out0_current
noise v(sense) Vtap dec 20 1 1g
setplot noise1
wrdata output_noise.txt onoise_spectrum
.endc
.end
