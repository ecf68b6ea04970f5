# Lane devices drawn above the array

The drawn mirror had none of the lane devices (note 173), so its LVS could
not match the schematic and every whole-IP bench stopped at it. They are now
drawn, and the mirror's own configuration passes DRC in both decks and LVS.

## Floor plan

The units' sources no longer go to VDD, so every unit row carries its
branch's source strap. The output's S_k takes track 1 between the dummies at
the row ends, which keep short VDD straps of their own, and the master's SM
(SC in the copy row) takes track 10, under MIN. Both keep the 1.2 um from the
drain straps that note 045 asked for. S_k moves when its lane switches, so it
lies beside its own gate strap rather than MIN (note 187). Each source strap
ends on a metal3 trunk that rises past the top of the array to its strap
switch. S2 and S3 rise between DM and the GU2 capacitor, because their
straps end before the dummies at the row ends, and jog to their switches in
metal2 on free tracks of the top dummy row.

Everything new sits in a band above the array, from the bottom up:

| Band | Contents |
|---|---|
| strap row | the six strap switches, each over its own source trunk, VDD strips down onto the array ring, and the four 11 by 11 um slew capacitors between the metal3 lines |
| source and drain channel | metal2 tracks |
| logic row | HOLDB inverter, then each lane's PMOS and NMOS side by side, gates up and sources and drains down; the detector and its inverter meet between the two |
| gate channel | metal2 tracks |
| dummy rows | the four 11-unit dummies, two a row, gates on a metal1 bar at the top, COMP_k on one at the bottom |

A net that is both a gate and a source or drain changes channel on a metal3
riser. GU_k reaches its dummy by running its trunk on up from the array,
MIN and NC come up on theirs, HOLD comes from the bias column in metal2
under the well capacitor, ENA rises from its channel line on the left, and
VSS comes up from the well capacitor's bottom plate.
VBC_k runs down from the logic to the lane's cascode gate resistor on a
metal3 line between the lane's GU and S trunks (x + 8 um from the cascode's
centre), and joins the resistor in metal2 above its heads. The master's VBC
line in the channel now feeds only the master's cascode. LANE_EN0 to
LANE_EN3 are metal3 pins on the top edge, over the dummies.

No VSS plate lies over the array, the cascode row or any GU or GC line:
the only new plates are the slew capacitors, which sit in the strap row and
keep 1.2 um from every metal3 line. The lane's small logic is not beside its RC under the cascodes,
as was asked. The lanes there are as wide as their GC capacitors, and the
logic drives SW_k and the dummy on GU_k, which are both at the array, so
only VBC_k makes the long run.

The GU resistors are drawn at 165 um, as in the schematic. The drawing still
had 250 um.

## What failed on the way

The first draw shorted ENA to VDD in LVS (`signoff run
signoff/akb_mirror.toml --only drc,lvs`, drawing not committed). ENA's riser
ran 0.8 um left of the channel's ports and through the bottom plate of the
GU0 capacitor, which is on VDD and reaches 3.6 um past the array's ring. It
now runs 3.3 um left of the ports, 1.4 um clear of that plate.

The same run found metal2 notches in both decks where the via pads stood out
of the 0.3 um channel tracks, and a metal3 area error on each lane's VBC_k
resistor terminal, which had lost its drop to the channel. The tracks are
now 0.4 um wide, and the terminal ends in metal2.

## Result

| Check | Result |
|---|---|
| DRC, KLayout and Magic | clean |
| LVS | match |
| Box | 283.8 by 231.3 um (65,620 um2), 32% more than the 49,559 um2 without the lane devices |
