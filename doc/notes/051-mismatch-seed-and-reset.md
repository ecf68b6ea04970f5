# A reset loop drew the same mismatch sample every time

A deck that runs `reset` and `op` in a loop to draw one sample a pass gave the
same currents on every pass. The corner's header carries `.option seed=1`,
and ngspice applies the option again on every reset, which overrides
`setseed`. A deck's own `.option seed` after the header was ignored too,
because ngspice keeps the first seed option it reads.

The model's mismatch decks now hold all their samples as copies of the block
in one operating point, and put their own seed ahead of the header's. Each
deck echoes `$rndseed`, and the model fails when it is not the deck's seed.
