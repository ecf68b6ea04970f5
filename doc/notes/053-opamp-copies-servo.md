# The op-amp copies did not converge through the tanh servo

One hundred op-amp copies, each with the nominal deck's bounded tanh servo on
INN, failed both gmin stepping methods at tt and reached their operating point
only through source stepping, in 33 to 80 s. A single copy needed gmin
stepping too. The servo's slope of 1000 V/V at the target is too steep for
Newton from a cold start.

Each copy now closes a unity loop through an ideal level shift (INN = OUT +
V_REF - the target), so the output sits where the IP needs it and INN - INP is
the offset. The op-amp's own gain keeps it well conditioned, and 200 copies
converge directly in about 15 s.
