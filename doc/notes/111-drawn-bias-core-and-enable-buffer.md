# Drawn bias core and enable buffer

The bias core (`layout/akb_bias.tcl`) and the enable buffer
(`layout/akb_enable.tcl`) are drawn with the kit's device generators, as the
other leaves are. Each has a configuration of kind analog with one row on the
block alone.

## Bias core

The NMOS row reads X K K R K K X S from left to right: the four K units sit
two on each side of XMref, so their centroid is the reference's, with a
dummy at each end and the start-up sense last. Every unit has its source on
the left strip and its drain on the right, and four metal2 tracks run along
the row (VBP, VS, VSS, VBN). The injector and the two NMOS power-down
switches sit right of the sense, turned by 90 degrees so that their strips
land on the tracks directly.

Rs (res_high_po 1.41/76) is a single strip, so the schematic keeps it
unfolded. It lies flat under the row between two dummy strips, in the same
substrate ring, with a tap line between it and the row. Its left head is VS
and comes up to the K sources in metal3. Rs sets the block's width (about
80 um), so the two 20 um pull-ups lie end to end in the n-well above, beside
the PMOS mirror (X M1 M2 X) and the VBP power-down switch. SU rises in
metal3 from the sense's drain straight onto the second pull-up's strip.

The schematic gained the dummies that the layout draws (two K-row units on
VSS, two mirror units on VDD, two resistor strips on VSS), and its wire-load
capacitors are gone, because the extracted netlist carries its own. Device
names are unchanged, and the context lines of the `no_startup` and
`startup_hold_left_out` patches were renewed so that they still apply
cleanly.

## Enable buffer

The two inverters stand side by side, their NMOS in a substrate ring and
their PMOS in an n-well ring above it. Each gate leaves its contact row on
metal1 for a metal2 line that crosses both rings, and each pair of drains is
joined in metal2. EN, ENA and ENB are labelled on these metal2 lines between
the rings.

## Results

From `signoff run signoff/akb_bias.toml` and `signoff run
signoff/akb_enable.toml`, both SIGNOFF PASS with DRC clean in KLayout and
Magic and LVS matched:

| Corner | bias_alone_startup | Core current, on (uA) | enable_switch_point |
|---|---|---|---|
| tt | 1.000 | 10.49 | 0.411 |
| ss_cold | 1.000 | 6.85 | 0.385 |
| ss_cold_rlow | 1.000 | 10.57 | 0.385 |
| ff_hot | 1.000 | 15.96 | 0.432 |
| fs_hot_lowv | 1.000 | 15.64 | 0.453 |

The limits are 0.99 to 1.01 for the start-up ratio and 0.35 to 0.65 of VDD
for the switching point. The core current is both branches, from the bias
bench's operating point. At tt it equals the schematic's (10.49 uA), because
an operating point sees no extracted capacitance. The switching point reads
0.385 to 0.453 on the extracted buffer.

| Block | Bounding box (um) | Area (um2) |
|---|---|---|
| akb_bias | 86.16 x 25.58 | 2204 |
| akb_enable | 7.54 x 13.09 | 99 |

## Layout fault

`tests/faults/no_startup_drawn.patch` leaves the injector's drain strap out
of the layout script. The akb_bias configuration lists it with `fails =
"lvs"`, and the run above catches it: the injector's drain is left on a net
of its own, so VBP lacks one nfet_01v8 source/drain. The schematic fault
`no_startup`, run on the bias bench with `--schematic` at tt, brings the
start-up ratio down to 2.6e-5.
