# Tap switch's lower gate contact under the metal1 area

The first draw of the trim string matched in LVS but failed DRC: KLayout's
m1.6 (16 places) and Magic's met1.6 (48 places) found metal1 under the
0.083 um2 minimum, once for each tap switch at x = 34.33 um. The kit's nfet
generator puts a gate contact at both ends of the finger, and the lower one
is a bare pad that nothing wires to. The switch is now drawn with its upper
contact alone (`botc 0`), which is the one that SEL reaches, and `signoff run
signoff/akb_rtrim.toml` is DRC clean in both decks.
