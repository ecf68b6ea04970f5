# The master's sigma read from MIN took in the cascode bias

The first cut of the model's mirror copies took the master's error from each
copy's MIN voltage times the units' gm/I, and each output's own error as its
copy error plus that. At tt (`signoff sim signoff/akabiastree.toml model
--corner tt --schematic -j 1`, 40 copies) it read one output's own sigma as
0.193%, where the spread of the four outputs within each copy gave 0.166%.
MIN also moves with VBC, whose diode (1.05/2) spreads by several mV, and the
outputs follow VBC through their cascodes, so that part of MIN never reaches
the copy error. The slope of the copies' mean copy error against MIN was
-4.6/V, not the -6.2/V of gm/I.

The model now reads the output's own sigma from the spread within each copy
and the master's from the spread of the copies' means (0.166% and 0.149% at
tt), and MIN serves only to catch a copy at a false operating point.
