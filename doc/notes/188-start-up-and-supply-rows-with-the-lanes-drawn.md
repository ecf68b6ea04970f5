# Start-up and supply rows with the lane devices drawn

With the lane devices drawn (notes 186 and 187), the start-up from the supply
ramp at ss_cold settles in 14.88 us on the extracted leaves. The extracted
figure before the lane devices was 14.68 us, so the drawing costs 0.20 us.
The locked limit is 20 us, so the row is met, but the start-up has lost some
of the room that notes 172 and 183 kept for it.

A scratch copy of the whole IP's configuration that reads the mirror's
schematic and every other leaf's extracted netlist settles in 14.63 us, so
the 0.25 us come from the mirror's wiring, not from the lane devices
themselves. By hand on the ss_cold deck (design runs in build/explore, not
sign-off runs), taking out every wiring capacitor on GU0 to GU3 brings it
back to 14.63 us, so GU_k's wiring is the cause: its RC sets the start-up
(note 172), and the GU trunks now run on past the array to the dummies.

The GU resistors were not shortened. By hand, 159 um (26.5 um segments)
settles in 14.78 us, and 153 um, which would bring the start-up back to
about 14.68 us, takes three lanes' kick at fs_hot_lowv from 1.93% to 2.13%,
over its 2% limit (note 187).

The supply rows at ss_cold moved as well:

| Mirror | psrr_1k | psrr_1m | psrr_peak | psrr_100m (stretch) |
|---|---|---|---|---|
| drawn, before the lane devices (note 185) | 0.101 | 4.41 | 18.5 | 75.0 |
| schematic, with the lane devices | 0.099 | 3.42 | 15.5 | 66.1 |
| drawn, with the lane devices | 0.102 | 3.20 | 19.3 | 94.6 |
| Limit | 0.2 | 5 | 20 | 50 |

The locked rows are met, with 0.68 %/V to spare on the peak. The 100 MHz
stretch row, which was already missed, rose from 75.0 to 94.6 %/V. Its cause
in the drawing has not been looked for.

Figures from `signoff sim signoff/akabiastree.toml BENCH --corner ss_cold`
on the extracted leaves, commit 3016b8f (runs build/runs/d8_power_up_ss_cold
and build/runs/d8_psrr_ss_cold), and from the same benches on the scratch
configuration (runs build/runs/d8m_power_up_ss_cold and
build/runs/d8m_psrr_ss_cold). The other rows of these benches and those of
the isolation and enable benches at tt are met:

| Row | Corner | Figure | Limit |
|---|---|---|---|
| isolation_peak | tt | 1.40% | 2% |
| isolation_late | tt | 0.035% | 0.1% |
| enable_on_time | tt | 5.87 us | 20 us |
| enable_off_time | tt | 0.65 us | 5 us |
| enable_supply_off | tt | 0.28 uA | 1 uA |
| quiescent | ss_cold | 75.4 uA | 130 uA |

isolation_late reads 0.035% at tt against 0.0104% on the drawing of note 185.
