# Attempt: VSS plates between the drain straps and the unit gates

Moving all of D0 to GU0 and DM to GU0 onto VSS in the ss_cold
deck (by hand, on the extracted netlist of note 180) gave 4.13 %/V at 1 MHz
and 18.1 %/V peak, and onto VDD 4.81 and 20.6. So we drew a metal1 plate on
VSS over every unit's gate between its strips, under the D and DM straps,
tied to a VSS strap on track 9 of every row and a metal3 trunk from the bias
column's NMOS ring.

DRC and LVS were clean, but the supply rows got much worse: 10.1 %/V at
1 MHz and 27.2 %/V peak at ss_cold (`signoff sim signoff/akabiastree.toml
psrr --corner ss_cold`, run build/runs/v2_psrr_ss_cold), and 7.29 and
22.2 at tt. The plate is closer to the unit gates than the straps were, so
it put 64 fF from every GU to VSS and 178 fF from MIN to VSS. The unit gates
must follow VDD, and a few tens of fF to VSS against their 5.7 pF to VDD
moves V_SG by about 1% of the supply. Taking MIN, DM and D0's new VSS
capacitance back out by hand still left 9.3 and 27.2 %/V, which is the GU
part. A plate on VDD instead (by hand, the same capacitors moved to VDD) gave
5.36 and 23.8 %/V, worse at the peak than no plate, as note 045 found for
its metal1 bands. The plates were taken out.
