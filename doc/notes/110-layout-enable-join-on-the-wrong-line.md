# Enable buffer's ENB join drawn on the wrong line

The first draw of akb_enable failed LVS in `signoff run
signoff/akb_enable.toml --only drc,lvs,pex` (DRC was clean): 6 nets in the
layout against 5 in the schematic, with the drains of the input inverter on
a net of their own and port ENB lacking one nfet_01v8 and one pfet_01v8
source/drain.

The script kept the x of each metal2 line in one dictionary keyed by net.
ENB is both the drain line of the input inverter and the gate line of the
output inverter, so the second entry overwrote the first, and the metal2
join that should run from the drain line to the gate line was drawn over
the gate line alone.

Gate lines and drain lines now sit in dictionaries of their own, and the
join runs from the input inverter's drain line to the output inverter's gate
line. The same run then matched, with DRC clean in both decks.
