# Cascode bias branch over budget

A copy device of 1/4 of the master drew 6.1 uA at ss_cold_rlow, over the
5 uA allowed a branch. The copy is now 3 of the 16 master units (3/16 of
I_ref), with the VBC diode scaled from w = 1.4 to 1.05, and draws at most
4.7 uA.
