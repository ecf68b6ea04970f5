Long Monte Carlo
================

``make montecarlo`` runs what is too long for CI: the model with a million
draws at every locked corner (``python3 -m model --draws 1000000`` through
``montecarlo/akabiastree_montecarlo.toml``), and 300 fixed-seed mismatch
samples of the whole IP's ``dc`` bench at every corner.
``montecarlo/compare.py`` prints the tables below. By default the mirror is
the extracted one; ``make montecarlo MIRROR=schematic`` runs every block from
its schematic. The tables come from ``make montecarlo MONTECARLO_JOBS=7``
(2026-12-25) on the drawn mirror, extracted, with the other blocks as
schematics. An earlier run with ``MIRROR=schematic`` is recorded below. These
runs were made before the trim string replaced the single resistor in the
IP and have not been repeated since. The string at code 8 sits within 0.04%
of that resistor at every corner, and the model's own deck of the string
gives rho_8, which these tables do not include.

The model's sigmas
------------------

The model takes its sigmas from seeded mismatch runs of its blocks at the
run's corner (datasheet, section "Model of errors and noise"). The op-amp's
offset comes from 200 copies of the op-amp in one ngspice run, and one
output's own error and the master's from 40 copies of the mirror in another.
Each sigma carries the uncertainty of its count, one sigma of it being about
1/sqrt(2 dof):

.. list-table::
   :header-rows: 1

   * - sigma
     - from
     - degrees of freedom
     - one sigma of the sigma
   * - op-amp offset
     - 200 op-amp copies
     - 199
     - 5.0%
   * - one output's own error (and OUT0 - OUT3)
     - four outputs of 40 mirror copies
     - 117
     - 6.5%
   * - the master's error
     - means of 40 mirror copies
     - 39
     - about 15%

Both block runs use fixed seeds of their own (11 and 12), so a corner's
sigmas repeat from run to run. The same seeds serve every corner, and the
dc bench's samples are seeded 1 to 300 at every corner, so the corners share
their draws and their ratios move together.

Yield
-----

The share of draws with every output within 1.5% of V_REF / R, from the
model's parameters at each corner. The draws hold the op-amp's offset, the
master's error and each output's own error, with the four outputs sharing
the master's draw.

.. list-table::
   :header-rows: 1

   * - corner
     - yield_pct, 10^6 draws
     - model sigma of one output's error, %
     - transistors' sigma of OUT0 against the replica, %
     - model err_pct
   * - tt
     - 100.0000
     - 0.279
     - 0.410
     - 0.0429
   * - ss_cold
     - 99.9968
     - 0.335
     - 0.457
     - 0.0241
   * - ss_cold_rlow
     - 99.9994
     - 0.309
     - 0.435
     - 0.0161
   * - ff_hot
     - 100.0000
     - 0.250
     - 0.387
     - 0.0645
   * - fs_hot_lowv
     - 100.0000
     - 0.247
     - 0.385
     - 0.0734

One output's error spreads more on the transistors than in the model. The dc
bench measures each output against a replica of R_SET, and the replica's
current alone spreads by 0.223% over the 300 samples at tt, so R_SET and the
replica are drawn apart by 0.315% (sqrt(2) times that), which the model does
not hold. At tt the model's 0.279% and the replica's 0.315% add to 0.421%,
against the 0.410% measured. The replica is the bench's reference and not
part of the IP, so the yield leaves it out.

The model against the transistors
---------------------------------

A model sigma agrees when it lies within 10% of the transistors'. The ratio's
own uncertainty (one sigma) joins the model's count and the 300 samples'.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - model
     - transistors
     - samples
     - model / transistors
     - one sigma of the ratio
     - result
   * - tt
     - sigma of OUT0 - OUT3, %
     - 0.204
     - 0.225
     - 300
     - 0.908
     - 0.070
     - within 10%
   * - tt
     - sigma of the offset, mV
     - 0.568
     - 0.600
     - 300
     - 0.946
     - 0.061
     - within 10%
   * - ss_cold
     - sigma of OUT0 - OUT3, %
     - 0.276
     - 0.305
     - 300
     - 0.908
     - 0.070
     - within 10%
   * - ss_cold
     - sigma of the offset, mV
     - 0.561
     - 0.591
     - 300
     - 0.951
     - 0.062
     - within 10%
   * - ss_cold_rlow
     - sigma of OUT0 - OUT3, %
     - 0.244
     - 0.269
     - 300
     - 0.908
     - 0.070
     - within 10%
   * - ss_cold_rlow
     - sigma of the offset, mV
     - 0.565
     - 0.596
     - 300
     - 0.948
     - 0.061
     - within 10%
   * - ff_hot
     - sigma of OUT0 - OUT3, %
     - 0.161
     - 0.177
     - 300
     - 0.907
     - 0.070
     - within 10%
   * - ff_hot
     - sigma of the offset, mV
     - 0.570
     - 0.605
     - 300
     - 0.942
     - 0.061
     - within 10%
   * - fs_hot_lowv
     - sigma of OUT0 - OUT3, %
     - 0.152
     - 0.168
     - 300
     - 0.907
     - 0.070
     - within 10%
   * - fs_hot_lowv
     - sigma of the offset, mV
     - 0.582
     - 0.619
     - 300
     - 0.939
     - 0.061
     - within 10%

Every sigma lies within 10%. The mirror's reads 0.91 times the transistors'
at every corner and the offset's 0.94 to 0.95, which are within one and a
half sigma of the ratio, and the same at every corner because the corners
share their draws. The mirror's ratio sits near the bound. The model's 40
mirror copies read 0.204% at tt on the extracted mirror against 0.235% on the
schematic, because the same seeds fall on the extracted devices in another
order, and the ratio's own uncertainty is 0.07.

With ``make montecarlo MIRROR=schematic``, run earlier the same day with the
same sample counts, the ratios were 1.08 for OUT0 - OUT3 at every corner
(0.235 against 0.218% at tt) and 0.94 to 0.95 for the offset, also within
10%.

A first run of the same target took 100 dc samples at ss_cold_rlow, ff_hot
and fs_hot_lowv (300 at tt and ss_cold, as now). There the mirror's sigma
missed at all three, by one factor:

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - model
     - transistors
     - samples
     - model / transistors
     - one sigma of the ratio
     - result
   * - ss_cold_rlow
     - sigma of OUT0 - OUT3, %
     - 0.281
     - 0.227
     - 100
     - 1.241
     - 0.120
     - miss
   * - ss_cold_rlow
     - sigma of the offset, mV
     - 0.565
     - 0.578
     - 100
     - 0.977
     - 0.085
     - within 10%
   * - ff_hot
     - sigma of OUT0 - OUT3, %
     - 0.185
     - 0.149
     - 100
     - 1.241
     - 0.120
     - miss
   * - ff_hot
     - sigma of the offset, mV
     - 0.570
     - 0.590
     - 100
     - 0.967
     - 0.084
     - within 10%
   * - fs_hot_lowv
     - sigma of OUT0 - OUT3, %
     - 0.175
     - 0.141
     - 100
     - 1.241
     - 0.120
     - miss
   * - fs_hot_lowv
     - sigma of the offset, mV
     - 0.582
     - 0.605
     - 100
     - 0.961
     - 0.084
     - within 10%

Samples 1 to 100 alone read low at tt (0.190% against 0.218% over all 300)
and at ss_cold (0.257% against 0.295%), which gives the same 1.24. Every
corner has taken 300 samples since.
