akb_mirror alone, seeded mismatch copies fed the reference current
* The seed goes ahead of the header because ngspice keeps the first seed option.
.option seed={seed}
.include {header}
.include {netlist}
.options klu
* the kit's mismatch on, over the header's nominal setting
.param MC_MM_SWITCH=1

* One copy: an ideal feed into MIN and the outputs held at the same voltage
* through their own ammeters.
.subckt mirror_copy MIN OUT0 OUT1 OUT2 OUT3 HOLD VDD VSS
Xmirror MIN OUT0 OUT1 OUT2 OUT3 VDD VSS VDD VDD VDD VDD VDD akb_mirror
Ifeed MIN VSS {feed}
Vo0 OUT0 HOLD 0
Vo1 OUT1 HOLD 0
Vo2 OUT2 HOLD 0
Vo3 OUT3 HOLD 0
.ends mirror_copy

Vdd vdd 0 {vdd}
Vhold hold 0 {hold}

{copies}

.control
set numdgt=12
echo seed = $rndseed
op
{prints}
.endc
.end
