# Cascode row redrawn with its straps outside the fingers

Note 045 left psrr_1m and psrr_peak missed at ss_cold, and traced the largest
single term to the cascode row: GC0 to OUT0 and GC0 to D0 at about 20 fF
each. The whole IP on the extracted leaves read 5.72 %/V at 1 MHz and
23.2 %/V peak at ss_cold before this change (`signoff sim
signoff/akabiastree.toml psrr --corner ss_cold`, run
build/runs/base_psrr_ss_cold).

## What the coupling was

A Magic extraction of one cascode fold on its own showed 0.94 fF between
each gate finger and each of its two neighbouring strips. Over the 16
fingers that is 15 fF of gate to drain, so three quarters of GC0 to OUT0 came
from the device generator's own strips. Half of each 0.94 fF is the metal1
that the generator lays along the strip beside the poly, the other half is
the li under it. The rest came from the metal2 straps that crossed all the
fingers and from the drain strips ending 0.2 um from the gate rail.

## The new drawing

Each cascode is still two folds of eight fingers, but the folds are drawn
with their gate contacts at one end only and face each other across the
n-tap stripe, so both gate rails sit in the middle of the row. The sources
(D) leave the fingers in metal1 at the outer edge of each fold and join on a
metal1 strap there. The drains (OUT) carry no metal1 at all (the generator's
`viasrc 0`): their li strips run on past the source strap to a drain strap
further out. No strap crosses a finger. D leaves on a metal3 trunk right of
the cascode and OUT (MIN for the master) on one left of it, in the gap
between lanes, so the D trunks from the array moved there too.

The first draw shorted WELL to MIN in LVS: the WELL drop at the right end of
the cascode well landed on the metal3 of lane 3's MIN resistor terminal,
which the new trunk room had moved under it. The well now ends 1.5 um further
right.

## Result

| Coupling (fF) | Before | After |
|---|---|---|
| GC0 to OUT0 | 20.4 | 10.6 |
| D0 to OUT0 | 7.5 | 3.6 |
| OUT0 to WELL | 4.9 | 8.1 |

| Corner | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|
| ss_cold | 5.43 | 22.1 | 52.4 |
| tt | 3.73 | 19.1 | 52.9 |
| ff_hot | 2.36 | 17.4 | 43.5 |
| fs_hot_lowv | 2.21 | 17.3 | 45.7 |
| ss_cold_rlow | 1.86 | 18.2 | 34.2 |

Figures in %/V from `signoff sim signoff/akabiastree.toml psrr --corner C`
on the extracted leaves (runs build/runs/v1_psrr_C). The 100 MHz figure
dropped by a third at every corner, but the two pending rows still miss at
ss_cold. DRC is clean in both decks, LVS matches, and the box grew to
56,330 um2 from 55,345, for the trunk room beside each cascode.

## Where the rest comes from

We reran the ss_cold deck by hand on copies of its extracted netlist with
some of the mirror's wiring capacitors removed (design runs in
build/explore, not sign-off runs). Without any wiring capacitor it reads 4.41
and 17.7 %/V, so the mirror's wiring still costs 1.0 %/V at 1 MHz and
4.4 %/V at the peak.

| Removed (fF) | psrr_1m | psrr_peak |
|---|---|---|
| nothing | 5.43 | 22.1 |
| GC0 to OUT0 (10.6) | 5.04 | 21.2 |
| D0 to GU0 (19.8) | 4.95 | 20.7 |
| DM to GU0 (10.0) | 5.23 | 21.2 |
| OUT0 to WELL (8.1) | 5.21 | 21.5 |
| D0 to DM (14.5) | 5.42 | 21.5 |
| D0 to VDD (31.1) | 5.34 | 21.3 |

D0 to GU0 and DM to GU0 are the same in every lane. About 8 fF of each comes
from the row's D and DM straps running over the poly of every unit gate in
the row, and 8 fF of D0 to GU0 from the units' own drain strips. The
attempts that follow are notes 181 to 183.
