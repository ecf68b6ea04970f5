# Tap ring corners broke mcon and metal1 rules

The first rings around the mirror array, the cascode row and the sink pair
were drawn with the kit's `sky130::guard_ring`, with mcon on all four sides.
`signoff run signoff/akb_mirror.toml --only drc,lvs,pex` (no corner, drawn
layout) then failed at every ring corner. KLayout's deck reported 20 mcon
spacing errors (ct.2), 22 metal1 width errors (m1.1) and one metal1 spacing
error (m1.2), and Magic flagged the same corners (mcon.2, met1.1, met1.2).
The mcon strips of two sides meet at the corner, and their metal1 leaves
slivers narrower than 0.14 um where the two sides overlap.

The rings are now drawn line by line in the script (`tap_line`). Diffusion,
li and a 0.29 um metal1 run to the ends of each line, and the licon and mcon
strips stop 0.4 um and 0.5 um short of them. The shared edge between the array
ring and the cascode ring and the T where the tap stripes meet the ring keep
their spacing the same way. The same run is now clean in both decks.
