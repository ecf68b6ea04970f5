# Output rows in the unit array, and what is left of the supply rows

Note 044 found that the twelve row-long metal2 straps of the unit array
coupled the lanes (D0 to GU1 44 fF, D0 to each other drain about 3 fF) and
each output's drain to its own gate strap (150 fF). A track order alone could
not fix both, so the array was redrawn.

## The redrawn array

Each output now has a pair of rows of its own, point-symmetric about the
array centre, with eight of its units in each and two master units beside
them. The three copy units sit in the middle row among dummies, so the inner
array is 9 rows of 10 units (was 7 of 12), still framed by dummies. Every unit
keeps a point-symmetric partner of the same device, except the odd copy unit,
whose partner is a dummy, as before.

| Row (top first) | Units |
|---|---|
| 1 and 9 | output 0, 2 master |
| 2 and 8 | output 1, 2 master |
| 3 and 7 | output 2, 2 master |
| 4 and 6 | output 3, 2 master |
| 5 | 3 copy, 7 dummy |

A row carries only its own output's straps (GU, D) and the master's (MIN, DM),
so no drain strap of one output runs over or beside any unit of another.
N-tap stripes sit between rows 1 and 2, 2 and 3, 3 and 4 and the same below
the middle, which also keeps the gate contact rows of neighbouring outputs
apart. The straps use fixed tracks: GU lowest (its riser from the bottom
contact row crosses nothing), then VDD with the sources, the drain with two
empty tracks to each side, DM, and MIN at the top. In the channel under the
cascodes a VDD line now runs between neighbouring OUT lines, tied to the
array ring by a metal3 riser left of the cascode well.

The narrower array broke two things that the old width had hidden. The
cascode fold count came from the array width, and at 12 columns the script
picked four folds, which LVS did not match, so a fold count now also fits
when the cascode fits in its lane, which the lane capacitors make 34.6 um
wide anyway (two folds, as before). The bias PMOS ring no longer met the
array ring, which left the lane capacitors' bottom plates off VDD (LVS), so a
metal1 link joins the two rings.

## Attempts

All figures are from the whole IP with the mirror extracted from
build/layout/akb_mirror.gds (`signoff sim signoff/akabiastree.toml BENCH
--corner C`, capacitance only), isolation at ff_hot and psrr at ss_cold.
Couplings are from `signoff extract signoff/akb_mirror.toml akb_mirror`, in
fF. "Other lanes" is D0's total to every net of outputs 1 to 3.

| Layout | D0-GU0 | D0 to other lanes | D0-VDD | DM-VDD | MIN-VDD | isolation_peak | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|---|---|---|---|---|---|
| Note 044 | 150 | 66 | 30 | 25 | 119 | 5.07% | 6.68 | 23.5 | 85 |
| 1: output rows, every free track VDD | 14.7 | 1.6 | 98 | 299 | 345 | 1.29% | 5.14 | 26.5 | 92 |
| 2: output rows, empty tracks round the drain | 18.5 | 2.0 | 35 | 35 | 169 | 1.60% | 5.37 | 22.9 | 74 |
| 3: as 2, metal1 VDD bands over the gates under D, DM and MIN | 16.0 | 1.8 | 53 | 101 | 279 | 1.47% | 5.32 | 23.7 | 78 |
| 4: as 3, bands under MIN and GU only | 18.7 | 2.0 | 36 | 40 | 244 | not run | 5.41 | 23.1 | 76 |
| 5: as 2, straps cut back to their own trunks | 17.1 | 1.9 | 35 | 34 | 169 | 1.60% | 5.41 | 22.9 | 74 |

Attempt 1 first failed DRC, because via1 pads on neighbouring VDD tracks,
0.52 um apart, broke metal1 spacing. Its figures are from the version with
neighbouring VDD tracks merged into one strap. Attempt 5 also put psrr_peak
at tt over the limit (20.04 %/V against 19.93 for layout 2), so layout 2 is
the one committed. It is the simplest of the five and has the lowest peak.

## Layout 2 at every corner

| Corner | isolation_peak | isolation_late | psrr_1k | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|---|---|---|
| tt | 1.40% | 0.0029% | 0.077 | 3.71 | 19.93 | 74.7 |
| ss_cold | 0.87% | 0.0042% | 0.101 | 5.37 | 22.87 | 74.0 |
| ss_cold_rlow | 0.95% | 0.0042% | 0.070 | 1.77 | 18.90 | 46.3 |
| ff_hot | 1.60% | 0.0034% | 0.062 | 2.38 | 18.23 | 63.6 |
| fs_hot_lowv | 1.43% | 0.0045% | 0.067 | 2.16 | 18.09 | 66.0 |
| Limit | 2% | 0.1% | 0.2 | 5 | 20 | 50 (stretch) |

The psrr figures are in %/V. Isolation is met at every corner. D0's coupling
to the other lanes fell from 66 fF to 2 fF, and OUT0 to OUT1 from 1.3 fF to
under 0.1 fF. The bounding box is 257.0 by 215.3 um (55345 um2), against
257.0 by 193.5 um (49740 um2) before, because the array is 9 rows of units
instead of 7 and has four more tap stripes. `signoff run
signoff/akb_mirror.toml` ends in SIGNOFF PASS on layout 2: DRC clean in both
decks, LVS matched with every unit a device of its own, the drain fault caught
by LVS, and mirror_compliance at worst 0.051% (fs_hot_lowv, limit 1%).

## What still misses

psrr_1m and psrr_peak at ss_cold stay over their limits, and psrr_100m at
four corners. We looked for the cause with design runs of the psrr deck
(ss_cold, by hand on copies of the extracted netlist of layout 4, with
ngspice's `ngbehavior=hsa` and `ng_nomodcheck`), removing one group of wiring
capacitors at a time. Those runs are not sign-off runs.

| Removed | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|
| nothing | 5.41 | 23.1 | 75.5 |
| every wiring capacitor | 4.11 | 17.1 | 49.8 |
| GC0 to OUT0 (20.4 fF) | 4.67 | 20.8 | 41.1 |
| D0 to OUT0 (7.5 fF) | 5.40 | 23.3 | 58.9 |
| GU0 to D0 (18.7 fF) | 4.96 | 21.6 | 77.9 |
| D0 to VDD (36 fF) | 5.30 | 21.5 | 84.1 |
| D0 to VDD, D0 to DM, GU0 to DM | 5.15 | 20.2 | 85.4 |
| those three and GU0 to D0 | 4.69 | 18.8 | 90.4 |

The largest single term is GC0 to OUT0, in the cascode row, and it has not
changed since the first cut. GC0 to OUT0 and GC0 to D0 are equal (20.4 and
20.5 fF), as the cascode's 16 drain edges and 16 source edges are, so we
think both come from the cascode's own finger strips beside its gate poly.
Likewise the 15 to 19 fF of GU0 to D0 that no strap change moved would be
each unit's drain strip beside its own gate. Neither can be drawn away without
changing the devices. Even with every array coupling that the straps still
add removed, the peak stays over 20 %/V, so a further strap change will not
meet these rows. The next things to look at are whether the kit's device
models already carry this gate-edge fringe capacitance, which the extraction
then adds a second time, and the cascode row's own wiring (straps crossing the
fingers, GC and OUT risers).
