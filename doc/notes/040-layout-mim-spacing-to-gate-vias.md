# MIM capacitors too close to the gate trunks' metal3

The first draw of the lane capacitors put the via3 that brings each
capacitor's top plate (metal4) down to its GU or GC trunk 0.8 um above the
capacitor's metal3 bottom plate, and ended the trunk there. LVS matched, but
`signoff run signoff/akb_mirror.toml --only drc,lvs` (drawn layout) failed
DRC in both decks. KLayout reported 25 capm.2b_a errors (bottom plate to
other metal3 under 1.2 um) and Magic 122 capm.11 errors (MIM to unrelated
metal3 under 1.34 um), all at the ends of the trunks and at the well
capacitor's WELL via.

A MIM's bottom plate keeps a wider space to foreign metal3 than plain metal3
does. The capacitors now start 1.6 um below the via3 row, which gives 1.44 um
from the trunk ends to the plate and about 1.6 um to the MIM edge, and the
same run is clean in both decks.
