# Three lanes' kick on the extracted mirror

On the first drawing of the lane devices (note 186), lanes_peak_three missed
on the extracted leaves: 2.72% at tt against 2% (`signoff sim
signoff/akabiastree.toml lanes --corner tt`, run build/runs/d1_lanes_tt,
commit 81cbba0), where the schematic reads 1.53%. A scratch copy of the
whole IP's configuration that reads the mirror's schematic and every other
leaf's extracted netlist also read 1.53% (run build/runs/d2m_lanes_tt), so
the mirror's wiring was the cause.

## Where the kick came from

We reran the deck by hand on copies of the extracted mirror with groups of
its wiring capacitors removed (design runs in build/explore, not sign-off
runs). DET, the detector's output, was the one that mattered. It is pulled
down by about 1 uA, so a few fF on it move the moment the dummy on GU_k
turns against the moment the strap switch does.

| Drawing | DET wiring | peak_three, tt | peak_three, fs_hot_lowv |
|---|---|---|---|
| first draw (S_k beside MIN) | about 20 fF | 2.72% | |
| S_k beside its own GU_k | about 20 fF | 2.65% | |
| detector and inverter side by side | 14 fF | 2.32% | |
| inverter's gates facing down, DET in one channel | 7 fF | 1.89% | 2.15% |
| DET on a metal1 line under the row | 4.3 fF | | 2.00% |
| detector's DET strip in li only | | 1.84% | 1.93% |
| every mirror wiring capacitor removed (by hand) | 0 | 1.54% | 1.80% |

The first draw ran each output's source S_k on the track beside MIN, which
put 36 fF from every S_k onto MIN, and S_k falls by a few tenths of a volt
when its switch turns. Moving it beside its own gate strap (GU_k follows S_k
through the units anyway) took MIN to S_k down to 4 fF but moved the row by
only 0.07%. The slew capacitors moved from the far right of the row to their
own lanes, which cut SW_k's wiring and gave another 0.02%.

DET first ran from the detector at the PMOS end of a lane's section to the
detector's sink at the NMOS end and up through the gate channel to the
inverter. The detector and the inverter now meet where the two sections do,
the inverter is drawn with its gates facing down, and DET joins the four
terminals on a metal1 line under the row, 8 um long. The detector's DET strip
is drawn in li, without the generator's metal1 beside its VDD strip.

## Result

Figures from `signoff sim signoff/akabiastree.toml lanes --corner C` on the
extracted leaves, akb_code8 as its schematic, commit 3016b8f (runs
build/runs/d7_lanes_fs_hot_lowv and build/runs/d8_lanes_tt):

| Corner | peak, one | late, one | peak, three | late, three | off lane | back in |
|---|---|---|---|---|---|---|
| tt | 0.90% | 0.013% | 1.84% | 0.038% | 0.58 nA | 1.63 us |
| fs_hot_lowv | 0.71% | 0.023% | 1.93% | 0.069% | 0.73 nA | 1.48 us |

Every lanes row is met at both corners, with 3.5% of the limit to spare on
three lanes at fs_hot_lowv. The other three locked corners were not run on
this drawing. The late rows read about twice the schematic's figures and
still keep a third of their limit.
