# Larger pair traded against phase margin

A 1500 um2 pair device brought the worst mean + 3 sigma offset from 1.72 to
1.53 mV at tt, but the extra gm and gate capacitance cost about 4 deg of phase
margin (68.6 deg at ff_hot). We kept 1000 um2 a side, which meets the 3 mV
stretch with room for the crossings.
