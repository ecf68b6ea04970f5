# First cut of the isolation RCs misses the isolation and 10 MHz rows

The first cut (commit 5b72023: 80 um res_high_po of w = 0.69 with 20 by 20 um
MIM on GU0..GU3 and GC0..GC3, and 200 um with 50 by 50 um on the well) met
the 1 kHz, 1 MHz and 100 MHz supply rows but missed two others (`signoff sim
signoff/akabiastree.toml isolation psrr --schematic`, five corners).

| Corner | peak_pct | s1m_pct_v | peak_pct_v | s100m_pct_v |
|---|---|---|---|---|
| tt | 2.55 | 1.26 | 22.8 | 28.2 |
| ss_cold | 1.91 | 2.89 | 24.9 | 35.9 |
| ss_cold_rlow | 2.08 | 2.44 | 20.4 | 23.9 |
| ff_hot | 3.29 | 0.72 | 20.9 | 21.2 |
| fs_hot_lowv | 3.52 | 0.35 | 21.2 | 22.8 |

Isolation failed at the reconnection of OUT0. With OUT0 at VDD its cascode
sits in triode, so its gate-drain capacitance is large, and the 1.2 to 1.4 V
fall of OUT0 kicked GC0 by 350 to 845 mV. Through the 80 um resistor this
reached VBC (112 to 236 mV) and the other cascode gates (86 to 183 mV). The
shared well also fell by 78 to 173 mV within the first 10 ns, through the
channel of OUT0's cascode, and moved the other cascodes at once. The other
lanes' gates GU1..GU3 moved 3.4 mV at most.

The 10 MHz row failed because MIN swings 0.23 to 0.25 V against VDD there,
and a 0.8 pF plus 6 pF gate filter behind 37 kOhm still let 15 to 18 mV
through to GU0. The output units' drain D0 was also 0.44 to 0.46 V away from
VDD, because GC0 followed VBC rather than VDD. Note 032 has the sizes that
were tried.
