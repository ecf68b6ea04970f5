# Lane disturbance and supply path of the mirror before the isolation RCs

Before the isolation RCs every output's unit gates sat on MIN, every cascode
gate on VBC, and the cascodes' well on VDD (the mirror of commit f8a6b41).
That mirror was run in a scratch copy, with ENA and ENB added as unused
ports and the other blocks as in commit 5b72023, through the isolation and
psrr benches at the five corners on the schematic (`signoff sim
signoff/akabiastree.toml isolation psrr --schematic`, plus design copies of
the two decks that also save the inner nodes). The copy was not committed.

| Corner | peak_pct | late_pct | s1k_pct_v | s1m_pct_v | peak_pct_v | s100m_pct_v |
|---|---|---|---|---|---|---|
| tt | 13.05 | 0.00002 | 0.082 | 15.9 | 58.1 | 75.2 |
| ss_cold | 8.91 | 0.000005 | 0.116 | 23.6 | 69.0 | 103 |
| ss_cold_rlow | 6.46 | 0.000001 | 0.084 | 16.9 | 56.9 | 83.8 |
| ff_hot | 11.86 | 0.00002 | 0.066 | 10.5 | 49.0 | 53.7 |
| fs_hot_lowv | 12.28 | 0.00004 | 0.074 | 11.2 | 51.6 | 67.1 |

VBC carried the lane disturbance. When OUT0 was disconnected it rose to VDD,
and its cascode's gate capacitance pushed VBC up by 85 to 151 mV. The other
lanes' unit drains (D1) followed by 67 to 119 mV, and their currents fell by
5.7 to 7.8%. Reconnection was worse: VBC fell by 181 to 325 mV, D1 by 146 to
262 mV, and the other lanes rose by 6.5 to 13.1% within 17 to 46 ns. MIN
moved 3 to 21 mV, which adds to this because OUT0's own units had their gates
on MIN. The loop did not take part (VR and VG moved less than 0.2 mV), and
the currents were back within 0.0001% 5 us after each edge. Shorting and
releasing OUT0 moved the other lanes by less than 0.14%, because its output
only falls by about 0.6 V and its cascode stays in saturation.

The supply reached the outputs through the reference current itself. Above
the loop's bandwidth VR follows the supply (57 to 69 mV at 1 MHz, 145 to
190 mV at 10 MHz), so the follower's current swings by up to 20% at 1 MHz,
and the master passes that swing to every output gate through MIN (24 to
33 mV from VDD at 1 MHz, 53 to 57 mV at 10 MHz). The sensitivity therefore
peaked at the top of the band, at 10 MHz, at every corner. At 100 MHz the
outputs' own drain junctions to the well (on VDD here) add their current.
