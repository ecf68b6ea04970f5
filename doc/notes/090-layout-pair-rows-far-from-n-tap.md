# Pair rows too far from an n-tap

The first full draw of the op-amp had the n-tap ring as the only tap in the
PMOS well. LVS matched, but `signoff run signoff/akb_opamp.toml` failed DRC
in Magic's full rules with 14 LU.3 errors (p-diffusion more than 15 um from an
n-tap), all in the pair row along y = 3 um. KLayout's deck reported none of
them, as for the mirror in note 017.

The pair units are 25 um wide and stand upright, so the row is 25 um tall.
The ring's bottom side is 14 um below the row centre, and the top side sits
above the bias row, so the upper half of every pair unit was out of reach.

An n-tap stripe on VDD now runs the full width of the well between the pair
row and the bias row, 0.6 um above the pair cells, and the bias row moves up
by 1.2 um. Every point of the pair's diffusion is then within about 14 um of
the stripe or the ring. Because the stripe spans the whole row, every unit of
the pair, dummies included, sees the same taps, so the common-centroid
matching is kept. The area grows from 16534 to 16567 um2. `signoff run
signoff/akb_opamp.toml --only drc,lvs,pex` is then clean in both decks.
