# Supply rows at the crossings (design review H2)

Design review H2 found the supply rows missed at crossings outside the
locked corners as well. With the drawing of note 184, the 1 MHz row still
missed at one of them: 5.07 %/V at fs, -40 C, 1.62 V, high R, against 5
(`signoff sim crossings/akabiastree_crossings.toml psrr --corner
fs_cold_lowv_rhigh`, run build/runs/v5x_psrr_fs_cold_lowv_rhigh), and read
4.93 at sf, -40 C, 1.62 V, high R. The peak row was met there, at 18.1 and
18.9 %/V.

By hand on those decks (build/explore), the GC capacitor and the well
resistor trade the two rows against each other: a larger GC capacitor lowers
both but raises the 100 MHz figure, and a shorter well resistor lowers the
1 MHz figure and raises the peak. We took 37 by 37 um for the GC capacitors
and 7 um for the well resistor, which keeps the locked corners' 100 MHz
figure under the 77 %/V of the design before note 180. This is a change of
the schematic's values only, in ip/gen_mirror.py and the layout script.

A first try at 7.5 um met the same rows, but the model bench then failed at
tt (`signoff sim signoff/akabiastree.toml model --corner tt`, run
build/runs/v6b_model_tt): the mirror deck's operating point with OUT0 held
at 0.65 V did not converge, through gmin stepping, source stepping and the
transient start alike. By hand, the same deck converged with the well
resistor at 7, 7.25, 7.4, 7.6, 7.75 and 8 um, so this is the deck's tight
tolerances (reltol 1e-7) meeting one netlist, not the circuit. At 7 um the
model bench runs at all five corners (model_agreement at most 0.00066%, at
fs_hot_lowv, runs build/runs/v7_model_C).

| Corner or crossing | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|
| ss_cold | 4.41 | 18.5 | 75.0 |
| tt | 3.09 | 16.2 | 75.6 |
| ff_hot | 1.94 | 15.0 | 65.1 |
| fs_hot_lowv | 1.89 | 15.0 | 66.9 |
| ss_cold_rlow | 1.42 | 15.3 | 53.1 |
| fs, -40 C, 1.62 V, high R | 4.78 | 18.2 | 78.3 |
| sf, -40 C, 1.62 V, high R | 4.67 | 19.1 | 72.6 |
| fs, -40 C, 1.98 V, high R | 4.43 | 17.1 | 77.8 |
| sf, -40 C, 1.98 V, high R | 4.35 | 18.0 | 71.9 |
| ss, -40 C, 1.98 V, high R | 4.09 | 17.4 | 74.3 |
| sf, 85 C, 1.62 V, high R | 4.51 | 16.4 | 108 |
| sf, 85 C, 1.98 V, high R | 4.18 | 15.6 | 107 |
| fs, 85 C, 1.62 V, high R | 4.48 | 15.2 | 104 |
| fs, 85 C, 1.98 V, high R | 4.18 | 14.5 | 103 |
| sf, -40 C, 1.62 V, low R | 1.45 | 17.5 | 39.3 |
| sf, -40 C, 1.98 V, low R | 1.26 | 16.5 | 38.4 |
| fs, -40 C, 1.62 V, low R | 1.59 | 17.2 | 45.9 |
| fs, -40 C, 1.98 V, low R | 1.46 | 16.1 | 45.3 |

Figures in %/V from `signoff sim signoff/akabiastree.toml psrr --corner C`
for the locked corners and `signoff sim crossings/akabiastree_crossings.toml
psrr --corner C` for the crossings (runs build/runs/v7_psrr_C and
v7x_psrr_C). These are the thirteen crossings where crossings/results.md
had a supply row missed; the other crossings were not run again, and
crossings/results.md itself was not remade. Both rows are met at all of
them, with 0.22 %/V to spare at 1 MHz and 0.86 %/V at the peak. The 100 MHz
figure is not a row at the crossings, and reads over 100 %/V at the hot,
high R ones.

## The other rows on this drawing

The larger lane capacitors slow the lanes' gates a little. Each row below
was run with `signoff sim signoff/akabiastree.toml BENCH --corner C` on this
drawing (runs build/runs/v6_BENCH_C and v7_BENCH_C) and on the drawing and schematic from
before note 180 (build/runs/base_BENCH_C), at the corner where it is worst.

| Row | Corner | Before note 180 | Now | Limit |
|---|---|---|---|---|
| startup | ss_cold | 14.7 us | 15.5 us | 20 us |
| enable_on_time | ss_cold | 6.27 us | 7.07 us | 20 us |
| enable_off_time | fs_hot_lowv | 1.13 us | 1.23 us | 5 us |
| isolation_peak | tt | 1.40% | 1.45% | 2% |
| isolation_late | tt | 0.0029% | 0.0104% | 0.1% |

isolation, power_up and enable ran at all five locked corners (isolation
peak at most 1.63% at ff_hot, late at most 0.0104% at tt), dc at tt,
ss_cold and fs_hot_lowv (matching sigma at most 0.33% at ss_cold), loop at
fs_hot_lowv (75.7 deg), step at ff_hot (1.6%) and compliance at fs_hot_lowv
and ss_cold_rlow (at most 0.051%), all met. `signoff run
signoff/akb_mirror.toml` ends in SIGNOFF PASS.
