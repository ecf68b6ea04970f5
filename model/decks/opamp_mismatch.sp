akb_opamp alone, seeded mismatch copies in unity feedback
* The seed goes ahead of the header because ngspice keeps the first seed option.
.option seed={seed}
.include {header}
.include {netlist}
.options klu
* the kit's mismatch on, over the header's nominal setting
.param MC_MM_SWITCH=1

* One copy: INN follows OUT less the level, so the output sits where the IP
* needs it (V_REF plus the follower's V_GS) and INN - INP is the offset there.
* VBP comes from a source at its nominal value, so that every copy draws only
* its own devices.
.subckt opamp_copy INP INN OUT VBP LEVEL VDD VSS
Xopamp INP INN OUT VBP VDD VSS VSS akb_opamp
Efeedback INN LEVEL OUT VSS 1
.ends opamp_copy

Vdd vdd 0 {vdd}
Vinp inp 0 {vref}
Vbp vbp 0 {vbp}
Vlevel level 0 {level}

{copies}

.control
set numdgt=12
echo seed = $rndseed
op
{prints}
.endc
.end
