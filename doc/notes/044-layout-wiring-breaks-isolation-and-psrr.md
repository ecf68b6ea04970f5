# Array wiring capacitance breaks lane isolation and supply rejection

With the isolation sizes drawn (note 043), the whole IP on the extracted
mirror misses rows that the schematic meets. `signoff sim
signoff/akabiastree.toml isolation --corner ff_hot` gave isolation_peak
5.07% (limit 2%, schematic 1.41%), and `signoff sim signoff/akabiastree.toml
psrr --corner ss_cold` gave psrr_1m 6.68%/V (limit 5), psrr_peak 23.5%/V
(limit 20) and psrr_100m 85%/V (stretch 50), against 4.21, 16.97 and 43.8
on the schematic. DRC, LVS and the mirror's own compliance row all pass.

We reran the two decks by hand on the extracted netlist with some of the
mirror's wiring capacitors removed or added (design runs in `build/explore`,
same decks and corners, not sign-off runs). With every wiring capacitor
removed the figures come back to 1.45% and 4.12, 17.1 and 49.9%/V, so the
devices are drawn as simulated and the wiring capacitance is the cause. Two
couplings dominate, both from the twelve metal2 straps that run the width of
every unit row:

| Coupling | Effect |
|---|---|
| GU_k to its own D_k, 150 fF each (adjacent straps) | Without it, psrr_1m 2.82 and psrr_peak 9.2%/V |
| D0 to the other lanes' nets, mostly GU1 (44 fF, next but one strap) | Without D0's couplings, isolation_peak 2.92% |

The isolation figure is very sensitive to the cascode sources. Added alone to
a netlist without wiring capacitance, 5 fF from D0 to D1 raises
isolation_peak from 1.45% to 2.49%, 40 fF to 11.7%, and 10 fF from D0 to GU1
to 1.95%. A track order that keeps the gate straps off the drain straps
(drains together between NC and VDD, gates outside) met every psrr row but
1 MHz and peak (3.61 and 11.8%/V, 100 MHz 71.9%/V), and put D0 beside D1:
isolation_peak rose to 34%. The committed order (GU0, D0, NC, GU1, D1, VDD,
D2, GU2, DM, GU3, D3, MIN) stays, because it is the least bad for isolation.

To meet both, no drain strap may run within a few tracks of another output's
drain or gate strap, and no gate strap beside its own drain strap, which
twelve tracks in a 6.9 um row cannot give. This needs VDD shield straps
between the drain straps and a larger row pitch, or drains taken to the
cascodes by short vertical runs instead of row-long straps. It is not done.
