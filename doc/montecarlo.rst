Long Monte Carlo
================

``make montecarlo`` runs what is too long for CI: the model with a million
draws at every locked corner (``python3 -m model --draws 1000000`` through
``montecarlo/akabiastree_montecarlo.toml``), and, at tt, 300 fixed-seed
mismatch samples of the whole IP's ``dc`` bench with the mirror extracted and
of the devices alone (``montecarlo/devices.sp``). ``montecarlo/compare.py``
prints the tables below, which come from the run of 2026-12-25.

Yield
-----

The share of draws with every output within 1.5% of V_REF / R, from the
model's parameters at each corner. The draws hold the op-amp's offset and the
mirror's copy errors, with the four outputs sharing the master's draw.

.. list-table::
   :header-rows: 1

   * - corner
     - yield_pct, 10^6 draws
     - model sigma of one output's error, %
     - model err_pct
   * - tt
     - 99.9845
     - 0.362
     - 0.0475
   * - ss_cold
     - 99.8095
     - 0.432
     - 0.0256
   * - ss_cold_rlow
     - 99.9383
     - 0.397
     - 0.0167
   * - ff_hot
     - 99.9980
     - 0.322
     - 0.0708
   * - fs_hot_lowv
     - 99.9981
     - 0.318
     - 0.0764

The model against the transistors
---------------------------------

A model sigma agrees when it lies within 20% of the transistors'. With 300
samples a sigma is read to about 4% (one sigma).

.. list-table::
   :header-rows: 1

   * - figure at tt
     - model
     - transistors, 300 samples
     - model / transistors
     - result
   * - sigma of OUT0's error, %
     - 0.362
     - 0.417
     - 0.87
     - agrees within 20%
   * - sigma of the op-amp offset, mV
     - 0.602
     - 0.554
     - 1.09
     - agrees within 20%
   * - sigma of OUT0 - OUT3, %
     - 0.301
     - 0.214
     - 1.41
     - differs
   * - mean of OUT0's error, %
     - 0.0475 (nominal, worst output)
     - -0.0041
     - 
     - 

The offset agrees. The matching does not: the model reads 1.41 times the
transistors' sigma of OUT0 - OUT3. Most of that comes from the mirror unit.
In the kit's own mismatch model its V_SG spreads by 1.075 mV, against the
1.375 mV that the coefficient of 10.89 mV um gives over its 62.7 um2 (table
below), while the pair and load devices, at 1000 and 800 um2, lie within 7%
of their coefficients. The model keeps the coefficient, so its matching and
yield err on the safe side.

One output's error spreads more on the transistors (0.417%) than in the
model (0.362%). The dc bench measures each output against a replica of
R_SET, and the kit draws the two resistors apart by 0.318% (one sigma, last
row below), which the model does not hold. With the transistors' own parts,
0.185% from the offset, 0.214% from the copy and 0.318% from the replica, the
sum is 0.428%, close to the 0.417% measured. The replica is the bench's
reference and not part of the IP, so the yield above leaves it out. The four
outputs' means over the 300 samples lie between -0.004 and +0.023%, against
the nominal +0.048%, with a standard error of 0.024%.

.. list-table::
   :header-rows: 1

   * - device at tt
     - kit coefficient / sqrt(W L), mV
     - kit's mismatch, 300 samples, mV
     - ratio
     - result
   * - mirror unit 5.6/11.2
     - 1.375
     - 1.075
     - 1.28
     - differs
   * - pair device 100/10
     - 0.344
     - 0.321
     - 1.07
     - agrees within 20%
   * - load device 80/10
     - 0.193
     - 0.202
     - 0.96
     - agrees within 20%
   * - R_SET against a replica, %
     - not in the model
     - 0.318
     - 
     - 
