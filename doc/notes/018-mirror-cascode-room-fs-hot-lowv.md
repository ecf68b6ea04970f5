# Mirror cascodes short of room at fs, 85 C, 1.62 V

At fs_hot_lowv the first cut's mirror (cascodes 180/1.5 in 12 fingers) had
57 mV over V_DSAT on the master cascode and 78 mV on an output cascode with
its output at 0.95 V (headroom bench, schematic). The master's V_SD is set by
VBC and the cascode's V_SG, and VBC follows MIN through the weak diode, so
the room that the master and its cascode share is fixed once VBC is. The fast
PMOS at 85 C leaves less room than the two V_DSAT plus 0.2 V (finding R13
of the plan's review), so no setting of VBC gives both devices 100 mV there.
VBC is not moved: it is set so that the master keeps its room at every
corner, whatever the resistor corner.

Fix: the cascodes went to 200/2.5 in 16 fingers (500 um2 of gate each, from
270). At the lower W/L the cascode needs a larger V_SG for the same current,
so its source, and the master's drain, sit higher: room moves from the master
to its cascode, and the split comes out even. At fs_hot_lowv the master now
has 72 mV, the master cascode 71 mV and an output cascode 94 mV with its
output at 0.95 V (`make headroom`, schematic, nominal). The price is paid at
every corner: the master's own margin fell from 0.10 to 0.11 V to 0.072 to
0.086 V, while the master cascode's rose. The 100 mV aim is not
reached on these devices; the datasheet's headroom table states what
remains, and the compliance rows hold: the mirror's dev_pct is 0.054% at
fs_hot_lowv on the extracted mirror (`signoff run signoff/akb_mirror.toml`).

A lower V_DSAT on the master and output units needs a higher W/L. At the
unit's gate area, which the matching budget sets, that means a shorter L and
a lower output resistance; at the same L it means a larger array. The units
stay 5.6/11.2.
