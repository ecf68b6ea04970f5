# The lane detector floats with EN low

The review of the changed lane plan (design review R2) found that with EN
low both devices of each lane's detector are off: HOLDB pulls SW_k to VDD,
which turns the detector's PMOS off, and NC sits near VSS, which turns its
sink off. DET_k is then left between two off devices, and the inverter
behind it conducts wherever DET_k settles. The enable bench did not see it,
because its 20 us with EN low are far too short for DET_k to leave the state
that it had with the lane on.

A new bench, `standby`, takes the operating point with EN low and gmin at
1e-14, once with every LANE_EN high and once with every LANE_EN low. On the
mirror's schematic with the lane devices and the larger lane capacitors (a
scratch copy), it read 3.54 uA with the lanes disabled at sf, -40 C, 1.98 V,
low R, against the enable row's 1 uA, with DET0 at 0.645 V and the inverter
partly on (`signoff sim crossings/akabiastree_crossings.toml standby
--corner sf_cold_highv_rlow --schematic`). With the lanes enabled it read
0.39 uA, and at fs, 85 C, 1.98 V, low R both cases stayed under 0.55 uA.

Attempts, each on the extracted leaves:

| Fix | Standby at sf, -40 C, 1.98 V | Three lanes' peak at fs_hot_lowv |
|---|---|---|
| an NMOS from DET_k to VSS, gate HOLD | | not drawn: DET's metal1 line under the logic row would cross the new device's VSS strip, and LVS shorted DET to VSS |
| a PMOS of 10/0.5 in the inverter's pull-up, gate HOLD | 0.39 uA | 2.04%, over its 2% |
| the inverter made a NAND with HOLDB: 10/0.5 in series with its pull-down and 1/0.5 pulling COMP_k up | 0.39 uA | 1.94% |

The NAND stays. With EN low it holds COMP_k high, which is an off lane's own
state, and its wide series device leaves COMP_k's fall, which times the
charge return, almost as fast as before. Runs: `signoff sim
signoff/akabiastree.toml lanes --corner fs_hot_lowv` and `signoff sim
crossings/akabiastree_crossings.toml standby --corner sf_cold_highv_rlow`
on the extracted leaves, branch lanes-drawn, commit b8eac9d.
