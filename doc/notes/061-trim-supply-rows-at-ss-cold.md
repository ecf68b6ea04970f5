# Supply rows at ss_cold with the trim in the loop

The supply rows psrr_1m and psrr_peak were already missed at ss_cold on the
extracted mirror (note 022). With akb_rtrim in the loop at code 8 they read
6.45 %/V at 1 MHz (5.37 before the trim) and 23.2 %/V peak (22.9), from
`signoff sim signoff/akabiastree.toml psrr --corner ss_cold`, extracted
mirror. At tt the same bench reads 4.68 %/V at 1 MHz (3.71) and 19.8 %/V peak
(19.9), so psrr_1m and psrr_peak are still met there.

The cause is the one found in note 060. The pair's gate capacitance couples
the supply from the op-amp's tail into INN, and INN now sits on a tap of
about 2 kOhm in place of VR. A lower tap resistance means shorter chain units
and more contact head in R_8, or more units in parallel. Units of 1.41/1.2
were the shortest tried. Nothing was changed in the op-amp or the mirror,
which belong to other parts of the work.

The figures in signoff/pending for these two rows are the ones before the
trim and need the new values once the whole configuration has been run.
