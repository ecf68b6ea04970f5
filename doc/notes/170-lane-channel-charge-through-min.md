# Switching a lane moves the other outputs through its channel charge

The first cut of the lane switches followed the plan: a strap switch in the
units' source of every branch, a cascode bias of its own a lane, and the
strap switch's gate SW_k slewed over about 4 us by a starved inverter into
a 20 by 20 um MIM capacitor. It met the off-lane, return and supply rows, but
the other outputs moved far more than 2% when a lane switched (`signoff sim
signoff/akabiastree.toml lanes --corner ... --schematic`, commit 1288622).

| Corner | peak, one lane | late, one lane | peak, three lanes | late, three lanes |
|---|---|---|---|---|
| tt | 2.96% | 0.32% | 9.19% | 0.80% |
| ff_hot | 4.03% | 0.19% | 12.5% | 0.48% |
| fs_hot_lowv | 3.84% | 0.69% | 12.0% | 1.75% |

The slew does not set how fast the lane turns. When SW_k crosses the window
where one strap finger can no longer carry its share, the strap's drain S_k
falls by 0.3 to 0.5 V in a few hundred ns whatever the slope of SW_k, because
GU_k follows S_k through the units' gate-source capacitance and keeps them on
until the switch has nothing left. The units' channel charge, about 1 pC at
tt, then has to come through R_gu from MIN. The master's diode takes it,
so every other output moves by the injected current over I_ref: 1 uA for
1 us is 5% at 20 uA. A slower slew cannot help enough either. Three lanes
give about 2.9 pC, and holding them to 2% (0.4 uA) needs 7 us, while the
late rows want the other outputs settled to 0.1% 5 us after the edge.

The charge has to be given back on GU_k at the moment the units take it.
Attempts, all on the schematic, worst figures of the row at the corner named:

| Attempt | tt: peak one / three | fs_hot_lowv: peak one / three | Missed |
|---|---|---|---|
| MIM from SW_k to GU_k, 13 by 13 um | 1.77 / 5.45% | 3.04 / 9.46% | three lanes everywhere, fs one lane |
| the same, 15 by 15 um, slew limiters copied from MIN and NC | 1.20 / 3.60% | 2.48 / 7.58% | three lanes |
| the same, 18 by 18 um | 1.12 / 3.52% | 1.89 / 5.74% | three lanes, return overshoot 11% at tt |
| a detector on SW_k, MIM 15 by 15 um from its output | 0.52 / 1.55% | 2.03 / 6.33% | fs, return overshoot 25% at ss_cold |
| the detector into 10 dummy units on GU_k | 0.32 / 0.93% | 0.53 / 1.61% | late, three lanes, 0.104% at ff_hot |
| the detector into 11 dummy units | 0.30 / 0.84% | 0.51 / 1.50% | start-up at ss_cold (note 172) |

A MIM capacitor from SW_k gives its charge over the whole slew, which
misses the short turn. Timed by a detector it does better, but the charge it
should give moves with the corner: 15 by 15 um is short at fs_hot_lowv and
already overshoots the returning lane by 25% at ss_cold, and 18 by 18 um
from SW_k overshoots it by 11% at tt while fs_hot_lowv is still at 5.7%.

Fix: DET_k is one strap finger against 3/64 of I_ref from the copy sink,
so it flips where the strap finger can no longer carry about its share.
Through an inverter, COMP_k then drives the source and drain of eleven
dummy units on GU_k, the units' own device at the units' own V_SG when on,
so their channel charge tracks the units' at every corner. They are on while
the lane is off and off while it is on. The slew limiters copy I_ref (lvt
1/4 from MIN and NC), and SW_k's MIM is 11 by 11 um, for 1 to 1.3 us from
10 to 90%: a slower SW_k leaves the return a step against a longer turn
(20 by 20 um gave 2.2% for three lanes at fs_hot_lowv).

The strap switches first had fingers of 5/0.5, which took 2.4 mV at tt from
the master's and outputs' room. They now have 10/0.5 (1.2 mV), and SW_k's
MIM went from 16 by 16 to 11 by 11 um for the same slew. That also took
three lanes at fs_hot_lowv from 1.93 to 1.80%.

The outputs' matching sigma at ss_cold reads 0.333% on the schematic (dc
bench, 50 samples), against 0.280% before the lane devices, and 0.331% with
the 5 um fingers, so it does not come from the strap's drop. The limit is
0.6%. The cause is not known yet. Note that the mismatch draws of the 50
samples also differ once devices are added.

Final figures, five corners (`signoff sim signoff/akabiastree.toml lanes
--corner ... --schematic`, commit 0d572d2):

| Corner | peak, one | late, one | peak, three | late, three | off lane | back in | overshoot | supply drop |
|---|---|---|---|---|---|---|---|---|
| tt | 0.56% | 0.0073% | 1.57% | 0.021% | 0.30 nA | 1.63 us | 0% | 1.24 |
| ss_cold | 0.53% | 0.0037% | 1.51% | 0.011% | 0.23 nA | 1.64 us | 0% | 1.23 |
| ss_cold_rlow | 0.61% | 0.00090% | 1.75% | 0.0028% | 0.22 nA | 1.29 us | 0% | 1.23 |
| ff_hot | 0.56% | 0.020% | 1.60% | 0.060% | 0.43 nA | 1.61 us | 0% | 1.24 |
| fs_hot_lowv | 0.64% | 0.016% | 1.80% | 0.049% | 0.41 nA | 1.62 us | 0% | 1.23 |

Three lanes at fs_hot_lowv keep 10% of margin, and the lanes bench has not
been run with mismatch between the dummy and the units.
