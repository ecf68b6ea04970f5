akb_rtrim alone: the resistance from each tap to VSS at the reference current
.include {header}
.include {netlist}
.options reltol=1e-7 abstol=1e-16 vntol=1e-10

* string fed its reference current, every tap switch off to start
Ifeed 0 p {feed}
Xtrim p sense s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 0 akb_rtrim
{selects}

* replica at V_REF
Vrep rep 0 {vref}
Xrep rep 0 akb_rset

.control
set numdgt=12
{codes}
.endc
.end
