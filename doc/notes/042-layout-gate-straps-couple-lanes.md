# Gate straps of neighbouring lanes coupled through the array

Each row of the unit array carries twelve metal2 straps at 0.52 um pitch, one
for each drain and gate net in the row, and each runs the width of the array
(about 170 um). In the first cut the gate straps GU0, GU1 and GU2 lay side by
side and GU3 beside MIN. The extracted netlist of the first cut (`signoff run
signoff/akb_mirror.toml --only drc,lvs,pex`, drawn layout, capacitance only)
had 158 fF from GU0 to GU1, 150 fF from GU1 to GU2, 137 fF from D0 to GU2
and 163 fF from MIN to GU3. Against the lane capacitor of about 0.8 pF
(20 by 20 um MIM), the first two pass a sixth of one lane's gate disturbance
straight to its neighbour, round the isolation resistors. LVS and DRC were
clean, so only the extracted capacitances showed it.

The straps were reordered so that each gate strap lies between its own
output's drain strap and a quiet net (MIN, NC, DM or VDD), and no drain strap
lies beside another output's. From bottom to top: GU0, D0, NC, GU1, D1, VDD,
D2, GU2, DM, GU3, D3, MIN. In the same run on the new order, the largest
gate-to-gate coupling between lanes is 27 fF (GU0 to GU2), the largest
between lanes at all 43 fF (D0 to GU1, second neighbours), and MIN couples
24 to 30 fF onto GU1 to GU3 and 75 fF onto GU0, which faces the MIN strap of
the next row across the gap between rows. We think most of the rest comes from
the gate contact rows of units stacked above one another, which the device
generator draws at both ends of every gate, but that was not checked.
