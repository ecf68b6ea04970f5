Design review
=============

The plan was reviewed before any circuit existed. Each finding below names the
case that failed on paper, what the first cut does about it, and the run that
covers it. The present result comes from ``signoff run
signoff/akabiastree.toml`` on the schematic netlists, unless a row says
otherwise. A second review of the plan added the cases marked S.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Present result
   * - R1
     - A standard-V_T PMOS diode drops 1.37 V at 20 uA (1.45 V at ss, -40 C),
       so at ss_cold_rlow MIN falls below VR and the follower loses its drain
       voltage. The op-amp's PMOS pair at 0.3 V would starve its tail.
     - high
     - Every PMOS in the signal path is pfet_01v8_lvt. MIN is the mirror gate
       (master cascode drain on MIN), which leaves 0.64 V on MIN at
       ss_cold_rlow. The pair's wells are on VDD for drain headroom at ff_hot.
     - rows function, accuracy and compliance at every corner; headroom
       table in the datasheet (``headroom`` bench)
     - met; MIN 0.641 V and follower margin 0.26 V at ss_cold_rlow
   * - R2
     - d_pct is a difference of two outputs, so its sigma is sqrt(2) times one
       output's. Units of 40 to 60 um2 give 1.2 to 2.1%.
     - high
     - Master and each output are 16 repeated units of 5.6/11.2
       (1004 um2 a device), each its own mismatch draw.
     - row matching, 50 samples at every corner
     - met; worst sigma 0.33% at ss_cold
   * - R3
     - The plan's 1 mV offset sigma was one device, not the pair: 50 um2
       devices give mean + 3 sigma near 7.2 mV.
     - high
     - Pair devices of 1000 um2 (100/10) and a 252 um2 load at
       gm3/gm1 = 0.66.
     - rows offset and offset_stretch, 50 samples at every corner
     - met, stretch met too; worst 1.71 mV at ff_hot
   * - R4
     - A cascode bias from the constant-gm core scales as 1/(mu R^2) while
       the mirror carries V/R, so no sizing holds both ss_cold and
       ss_cold_rlow.
     - high
     - VBC is a weak PMOS diode fed through an NMOS mirror by a copy device
       (3 of the 16 master units) whose gate is MIN. The master's V_SD sits
       0.10 to 0.12 V over V_DSAT at every corner.
     - row compliance at every corner; row compliance_hot_low_supply
     - met; worst 0.065% at ss_cold, 0.057% at ff, 85 C, 1.62 V
   * - R5
     - bias_start reads about 1 on a dead core, because ngspice falls back to
       gmin and source stepping and a transient operating point and can land
       in the zero-current state.
     - medium
     - The deck turns the fallbacks off (``gminsteps=0``, ``srcsteps=0``,
       ``optran 1 0 0 0 10u 0``) and prints ratio = 0 unless I(on) is at
       least 10% of the 10 uA design current.
     - row bias_startup; fault ``no_startup.patch``
     - met (1.000 at every corner); the fault reads 5e-5 at ss_cold and is
       caught
   * - R6
     - A large lvt pair near weak inversion has a high gm1, so a 1 to 3 MHz
       unity gain needs 8 to 15 pF, and the load's doublet costs about 10 deg.
     - medium
     - Cc is 9 pF of cap_mim_m3_1 from the simulated gm1 = 63 uS, for a unity
       gain of 0.6 to 1.0 MHz. Rz is 5.3 kOhm of res_high_po, the core's poly,
       so the zero tracks gm6. The loop bench keeps the INN gate on VR.
     - rows phase_margin and step at every corner
     - met; worst 70.0 deg and 4.4% overshoot at ff_hot
   * - R7
     - The budget took the resistor corner from sheet resistance alone; with
       tc1 = 514 ppm/K the reference is 18.1, 24.2 and 22.7 uA at ss_cold,
       ss_cold_rlow and ff_hot.
     - low
     - Headroom was sized at 24.2 uA.
     - operating-point table in the datasheet
     - 18.23, 24.34 and 22.57 uA on OUT0 (``headroom`` bench, nominal)
   * - S1
     - Output headroom is worst hot at 1.62 V with low R, where overdrives
       grow by about 1.3 and the locked ff_hot corner (1.98 V) does not look.
     - medium
     - The mirror was budgeted there: master plus output cascode leave 0.10 V
       of cascode margin with the output at 0.95 V. The compliance bench runs
       at 85 C and 1.62 V on ss and ff devices as a row of the project's own.
     - row compliance_hot_low_supply
     - met; 0.057% at ff, 0.044% at ss

Crossings
---------

Outside CI, the whole IP ran nominal (no mismatch) at the crossings that the
ranges allow, with ``signoff sim signoff/akabiastree.toml BENCH --corner C
--at ...`` on the schematic. Every bench met its row there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - dc err_pct
     - power_up settle_us
     - loop pm_deg
     - step overshoot_pct
   * - ff, 85 C, 1.62 V, low R
     - 0.157
     - 10.38
     - 70.9
     - 3.8
   * - ss, 85 C, 1.62 V, low R
     - 0.054
     - 10.38
     - 74.1
     - 3.0
   * - ss, -40 C, 1.98 V, high R
     - 0.079
     - 10.38
     - 81.3
     - 1.8
   * - tt, -40 C, 1.8 V
     - 0.062
     - 10.32
     - 78.2
     - 2.0
   * - tt, 85 C, 1.62 V
     - 0.068
     - 10.43
     - 74.4
     - 3.1

The op-amp pair keeps the least margin at ff, 85 C, 1.62 V: V_SD - V_DSAT is
0.053 V there, against 0.10 V at the locked ff_hot corner. It stays in
saturation, and the loop keeps about 62 dB of gain and 70.9 deg of margin. The
block-level runs of the first cut also covered ff devices with high R and cap
at 85 C and 1.98 V (op-amp: 79 deg) and at 1.62 V (mirror compliance 0.058%);
those benches were not kept.
