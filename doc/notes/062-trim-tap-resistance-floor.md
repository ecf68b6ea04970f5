# Supply rows against the trim tap's resistance

The trim moved the op-amp's inverting input from VR to a tap of akb_rtrim
(notes 060 and 061). At code 8 the supply rows read 4.68 %/V at 1 MHz and
19.8 %/V peak at tt, and 6.45 and 23.2 %/V at ss_cold, against 3.71, 19.9,
5.37 and 22.9 before the trim. This note records what was tried in the string
alone to win that back. The op-amp, the mirror and the loop were not changed.

Unless a signoff command is named, the figures come from ngspice runs by hand
on copies of the decks that `signoff sim signoff/akabiastree.toml psrr
--corner tt` and `--corner ss_cold` wrote (extracted mirror, every other block
from its schematic), with only akb_rtrim replaced. Each pair below is tt, then
ss_cold, at 1 MHz. The tracking figures come the same way from copies of the
rtrim bench's decks, on the schematic.

## What the tap's resistance costs

To size the effect, the string was replaced by akb_rset with INN on VR through
a plain resistor. With 1 Ohm, 0.5, 1 and 2 kOhm the 1 MHz figure read 3.71 and
5.38, 3.88 and 5.54, 4.06 and 5.72, and 4.43 and 6.06 %/V. That is about
0.35 %/V for every kOhm between VR and INN, and the figures before the trim
are what zero resistance gives. A 20 fF or 100 fF capacitor from SEL8 to SENSE
on the 1 kOhm case made it worse (4.11 and 4.32 %/V at tt), so the switch's
gate does not cancel the pair's coupling.

A first look suggested that the string's capacitance to the substrate
mattered, because plain resistors in place of the kit's devices gave lower
figures. That came from the plain values, which were a few percent low and
raised the current. akb_rset replaced by a plain resistor of its own value at
each corner gave the same figures as the kit's device.

## Attempts

| string | tap 8, computed | 1 MHz, tt | 1 MHz, ss_cold | tracking, ss_cold_rlow |
|---|---|---|---|---|
| note 060: chain of 1.41/1.2, four long units, 2/0.15 switches | 2.4 kOhm | 4.68 | 6.45 | 0.017% |
| same, 4/0.15 switches | | 4.60 | 6.36 | |
| two chain units a step, four long units | | 4.31 | 6.05 | 0.024% |
| four chain units a step, four long units | | 4.13 | 5.86 | 0.043% |
| seven 1.41/1.067 a step, no long units | 0.6 kOhm | 4.04 | 5.77 | 0.083% |
| same, 4/0.15 switches | | 3.96 | 5.68 | |
| same, 6/0.15 switches | | 3.94 | 5.66 | |
| same, 12/0.15 switches | | 3.95 | 5.66 | |
| same, 6/0.15 nfet_01v8_lvt switches | | 3.94 | 5.65 | |
| fourteen 1.41/3.34 a step, no long units, 6/0.15 switches (kept) | 0.6 kOhm | 3.95 | 5.68 | 0.040% |

The long units beside the chain carry most of the section's current with
little contact head, but they also leave the tap between two long paths to P.
With only P driven, tap 8 can see no less than the eight steps above it, 8/15
of the section's 1.12 kOhm, and that is reached when the chain is the whole
section. Seven units a step met every rtrim row, but left the tracking at
0.083% and the string's top at 7.94% over VREF at ss_cold_rlow, close to 0.1%
and 8%, because a step of short units is 40% contact head. Fourteen longer
units a step halve the heads' share. The switch's R_on is 0.51 kOhm at 2/0.15
and 0.16 kOhm at 6/0.15 at tt. Wider switches gain nothing more, since the
selected gate couples the supply into SENSE.

## Result

The kept string, from the signoff commands (`signoff sim
signoff/akabiastree.toml BENCH --corner C`, extracted mirror):

| row | corner | before the trim | with note 060's string | now | limit |
|---|---|---|---|---|---|
| psrr_1m | tt | 3.71 | 4.68 | 3.95 | 5 |
| psrr_peak | tt | 19.93 | 19.80 | 19.90 | 20 |
| psrr_1m | ss_cold | 5.37 | 6.45 | 5.68 | 5 |
| psrr_peak | ss_cold | 22.87 | 23.25 | 23.04 | 20 |
| phase_margin (code 8) | tt | 80.0 | 78.6 | 79.7 | 55 |
| phase_margin (code 8) | fs_hot_lowv | 75.4 | 73.4 | 75.0 | 55 |

Codes 0 and 15 read 79.6 and 79.8 deg at tt and 74.8 and 75.2 deg at
fs_hot_lowv. From the rtrim bench on the schematic the tracking is at most
0.040% (ss_cold_rlow), every step lies between 0.481% and 0.523%, and the
string's top at code 15 is at most 7.84% over VREF, all at the five locked
corners. The product's trim bench at tt (`signoff sim signoff/akabiastree.toml
trim --corner tt`) reads a smallest step of 0.433% with either string and a
residual of 0.059% (0.056% with note 060's string).

The string takes back 70 to 75% of what the trim cost at 1 MHz. Only the tt
peak is back under its figure before the trim, and it rose by 0.1 %/V from
note 060's string. psrr_1m and psrr_peak still miss at ss_cold. The remaining 0.6 kOhm at tap 8 is set by the trim
range, because the section's 7.5% of R_8 follows from 0.5% a code. Getting
further needs a change outside the string, for example less supply coupling
into the pair's gate.
