Design review
=============

The plan was reviewed before any circuit existed, and again when the fifth
corner and the drawn mirror were added to it. Each finding below names the
case that failed on paper, what the design does about it, and the run that
covers it. A second review of the first plan added the cases marked S.

Unless a row says otherwise, the present result comes from ``signoff run
signoff/akabiastree.toml`` at the five locked corners (tt, ss_cold,
ss_cold_rlow, ff_hot, fs_hot_lowv), 2026-12-25, with the mirror extracted
from its drawn layout (``make layout``, then signoff extracts it) and the
other four blocks from their schematics. In the extracted netlist each of
the 80 matched units, the 3 copy units and the 43 dummies is a device of its
own (``build/signoff/akb_mirror/netlists/akb_mirror.spice``, read for this
review: 16 instances on each of DM and D0 to D3, every cascode finger a
device too), so every unit keeps its own mismatch draw. Headroom figures come
from ``make headroom`` (the ``headroom`` bench on the schematic, nominal),
because its device probes need the schematic.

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
     - met; MIN 0.640 V and follower margin 0.26 V at ss_cold_rlow
   * - R2
     - d_pct is a difference of two outputs, so its sigma is sqrt(2) times one
       output's. Units of 40 to 60 um2 give 1.2 to 2.1%.
     - high
     - Master and each output are 16 repeated units of 5.6/11.2
       (1004 um2 a device), each its own mismatch draw, drawn as a
       common-centroid array in which every unit has a point-symmetric
       partner of its own device.
     - row matching, 50 samples at every corner, mirror extracted
     - met; worst sigma 0.25% at ss_cold (0.32% with the mirror's schematic,
       ``signoff sim signoff/akabiastree.toml dc --corner ss_cold
       --schematic``; the 50 seeds are the same, but they fall on the devices
       in another order)
   * - R3
     - The plan's 1 mV offset sigma was one device, not the pair: 50 um2
       devices give mean + 3 sigma near 7.2 mV.
     - high
     - Pair devices of 1000 um2 (100/10); the load, 80/10 since the
       fs_hot_lowv mend, has 800 um2 because near weak inversion its gm is
       1.4 to 1.7 times the pair's.
     - rows offset and offset_stretch, 50 samples at every corner
     - met, stretch met too; worst 1.79 mV at fs_hot_lowv
   * - R4
     - A cascode bias from the constant-gm core scales as 1/(mu R^2) while
       the mirror carries V/R, so no sizing holds both ss_cold and
       ss_cold_rlow.
     - high
     - VBC is a weak PMOS diode fed through an NMOS mirror by a copy device
       (3 of the 16 master units) whose gate is MIN. The master's V_SD sits
       0.072 to 0.086 V over V_DSAT at every corner.
     - row compliance at every corner; row compliance_hot_low_supply; the
       mirror's own row mirror_compliance
     - met; worst 0.054% at fs_hot_lowv, 0.052% at ff, 85 C, 1.62 V
   * - R5
     - bias_start reads about 1 on a dead core, because ngspice falls back to
       gmin and source stepping and a transient operating point and can land
       in the zero-current state.
     - medium
     - The deck turns the fallbacks off (``gminsteps=0``, ``srcsteps=0``,
       ``optran 1 0 0 0 10u 0``) and prints ratio = 0 unless I(on) is at
       least 10% of the 10 uA design current.
     - row bias_startup; fault ``no_startup.patch``
     - met (1.000 at every corner); the fault moves bias_start.ratio to
       4.6e-7 at ss_cold_rlow and is caught by row bias_startup
   * - R6
     - A large lvt pair near weak inversion has a high gm1, so a 1 to 3 MHz
       unity gain needs 8 to 15 pF, and the load's doublet costs about 10 deg.
     - medium
     - Cc is 9 pF of cap_mim_m3_1 from the simulated gm1 = 63 uS, for a unity
       gain of 0.6 to 1.0 MHz. Rz is 5.3 kOhm of res_high_po, the core's poly,
       so the zero tracks gm6. The loop bench keeps the INN gate on VR.
     - rows phase_margin and step at every corner
     - met; worst 75.5 deg at fs_hot_lowv and 2.7% overshoot at ff_hot
   * - R7
     - The budget took the resistor corner from sheet resistance alone; with
       tc1 = 514 ppm/K the reference is 18.1, 24.2 and 22.7 uA at ss_cold,
       ss_cold_rlow and ff_hot.
     - low
     - Headroom was sized at 24.2 uA.
     - operating-point table in the datasheet
     - 18.23, 24.34, 22.55 and 22.73 uA on OUT0 at ss_cold, ss_cold_rlow,
       ff_hot and fs_hot_lowv (``make headroom``, nominal)
   * - S1
     - Output headroom is worst hot at 1.62 V with low R, where overdrives
       grow by about 1.3 and the locked ff_hot corner (1.98 V) does not look.
     - medium
     - The mirror was budgeted there. The compliance bench runs at 85 C and
       1.62 V on ss and ff devices as a row of the project's own, and the
       crossings cover the skews.
     - row compliance_hot_low_supply; crossing table below
     - met; 0.052% at ff, 0.037% at ss; the least mirror margin at
       ff_hot_lowv_rlow is 67 mV (OUT0's unit with OUT0 at 0.95 V)
   * - R8
     - At the kit's fs corner, 85 C, 1.62 V, low R, the first cut's lvt NMOS
       load had V_GS = 0.728 V and the pair's |V_T| was 0.381 V, so TAIL sat
       at 0.894 V and the pair's V_SD was 0.167 V against 0.208 V of V_DSAT.
       The loop's DC gain fell to 42 dB, dc.err_pct rose to 0.96% and the
       offset to 5.40 mV at 3 sigma (stretch missed).
     - high
     - Locked corner fs_hot_lowv in every row. The op-amp was mended at the
       load: 80/10 near weak inversion (V_GS 0.49 V there), second stage
       140/2 to keep STAGE1 balanced. The pair's V_SG is unchanged, because
       the tail has only 0.21 V at ss_cold_rlow. The loop's DC gain is a
       project row, ``loop_gain`` (at least 60 dB at every corner).
     - every row at fs_hot_lowv; row loop_gain; crossing table
     - met; pair 0.196 V over V_DSAT at fs_hot_lowv (least of the five
       corners); loop gain 73.5 to 77.7 dB; dc.err_pct 0.076% and offset
       1.79 mV there, stretch met
   * - R9
     - The locked row mirror_area sat in a configuration that runs no LVS and
       so never prints an area.
     - low
     - Moved, unchanged, to the locked configuration of the drawn mirror
       (``signoff/akb_mirror.toml``, kind analog).
     - row mirror_area (stretch) in ``signoff run signoff/akb_mirror.toml``
     - printed: akb_mirror.area_um2 = 17357 um2 (bounding box, from LVS);
       DRC clean in KLayout's deck and Magic's full rules, LVS matches (106
       devices and 7 ports after parallel units merge)
   * - R10
     - The model's factor (1 - 1/(1 + A)) counts the finite gain twice: at
       fs_hot_lowv with A = 126 and a 2.66 mV in-loop offset it predicts
       0.16% against the transistors' 0.96%.
     - high
     - V_R = V_REF + V_os - (V_G - V_G0) / A with V_G = V_R + V_GS,f
       (``model/loop.py``), so the gain enters once; A and V_G0 are taken at
       the output that the loop needs, and V_os holds only the draws.
     - row model_agreement at every corner, fs_hot_lowv included; the
       known-answer test with A = 126 and a 2.7 mV in-loop offset
       (0.9%, which catches both 0.16% and twice 0.9%)
     - met; agree_pct at most 0.00004% (ff_hot); the test passes
   * - R11
     - gm/I from device probes voids the model's run once the mirror is
       extracted, because extracted devices are renumbered.
     - high
     - gm/I from two operating points 1% apart, the mirror's feed for its
       units. The mismatch copies of the op-amp and the mirror read only
       their ports and the sources in series with the outputs. No sign-off
       bench probes a device; ``headroom``, which does, feeds no row and
       runs with ``--schematic`` only.
     - row model_agreement with the mirror's layout key set
     - met at every corner with the mirror extracted
   * - R12
     - A fault with fails = "spec:offset" reruns that row alone, so the model
       never runs under it.
     - high
     - ``pair_zero_dropped.patch`` types a pair device 10/1 for 100/10. Its
       entry ``pair_zero_dropped_model`` runs the model bench at tt
       (``tests/faults/model_yield.py``) and fails on the model's yield under
       99%; a second entry holds the row offset.
     - the faults check
     - caught twice: the model's yield_pct falls from 99.98% to 0% at tt
       (its in-loop offset to -25.6 mV); the row offset reads -44.7 mV at
       3 sigma at ff_hot (mean shifted about -26 mV). The other faults move:
       ``no_startup`` bias_start.ratio (4.6e-7, row bias_startup);
       ``drain_on_neighbour_strap`` the drawn unit counts (OUT0 84 um of unit
       width against 89.6, OUT1 95.2), caught by LVS
   * - R13
     - At fs_hot_lowv the first cut's pair was in triode (-41 and -51 mV),
       the master cascode had 57 mV and an output cascode 78 mV at 0.95 V;
       the room there is less than the two devices' V_DSAT plus 0.2 V.
     - medium
     - Pair: the load's V_GS lowered (R8). Mirror: cascodes 200/2.5 in 16
       fingers, which evens the split between master and cascode; VBC not
       moved. The unreached 100 mV is stated in the datasheet's headroom
       table.
     - rows compliance and accuracy at fs_hot_lowv; headroom table
     - pair met (0.196 V). Master 72 mV, master cascode 71 mV, output
       cascode 94 mV at 0.95 V: 100 mV not reached, stated; compliance
       0.054% and accuracy 0.076% at fs_hot_lowv, extracted mirror
   * - R14
     - A fixed gate on the mirror bench's NMOS feed gives 15.7 to 24.9 uA,
       17% low at the compliance corner.
     - medium
     - The ``mirror`` bench servoes the feed's gate so that its 15 kOhm
       res_high_po sits at {vref}, and prints the feed current.
     - row mirror_compliance in ``signoff run signoff/akb_mirror.toml``
     - met; worst 0.054% at fs_hot_lowv, extracted; feed 20.01, 18.23,
       24.33, 22.54 and 22.71 uA at tt, ss_cold, ss_cold_rlow, ff_hot and
       fs_hot_lowv

Crossings
---------

Outside CI, ``make crossings`` ran the whole IP's dc, loop, compliance and
headroom benches and the mirror's own bench, nominal (no mismatch), on the
schematic, at the skew crossings (sf and fs, each at -40 and 85 C, 1.62 and
1.98 V, with res and cap low and high) and three more (ff and ss hot at
1.62 V with low R, ss cold at 1.98 V with high R), 2026-12-25. The table is
crossings/table.py's output (also in ``crossings/results.md``). A crossing
fails on err_pct over 1.5%, |vos_mv| over 0.6 mV, gain_db under 60, pm_deg
under 55, either dev_pct over 1%, any device of the headroom bench out of
saturation, or a missing figure. The margin columns are V_DS - V_DSAT in
volts; ``_095`` marks OUT0's devices with OUT0 at 0.95 V.

.. list-table::
   :header-rows: 1

   * - crossing
     - dc err_pct
     - dc vos_mv
     - loop gain_db
     - loop pm_deg
     - compliance dev_pct
     - mirror dev_pct
     - pair margin V
     - least margin V, op-amp, bias, follower
     - least margin V
     - result
   * - sf_cold_lowv_rlow
     - 0.005034
     - 0.01657
     - 77.09
     - 77.69
     - 0.04015
     - 0.04015
     - 0.647
     - 0.179 opamp_tail
     - 0.082 mirror_output_095
     - met
   * - sf_cold_lowv_rhigh
     - 0.01242
     - 0.02396
     - 76.59
     - 82.56
     - 0.05183
     - 0.05183
     - 0.659
     - 0.238 opamp_tail
     - 0.073 mirror_output_095
     - met
   * - sf_cold_highv_rlow
     - 0.03607
     - 0.01077
     - 77.82
     - 78.4
     - 0.03445
     - 0.03445
     - 0.705
     - 0.424 opamp_load_diode
     - 0.089 mirror_master
     - met
   * - sf_cold_highv_rhigh
     - 0.05382
     - 0.02074
     - 77.18
     - 83.35
     - 0.04477
     - 0.04478
     - 0.716
     - 0.413 opamp_load_diode
     - 0.080 mirror_master
     - met
   * - sf_hot_lowv_rlow
     - 0.01318
     - 0.003118
     - 77.2
     - 76.3
     - 0.03756
     - 0.03756
     - 0.500
     - 0.180 opamp_tail
     - 0.088 mirror_output_095
     - met
   * - sf_hot_lowv_rhigh
     - 0.02608
     - 0.01878
     - 77.19
     - 82.34
     - 0.04018
     - 0.04018
     - 0.518
     - 0.280 opamp_tail
     - 0.081 mirror_output_095
     - met
   * - sf_hot_highv_rlow
     - 0.03459
     - -0.00413
     - 78.36
     - 76.71
     - 0.02536
     - 0.02536
     - 0.556
     - 0.329 opamp_load_out
     - 0.095 mirror_master
     - met
   * - sf_hot_highv_rhigh
     - 0.05411
     - 0.01563
     - 77.96
     - 82.88
     - 0.03153
     - 0.03153
     - 0.576
     - 0.316 opamp_load_diode
     - 0.087 mirror_master
     - met
   * - fs_cold_lowv_rlow
     - 0.03847
     - 0.03925
     - 76.11
     - 76.57
     - 0.04421
     - 0.04421
     - 0.346
     - 0.339 opamp_tail
     - 0.067 mirror_output_095
     - met
   * - fs_cold_lowv_rhigh
     - 0.05361
     - 0.04881
     - 76.07
     - 82.18
     - 0.05141
     - 0.05141
     - 0.359
     - 0.359 opamp_pair_inp
     - 0.061 mirror_output_095
     - met
   * - fs_cold_highv_rlow
     - 0.06926
     - 0.0363
     - 77.54
     - 77.17
     - 0.03512
     - 0.03513
     - 0.398
     - 0.398 opamp_pair_inp
     - 0.073 mirror_master
     - met
   * - fs_cold_highv_rhigh
     - 0.09136
     - 0.04648
     - 77.12
     - 82.87
     - 0.04345
     - 0.04345
     - 0.411
     - 0.411 opamp_pair_inp
     - 0.067 mirror_master
     - met
   * - fs_hot_lowv_rlow
     - 0.0765
     - 0.02666
     - 73.49
     - 75.47
     - 0.0546
     - 0.05459
     - 0.196
     - 0.196 opamp_pair_inp
     - 0.071 mirror_master_cascode
     - met
   * - fs_hot_lowv_rhigh
     - 0.09918
     - 0.05005
     - 74.9
     - 81.93
     - 0.0473
     - 0.0473
     - 0.216
     - 0.216 opamp_pair_inp
     - 0.067 mirror_master
     - met
   * - fs_hot_highv_rlow
     - 0.09924
     - 0.02149
     - 76.75
     - 75.75
     - 0.02634
     - 0.02634
     - 0.248
     - 0.248 opamp_pair_inp
     - 0.066 mirror_master_cascode
     - met
   * - fs_hot_highv_rhigh
     - 0.1255
     - 0.04446
     - 76.96
     - 82.4
     - 0.03154
     - 0.03154
     - 0.269
     - 0.238 bias_mirror_diode
     - 0.070 mirror_master_cascode
     - met
   * - ff_hot_lowv_rlow
     - 0.04465
     - -0.002141
     - 75.9
     - 75.75
     - 0.05198
     - 0.05198
     - 0.298
     - 0.298 opamp_pair_inn
     - 0.067 mirror_output_095
     - met
   * - ss_hot_lowv_rlow
     - 0.0231
     - 0.02384
     - 76.75
     - 76.05
     - 0.03727
     - 0.03727
     - 0.403
     - 0.201 opamp_tail
     - 0.092 mirror_output_095
     - met
   * - ss_cold_highv_rhigh
     - 0.06322
     - 0.04365
     - 77.41
     - 83.3
     - 0.04139
     - 0.0414
     - 0.620
     - 0.459 opamp_load_diode
     - 0.082 mirror_master
     - met

All 19 crossings met every check. The pair keeps at least 0.196 V
(fs_hot_lowv_rlow) and the op-amp's tail at least 0.179 V
(sf_cold_lowv_rlow). The mirror holds each crossing's least margin, between
61 mV (OUT0's unit with OUT0 at 0.95 V, fs_cold_lowv_rhigh) and 95 mV.
