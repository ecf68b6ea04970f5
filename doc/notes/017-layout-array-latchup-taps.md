# Array rows too far from an n-tap

With the n-tap ring alone, Magic's full rules flagged 110 places where a
p-diffusion of the array was more than 15 um from an n-tap (LU.3), all in the
middle rows, which sit about 30 um from the ring
(`signoff run signoff/akb_mirror.toml --only drc,lvs,pex`, drawn layout).
KLayout's deck reported none of them.

Two horizontal n-tap stripes on VDD now run across the array above map rows
3 and 6, so every row is within one and a half rows of a tap. They add 1.2 um
to the row pitch at those two places only, and they sit symmetric about the
array centre, so every unit keeps its point-symmetric partner.
