# The lanes' charge return slowed the start-up at ss_cold

With eleven dummy units on each GU_k (note 170) the start-up from the supply
ramp settled in 15.5 us at ss_cold on the schematic, against 14.3 us before
the lane switches (power_up bench, `signoff sim signoff/akabiastree.toml
power_up --corner ss_cold --schematic`). The locked limit is 20 us, and the
start-up must keep its room.

With the lane on, the dummy's source and drain sit at VSS and its gate on
GU_k, so the well under it is depleted and adds about 1 pF from GU_k to the
well. GU_k then follows MIN more slowly through its 118 kOhm. A scratch copy
of the run with the dummies taken out settled in 14.2 us. Leaving out
XCgu only gave 15.2 us.

Fix: the GU resistors went from 250 to 190 um (90 kOhm), which brings the
RC back to where it was. The start-up now settles in 14.4 us at ss_cold
(power_up, schematic, commits b5abb01 and 0d572d2). The shorter resistor lets more of a
lane's kick through to MIN, which the lane figures in note 170 include, and
the supply rows were run again at ss_cold and tt.
