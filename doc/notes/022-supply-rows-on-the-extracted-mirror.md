# Supply rows missed on the extracted mirror

With the lane RCs sized on the schematic (note 032), the supply rows at
ss_cold had little margin: 4.21 %/V at 1 MHz against 5 and 16.97 %/V peak
against 20. The drawn mirror adds wiring capacitance, and the whole IP on the
extracted mirror read 6.68 and 23.5 %/V with the first drawing (note 044).
Redrawing the array so that each output has rows of its own (note 045) met
the isolation rows with margin and removed the straps' share of the supply
figures, but left 5.37 and 22.9 %/V at ss_cold. What remains is the cascode
row's own wiring: GC0 to OUT0 and GC0 to D0 are about 20 fF each. The cascode
gate follows VDD through its lane capacitor, which is what keeps the cascode's
V_SG steady, so that coupling injects the supply straight into the output.

One more idea was tried on the schematic only: the four cascode-gate
capacitors to VSS instead of VDD, so that the gate stays still. It made the
1 MHz figure 15.5 %/V and the peak 45.5 %/V at ss_cold (`signoff sim
signoff/akabiastree.toml psrr --corner ss_cold --schematic` on a scratch
copy), because the units' drains then follow the supply through the cascode.
The capacitors stay on VDD.

The rows psrr_1m and psrr_peak stay in signoff/pending with their best
figures. The next step is the cascode row's drawing: source and drain straps
outside the finger area and the gate rails away from the drain strips.
