# Attempt: larger lane capacitors in the schematic

After notes 180 to 182 the drawing leaves 5.30 %/V at 1 MHz and 21.5 %/V
peak at ss_cold. The rest of the wiring cannot be drawn away, so this
attempt changes the mirror's schematic. No limit was changed.

## Why the schematic

We probed the mirror's nodes in the ss_cold psrr deck by hand (extracted
netlist of note 182, 1 V on VDD). The output's cascode gate GC0 is meant to
follow VDD through its 1.8 pF capacitor, so that the cascode holds D0, and
with it the units' V_SD, on the supply. It does not above 1 MHz: GC0 reads
0.96 of the supply at 1 MHz, 0.81 at 3 MHz and 0.74 at 10 MHz, and D0 0.94,
0.75 and 0.65. The cascode's own gate capacitance to D0 (W = 200 um,
L = 2.5 um, about 3 pF) is larger than the lane capacitor, and D0 is held
back by the well, which is still at those frequencies by design (R24). Every
wiring capacitor onto D0 or GC0 then carries part of the supply into the
output, which is why the layout's couplings weigh so much. A larger GC
capacitor pulls GC0 closer to the supply, and a larger GU capacitor does the
same for the unit gates against the drain straps above them.

By hand on the same deck (run build/explore/par):

| GC cap | GU cap | ss_cold 1 MHz | ss_cold peak | ss_cold 100 MHz | tt peak | tt 100 MHz |
|---|---|---|---|---|---|---|
| 30 by 30 um | 10 by 10 um | 5.30 | 21.5 | 58.1 | 18.6 | 58.8 |
| 34 by 34 um | 20 by 20 um | 4.86 | 19.2 | 70.0 | 16.7 | 70.5 |
| 36 by 36 um | 20 by 20 um | 4.65 | 18.7 | 76.1 | 16.2 | 76.3 |
| 38 by 38 um | 20 by 20 um | 4.46 | 18.2 | 81.7 | 15.8 | 81.6 |
| 36 by 36 um | 10 by 10 um | 4.59 | 19.4 | 78.5 | 16.8 | 78.1 |

A shorter well resistor helped the 1 MHz row and hurt the peak (4 um instead
of 8 um: 4.31 and 25.0 %/V), so it stays. The 100 MHz stretch row gets worse
with the GC capacitor, because GC0 then follows the supply at 100 MHz too and
pushes it through the cascode's gate-drain capacitance into the held output.
We take 36 by 36 um and 20 by 20 um, the smallest pair that leaves some
margin on both pending rows and keeps the 100 MHz figure near the 77 %/V of
the design before note 180. The RC time constants stay far below the
start-up time (about 0.1 us on GC and 0.7 us on GU).

## Result

ip/gen_mirror.py and the layout script take the new sizes, and the lanes
widen to fit the 36 um capacitors. DRC is clean in both decks, LVS matches,
and the box is 287.0 by 217.7 um (62,473 um2).

| Corner | psrr_1k | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|---|
| ss_cold | 0.101 | 4.64 | 18.8 | 79.8 |
| tt | 0.077 | 3.16 | 16.2 | 79.6 |
| ff_hot | 0.062 | 1.99 | 14.8 | 68.5 |
| fs_hot_lowv | 0.068 | 1.82 | 14.7 | 70.3 |
| ss_cold_rlow | 0.070 | 1.61 | 15.3 | 57.5 |
| Limit | 0.2 | 5 | 20 | 50 (stretch) |

Figures in %/V from `signoff sim signoff/akabiastree.toml psrr --corner C`
(runs build/runs/v4_psrr_C). Both rows are met at every locked corner, with
0.36 and 1.2 %/V to spare at ss_cold. The 100 MHz stretch row reads
79.8 %/V, 2.5 more than before note 180. The other rows that the lane
capacitors touch, each at the corner where it was worst:

| Row | Corner | Before | Now | Limit |
|---|---|---|---|---|
| isolation_peak | ff_hot | 1.60% | 1.66% | 2% |
| isolation_peak | tt | | 1.46% | 2% |
| isolation_late | tt | | 0.0100% | 0.1% |
| accuracy (dc.err_pct) | tt | | 0.053% | 1.5% |
| matching (dc.d_pct, sigma) | tt | | 0.21% | 0.6% |
| startup | ss_cold | 14.7 us | 15.5 us | 20 us |
| enable_on_time | ss_cold | 6.3 us | 7.1 us | 20 us |
| phase_margin | fs_hot_lowv | 75.7 deg | 75.7 deg | 55 deg |
| step | ff_hot | 1.6% | 1.6% | 13% |

Before is the README's figure from the last CI run, where it names that
corner. The new figures are `signoff sim signoff/akabiastree.toml BENCH
--corner C` runs (build/runs/v4_BENCH_C), one bench at one corner each, not
a full sign-off run. The crossings outside the locked corners (design review H2) were not
run.
