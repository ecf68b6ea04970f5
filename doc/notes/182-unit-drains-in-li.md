# Attempt: unit drains in li, and the cascode drain strap in metal1

The units' own drain strips gave 8 fF of each lane's D to GU (note 180). A
Magic extraction of one unit showed 0.49 fF from its gate to its drain strip,
and 0.26 fF with the strip in li only. The unit cell is now drawn with
`viadrn 0`, and a contact and a metal1 pad are added where the drain's via1
lands on its track. The cascodes' drain strap moved from li to a metal1 strap
over one contact on each drain strip, which was meant to take OUT0 off the
well.

| Coupling (fF) | Note 180 | This drawing |
|---|---|---|
| D0 to GU0 | 19.8 | 15.9 |
| D0 to VDD | 31.1 | 24.9 |
| GC0 to OUT0 | 10.6 | 10.0 |
| OUT0 to WELL | 8.1 | 7.7 |
| D0 to OUT0 | 3.6 | 5.1 |

| Corner | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|
| ss_cold | 5.30 | 21.5 | 58.1 |
| tt | 3.63 | 18.6 | 58.8 |
| ff_hot | 2.29 | 17.0 | 49.1 |
| fs_hot_lowv | 2.14 | 16.8 | 51.3 |
| ss_cold_rlow | 1.77 | 17.7 | 39.2 |

Figures in %/V from `signoff sim signoff/akabiastree.toml psrr --corner C`
(runs build/runs/v3_psrr_C). Both rows moved the right way but still miss at
ss_cold. The metal1 drain strap sits 0.8 um from the source strap, which
raised D0 to OUT0 and the 100 MHz figure. A narrow li drain strap instead
(run build/runs/v3b_psrr_ss_cold) read 5.31, 21.5 and 55.6 %/V, and the
metal1 strap 0.6 um further out (v3c) 5.33, 21.6 and 56.4 %/V. We kept the
metal1 strap at 0.8 um, which is best on the two pending rows and drops no
voltage at the cascode's drain.

What is left of the wiring (D and DM straps over the unit gates, and the
cascode's li strips beside its own gate) cannot be drawn away without
changing the devices, so the last attempt is in the schematic (note 183).
