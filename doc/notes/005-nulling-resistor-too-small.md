# Nulling resistor below 1/gm6

The first Rz (res_high_po l = 12, about 3 kOhm) was below 1/gm6 (4.0 kOhm),
so the Miller zero stayed in the right half-plane. Rz is now l = 22
(about 5.3 kOhm, 1.3/gm6 at tt), which moved the zero into the left
half-plane and raised the phase margin by about 4.6 deg at ff_hot.
