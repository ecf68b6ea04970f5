Design review
=============

The plan was reviewed before any circuit existed, again when the fifth
corner and the drawn mirror were added to it, and again for the modes
(power-down, lane isolation, supply rejection) before and after they were
built, and once more for the trim as built. Each finding below names the
case that failed on paper, what the design does about it, and the run that
covers it. A second review of the first plan added the cases marked S.

Unless a row says otherwise, the present result comes from ``signoff run
signoff/akabiastree.toml`` at the five locked corners (tt, ss_cold,
ss_cold_rlow, ff_hot, fs_hot_lowv), 2026-12-25, with the mirror extracted
from its drawn layout (``make layout``, then signoff extracts it) and the
other five blocks from their schematics. In the extracted netlist each of
the 80 matched units, the 3 copy units and the 49 dummies is a device of its
own, with no m= (``build/extracted/akb_mirror.spice`` from ``signoff extract
signoff/akb_mirror.toml akb_mirror``, read for this review: 16 units with
drain DM and gate MIN, 16 on each of D0 to D3 with gates GU0 to GU3, 3 with
drain NC, and every cascode finger a device too), so every unit keeps its own
mismatch draw. Headroom figures come from ``make headroom`` (the
``headroom`` bench on the schematic, nominal), because its device probes
need the schematic. The section on the drawn leaves below gives what moved
once every analog block was drawn and extracted.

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
       0.081 to 0.099 V over V_DSAT at every corner (``make headroom`` with
       the hold's series switch in place).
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
     - pair met (0.196 V). Master 83 mV, master cascode 59 mV, output
       cascode 83 mV at 0.95 V (the hold's series switch moved about 11 mV
       from the cascodes to the master, note 023): 100 mV not reached,
       stated; compliance 0.051% and accuracy 0.073% at fs_hot_lowv,
       extracted mirror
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
   * - R15
     - One output moved to VDD and back with 100 ns edges moved the others by
       14 to 22% for some microseconds, through the units' and cascodes'
       gate-drain capacitance onto MIN and VBC.
     - high
     - Each output's units take their gate from MIN and its cascode its gate
       from VBC through res_high_po with a local MIM capacitor to VDD (GU0 to
       GU3: 0.69/250 in eight segments, 10 by 10 um; GC0 to GC3: 0.69/120 in
       four, 30 by 30 um). Before the RCs the lane bench gave 6.5 to 13.1%,
       carried by VBC (note 030); sizes in note 032.
     - rows isolation_peak and isolation_late (``isolation`` bench) at every
       corner
     - met: peak 1.60% (ff_hot), 0.0045% from 5 us (fs_hot_lowv),
       extracted mirror. The first drawing gave 5.07% through its row-long
       straps (note 044); each output now has rows of its own (note 045)
   * - R16
     - An output's current moved by 9 to 21.5 %/V of supply at 1 MHz and 143
       to 255 %/V at its peak.
     - high
     - The lane RCs of R15 and the filtered cascode well of R24. Above the
       loop's bandwidth VR follows the supply, and the gate RCs keep MIN's
       swing off the outputs.
     - rows psrr_1k, psrr_1m, psrr_peak (``psrr`` bench) at every corner
     - 1 kHz met (0.101 %/V, ss_cold). Missed on the extracted mirror at
       ss_cold alone: 5.37 %/V at 1 MHz and 22.9 %/V peak, pending after
       seven recorded attempts (notes 022, 044, 045); 4.21 and 17.0 on the
       schematic; the other corners at most 3.71 and 19.9
   * - R17
     - The model's mirror sigma came from a typed coefficient (1.375 mV against
       the kit's 1.075 mV for the unit), so its OUT0 - OUT3 sigma was 1.41
       times the transistors'.
     - medium
     - Seeded mismatch runs of 200 op-amp copies and 40 mirror copies inside
       the model bench at the run's corner; the table and the netlist reading
       are gone (notes 050 to 053).
     - ``make montecarlo``, every locked corner (``doc/montecarlo.rst``)
     - within 10% at every corner (``make montecarlo``, mirror extracted,
       300 samples a corner): OUT0 - OUT3 0.91 times the transistors', the
       offset 0.94 to 0.95 times; 1.08 and 0.95 on the schematic
   * - R18
     - model_agreement shows only that the block split loses nothing; the
       Monte Carlo comparison ran at tt alone.
     - medium
     - The Monte Carlo comparison of sigmas at every locked corner, 300 dc
       samples each, failures recorded (an earlier run with 100 samples at
       three corners missed, because signoff seeds sample n alike at every
       corner; note 054).
     - ``make montecarlo`` and its record
     - recorded in ``doc/montecarlo.rst`` with the schematic run and the
       earlier misses
   * - R19
     - The pair's and load's gm/I used a tail current estimated from the
       op-amp's supply current (15.4 uA against 10 uA at fs_hot_lowv).
     - low
     - The offset sigma now comes from the op-amp copies themselves, so the
       model needs no gm/I of the pair or load; the estimate went with them.
     - the model's known-answer tests; the Monte Carlo offset sigma
     - closed: the offset sigma is read from the op-amp copies, 0.561 to
       0.582 mV over the corners (model bench, extracted mirror)
   * - R20
     - From the 10 us supply ramp OUT0 peaked at 53 uA against 18.2 uA at
       ss_cold, unseen by the start-up row.
     - high
     - The power-up bench prints the overshoot, held to 10% by a row of our
       own. The cause was VBC following the supply up while the diode carried
       no current, so the cascodes were off when the follower pulled MIN
       (60.6% with EN rising with the ramp). A cascode hold, driven by the
       copy branch, holds VBC at VSS and opens the diode until the copy branch
       conducts (note 021).
     - row power_up_overshoot at every corner; faults vbc_hold_left_out_ramp
     - met: overshoot under 0.00001% at every corner, start-up 14.6 us at
       ss_cold; with the hold's gate on VSS the outputs overshoot 30% at
       ss_cold (fault caught)
   * - R21
     - With VBC left to float during power-down the outputs overshot by 61 to
       122% on EN rising; pulling VBC down without opening the diode drew 18 to
       41 uA.
     - high
     - The same cascode hold: with EN low MIN is pulled to VDD, the copy
       branch stops, and HOLD holds VBC at VSS with the diode open. With EN
       high the switches sit in parallel with off devices or carry only the
       diode's 3/16 of I_ref.
     - enable bench rows at every corner, with enable_cascode_hold (VBC with
       EN low); faults vbc_hold_left_out, hold_pull_up_on_vdd and
       startup_hold_left_out
     - met: with EN low at most 0.46 uA of supply (ff_hot) and 13.9 nA an
       output (fs_hot_lowv), VBC under 1 uV; on within 6.2 us with no
       overshoot, off within 1.13 us. Faults caught: VBC 0.88 V and 1.36 V
       with EN low at tt, 36.9 to 109 uA for the start-up sense
   * - R22
     - 5 pF on VBP delayed the start-up to 25.9 us at ss_cold.
     - high
     - No capacitor on VBP or on any node that the injector moves. The lane
       capacitors sit behind the isolation resistors, on GU and GC.
     - rows startup and bias_startup at ss_cold on the netlist with every new
       capacitor
     - met: startup 14.6 us and bias_startup 1.000 at ss_cold
   * - R23
     - A shared capacitor on VBC left 8.3% (10 pF) and 2.2% (50 pF).
     - medium
     - A cascode-gate RC per lane and no shared capacitor on VBC; resistors as
       short as the isolation rows allow (at 40 um on GC the peak was 2.05%).
     - isolation rows and startup on one netlist
     - met on one netlist: isolation 1.60%, start-up 14.6 us
   * - R24
     - The output cascodes' drain junctions to their well set a floor near 120
       to 178 %/V at 100 MHz.
     - medium
     - The cascodes sit in an n-well of their own fed from VDD through 0.69/8
       of res_high_po with 12.8 pF of MIM to VSS. A long well resistor made a
       hump of up to 9 %/V near 1 MHz through the body effect (note 032), so
       the resistor is short and the capacitor large.
     - stretch row psrr_100m at every corner
     - printed, stretch missed: 46.3 to 74.7 %/V at 100 MHz (tt worst),
       extracted mirror; 43.8 on the schematic
   * - R25
     - The trim logic's gate netlist in every whole-IP bench would cost about
       40% of CI's time.
     - medium
     - The gate netlist (58 cells from the flow's synthesis, since H3 below
       the flow's routed netlist) only where the logic acts: power_up, enable and trim run the product top with the
       register, every other bench the analog top with SEL tied to code 8
       by the kit's conb_1 cells.
     - one timed full ``signoff run``, recorded in the README
     - met: 22 min for the whole configuration (rows 15.6 min, faults
       6.5 min) and 27 min for ``.ci/run`` on 8 cores; power_up 36 s and
       enable 35 s at tt with the register, the trim bench 2.7 min a corner
   * - R26
     - One res_high_po segment a trim step cannot track the replica, because
       of its contact heads.
     - medium
     - A fine string of equal units as the whole top section: fifteen steps
       of fourteen 1.41/3.34 units in parallel above a 1.41/61.6 body. Long
       units beside a chain of short ones tracked within 0.017% but put
       2.4 kOhm on tap 8, which cost supply rejection (notes 060 to 062).
     - row rtrim_tracking at every corner; trim rows (steps, monotonic,
       residual) at every corner
     - met: 0.0026 to 0.040% at code 8 (rtrim, schematic); the outputs' step
       0.476 to 0.523% a code, monotonic, and at most 0.096% left after trim
       (trim, mirror extracted)

Review of the modes as built
----------------------------

The changed plan for the modes (the cascode hold in place of the enable-driven
VBC switch, the chosen lane RCs and well filter, the enable, isolation and
psrr benches) was reviewed again by a reviewer given only the specification,
the plan and the changed blocks. It ran ngspice on the kit's binned library
(``sky130.lib.spice``) on its own decks, schematic only, with no mismatch and
no extracted layout. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - What was done
     - Covered by, result
   * - F1
     - The op-amp's pair (w = 100, one finger) and second stage (w = 140) lie
       outside the width bins of the kit's binned library, which stops with
       "could not find a valid modelname".
     - low
     - Not a fault of the sign-off runs, which use the kit's continuous
       models (``libs.tech/combined/continuous``), where these widths are
       valid. The drawn op-amp of the next issue splits them into fingers.
     - every bench runs as it stands; the drawn op-amp
   * - F2
     - Lanes that switch together add their kicks: with three lanes opened and
       reconnected at once, the fourth moved 5.5% (fs_hot_lowv), 5.0%
       (ff_hot), 3.8% (tt), 2.2% (ss_cold).
     - medium
     - Not mended here. The rows cover one lane at a time, as the lanes are
       specified; the group case is a printed stretch row, and the datasheet
       states the figure.
     - stretch row isolation_group_peak (``isolation_group`` bench): missed, printed: 2.50 to 5.04% (fs_hot_lowv), extracted mirror
   * - F3
     - A cascode hold that never engages (its pull-up gate typed on VDD) passed
       every row at the five corners, and with the hold removed the enable
       bench showed only 0.03%.
     - medium
     - The enable bench prints VBC with EN low, held to 0.1 V by the row
       enable_cascode_hold. Both slips are planted faults.
     - faults hold_pull_up_on_vdd and vbc_hold_left_out on
       enable_cascode_hold: both caught (VBC 0.88 and 1.36 V at tt); the clean design holds VBC
       under 1 uV
   * - F4
     - The planted hold slip overshoots at ss_cold alone (34% in the reviewer's
       decks, 61% in ours); the enable bench does not see it.
     - low
     - The slip is caught on enable_cascode_hold at every corner, and on
       power_up_overshoot at ss_cold.
     - faults vbc_hold_left_out and vbc_hold_left_out_ramp: caught at tt on enable_cascode_hold and at ss_cold on
       power_up_overshoot (30.4%)
   * - F5
     - With EN held low through a 1 ms supply ramp, each output delivered up to
       1.51 uA and the supply drew 8.5 uA near VDD = 0.44 V (ff, 85 C), before
       the enable inverters drive the switches.
     - low
     - Stated in the datasheet as a limit of the power-down below 0.6 V of
       supply.
     - not covered by a bench
   * - F6
     - A supply dip from 1.62 to 1.2 V for 2 us left the outputs 15.8% high
       for 2.9 us after recovery (ss_cold), 8.0% for a dip to 0.9 V at ff_hot:
       the op-amp's output winds up while the follower has no headroom.
     - low
     - Stated in the datasheet; a supply outside 1.62 to 1.98 V is outside the
       operating conditions.
     - not covered by a bench
   * - F7
     - The supply sensitivity peaks at the top of the 10 Hz to 10 MHz band at
       every corner, so the peak row reads the edge of a rising curve; the
       reviewer's decks gave 62.4 %/V at 100 MHz at ss_cold.
     - low
     - Stated with the datasheet's plot. The 100 MHz figure is the stretch
       row's, from the sign-off run.
     - rows psrr_peak and psrr_100m: peak 22.9 %/V at ss_cold (pending), 100 MHz 46.3 to 74.7 %/V
       (stretch, missed)
   * - F8
     - A supply rising in 100 ns left the cascode well 0.72 V behind VDD at
       ff_hot, the master cascode's source 0.54 V above its well.
     - low
     - Stated in the datasheet: the supply must take at least 1 us to rise
       (0.07 V at 1 us).
     - not covered by a bench

The reviewer also checked and found sound: settling after the ramp with EN
tied to VDD in 12.1 to 14.1 us at the locked corners and 11.6 to 14.8 us at
eight crossings, with no overshoot; EN rising 2 to 12 us into the ramp and
EN glitches of 20 ns to 3 us (peak +1.5%, settled within 5.5 us), the hold
never latching a wrong state; with EN low 134 to 525 nA of supply and up to
18.4 nA an output (18.7 nA at fs, 85 C, 1.98 V, against 20 nA); the
start-up sense slip caught on the supply current (89 to 99 uA).

Review of the trim as built
---------------------------

The trim as built (the string, the analog top, the register and its gate
netlist, the trim bench) was reviewed by a reviewer given the specification,
the plan's modes and trim, and the design's files. The reviewer ran decks of
its own on scratch copies at tt unless a row says otherwise. Two faults were
found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - T1
     - RST_N released 75 to 125 ps after a CLK edge began, with LOAD high and
       CODE 0, left SEL0 and SEL8 both high until the next load (register
       alone, 100 ps edges). OUT0 is then 19.49 uA on the analog top, 1.26%
       above code 0, and with no bit set the loop opens and OUT0 reaches
       2.4 times its value.
     - medium
     - An arming flip-flop: the first edge after a reset loads nothing, so
       the racing edge samples every bit's reset value (note 024).
     - trim_reset bench and its two rows at every corner; the logic bench's
       reference model knows the arming edge
     - met at tt (``signoff sim ... trim_reset --corner tt``): 0 of 9
       copies off one-hot, against 2 of 9 without the fix; every corner in
       CI
   * - T2
     - A code table rounded to 0.5% a code gives a residual of 0.389% at an
       OUT0 error of +3.9% (computed from the rtrim bench's currents at tt,
       not simulated), against 0.258% with the measured table.
     - low
     - The production procedure computes the code from the measured table of
       OUT0 at every code over code 8, which the datasheet prints.
     - the datasheet's codes table, from the trim bench
     - the table is printed; its columns move by under 0.05% between
       corners

The reviewer also checked and found sound, on the string of note 060 (the
string was then replaced by that of note 062, whose own figures are in the
rtrim rows): code loads of 8 to 0, 0 to 15 and 15 to 8 while the IP runs
are monotonic and never pass their new value, SENSE stays within 0.279 to
0.312 V, and the outputs settle to 0.1% in 3.4 to 4.0 us; with EN low and
the register powered at ff_hot the supply takes 0.47 uA and an output 4.2 nA;
the off switches leak under 16 nV onto SENSE; compliance at code 15 is at
most 0.048% (ff at 85 C and 1.62 V); and code 8 holds OUT0 R / V_REF within
0.08% of 1 from -40 to 85 C without mismatch, so a code chosen at 27 C
holds over temperature. The trim bench and the model pick the code at the
corner that they judge and not at 27 C. The reviewer did not run CLK at
50 MHz into the analog part (the run was stopped after 14 minutes), the
supply ramp with RST_N not held low, CODE changing inside the setup window,
or any of its cases at the other corners.

Review of the drawn leaves
--------------------------

Once every analog leaf was drawn, the CI run of 2026-12-26 (``signoff run``
on every configuration in ``signoff/``) ran every whole-IP row on the six
extracted leaves, with only the trim register as a gate netlist and the
benches' code-8 ties and replica as schematics. Each leaf's configuration
is DRC clean in KLayout's deck and Magic's full rules and matches in LVS.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Case
     - Severity
     - What was done
     - Covered by, result
   * - L1
     - A matched unit merged into a wider device by extraction would lose
       its own mismatch draw, and the offset and matching runs would read
       too little spread.
     - medium
     - The extracted netlists of the six leaves were read for this review
       (``build/signoff/akb_X/netlists/akb_X.spice`` of each leaf's run):
       the op-amp has 10 pair units of 25/10 (8 and 2 dummies), 10 load
       units of 20/10, 10 bias units of 4/2, 8 second-stage fingers of
       17.5/2, 5 MIM units and 3 Rz strips; the bias core 8 NMOS units of
       4/4 (4 K units, XMref, the sense and 2 dummies), 4 PMOS units and 3
       resistor strips; the string 240 units of 1.41/3.34 (210 and 30 dummy
       strips), 2 body strips and 16 switches; the follower 4 fingers; the
       mirror as in the table above. Every one is a device of its own, with
       no m=.
     - offset and matching rows, CI: 2.23 mV and 0.31%
   * - L2
     - Faults planted in a drawn leaf's schematic (no_startup,
       startup_hold_left_out, pair_zero_dropped) go blind once the leaf has
       a layout key (M4 of the plan's review).
     - medium
     - Each entry runs its bench on the patched copy's schematics
       (``--schematic``). The injector's drain strap is also left out of
       ``layout/akb_bias.tcl`` (``no_startup_drawn``), and one INP unit's
       gate is wired to INN in ``layout/akb_opamp.tcl``
       (``pair_finger_on_inn``), each caught by LVS of its leaf.
     - faults, CI: all 8 of the whole IP's and the three leaves' caught
   * - L3
     - The first follower bench put the knee 1% under the current at
       V_DS = 0.6 V, which channel-length modulation alone reaches at
       0.30 V, for a margin of about 30 mV.
     - low
     - The knee is taken 1% under the saturation line instead (note 100).
     - follower_vds_margin, CI, akb_follower: 193 mV at fs_hot_lowv
   * - L4
     - The trim body was typed 61.625 um long and is drawn 61.62 um on the
       generator's grid.
     - low
     - The schematic and its generator give 61.62 um (note 102).
     - rtrim_alone_tracking, CI, akb_rtrim: 0.032%

What the extracted leaves moved, against the CI run of 2026-12-25 with the
mirror alone extracted (worst over the locked corners):

.. list-table::
   :header-rows: 1

   * - Row
     - Mirror extracted
     - Every leaf extracted
   * - accuracy (dc.err_pct)
     - 0.081%, fs_hot_lowv
     - 0.089%, fs_hot_lowv
   * - offset (dc.vos_mv, mean +/- 3 sigma)
     - 2.06 mV, fs_hot_lowv
     - 2.23 mV, fs_hot_lowv
   * - matching (dc.d_pct)
     - 0.30%, ss_cold
     - 0.31%, ss_cold
   * - phase_margin (loop.pm_deg)
     - 75.0 deg, fs_hot_lowv
     - 75.7 deg, fs_hot_lowv
   * - loop_gain (loop.gain_db)
     - 73.0 dB, fs_hot_lowv
     - 73.0 dB, fs_hot_lowv
   * - step (step.overshoot_pct)
     - 1.8%, ff_hot
     - 1.6%, ff_hot
   * - startup (power_up.settle_us)
     - 14.6 us, ss_cold
     - 14.7 us, ss_cold
   * - psrr_1m (psrr.s1m_pct_v)
     - 5.68 %/V, ss_cold
     - 5.72 %/V, ss_cold
   * - psrr_peak (psrr.peak_pct_v)
     - 23.0 %/V, ss_cold
     - 23.2 %/V, ss_cold
   * - trim_residual
     - 0.096%, fs_hot_lowv
     - 0.105%, fs_hot_lowv

Each side of the pair is now four units of a quarter of its old area, and
every unit draws its own mismatch, so the 50 offset samples are new draws. The 3 sigma
moved by 0.17 mV, within the spread that 50 samples give, while the mean
stays near zero: the op-amp alone on its extracted netlist reads 0.015 to
0.049 mV of systematic offset over the corners (CI, akb_opamp), and the
whole IP's dc bench 0.024 mV at tt without mismatch (the nominal dc run of
the CI run). The phase margin rose by 0.7 deg. The
schematics' estimated wire-load capacitors gave way to the extracted ones
and the second stage to eight fingers, and no run separated the two. The
supply rows moved by under 1% and stay pending with their new figures.

Review of the register as routed
--------------------------------

The review of the plan for the register as routed and the macro found four
faults that belong to the register: H1, H3, M1 and M2 below (the IDs of that
review). Each was fixed as the plan asked, and the CI run of 2026-12-26 covers
it at the five locked corners on the extracted leaves and the register's
routed netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - H1
     - The product top with its register, CLK at 500 kHz with 2 ns edges
       through 200 Ohm, loaded code 0 and then code 15. At ff_hot the load
       of code 0 left every SEL bit low, so the loop opened and OUT0 fell to
       0.07 uA, and after code 15 it read 70.5 uA. At fs, -40 C, 1.62 V the
       load left no bit set. The flip-flops lost their state on the falling
       clock edge in ngspice at the default reltol with gear and a 50 ns
       step limit, and no bench read the register's state.
     - high
     - Every deck in which the register runs (power_up, enable, trim,
       trim_reset and the new clock deck) uses reltol = 1e-4 and drives CLK,
       RST_N, LOAD and CODE through 200 Ohm with 2 ns edges. Each checks SEL
       at the string's pins in every window that it measures: exactly the
       loaded line above 0.9 VDD and every other below 0.1 VDD. The enable
       bench also clocks a load of code 3 with EN low, which must not load.
     - rows power_up_sel, enable_sel, trim_sel, trim_reset_sel and
       clock_sel at every corner; fault ``sel_swapped`` (SEL8 and SEL9
       crossed between the register and the string)
     - Met. Every SEL-check row is 0 at every corner, so the routed
       netlist held its code in every window of the five decks. The planted
       swap gave power_up_sel = 1 at tt (``signoff sim ... power_up --corner
       tt`` on the patched copy). The CI run caught the earlier SEL5 and SEL6
       swap with clock_sel = 4 at every corner. The edge sweep of ``make
       edges`` found that slower CLK edges lose codes in ngspice (note 130),
       so the datasheet asks for edges of 5 ns at most.
   * - H3
     - The simulated register was the synthesis netlist, while the chip
       holds the routed one, and the SPICE writer carried a Verilog
       tokenizer and parser of its own (490 lines).
     - low
     - The register's SPICE is written from the flow's final routed netlist
       (``6_final.v``): Yosys reads it and writes JSON, and
       ``logic/netlist2spice.py`` (91 lines) orders each cell's pins from
       the kit's cell netlists. The gate-level Icarus benches run on the
       same routed netlist, from a flow run of their own.
     - logic_gate_failures and logic_gate_unknowns; every clocked deck
     - Met. The gate-level Icarus benches pass on the routed netlist with no
       failure and no unknown, and every clocked deck simulates its 76 cells.
       The routed GDS also holds one antenna diode, fill and taps, which the
       macro's LVS must account for.
   * - M1
     - A free-running clock in the trim bench costs about 55 time points a
       cycle, about 50 minutes a corner at 10 MHz.
     - high
     - The trim bench pulses CLK only around each load. The ``clock`` deck
       runs the product top with code 5 loaded, CLK at 50 MHz for 1 us with
       EN high and then 1 us with EN low.
     - clock_deviation and clock_sel at every corner; the CI run's time
     - Met. The clock bench took about 4 minutes a corner,
       clock_deviation is 2.3e-5% at worst (ff_hot) and clock_sel 0 at every
       corner. The whole CI run took 38 minutes on a shared machine (README).
   * - M2
     - With EN low and CLK running, the register's clock tree drew 2 to
       17 uA at 10 to 50 MHz, against 1 uA for the whole IP, and the enable
       bench held CLK low.
     - high
     - ``akb_trim`` takes EN and gates CLK at its root in an instantiated
       ``sky130_fd_sc_hd__and2_1`` with EN on B, whose transistor sits next
       to VSS. The flow keeps the cell and the CLK net untouched
       (``logic/flow/clock_gate.tcl``), and ``logic/flow.py`` stops if the
       CLK port reaches anything but the gate's A pin. The datasheet asks
       that LOAD is low around EN's edges.
     - clock_supply_off at every corner; the logic bench's EN-low case
     - Met. With EN low the IP draws 0.476 uA at worst (ff_hot) with CLK
       at 50 MHz, the same as with CLK stopped (0.474 uA), and the enable
       bench's load with EN low left SEL at code 8 at every corner.

Review of one lane powered down
-------------------------------

The review of the plan for the lane power-down found four faults in its
first idea, switching a lane off at its cascode alone (L1 to L4), and one
in the supply rows (H2). Each was fixed as the plan asked, and the CI run of
2026-12-26 covers them at the five locked corners on the extracted leaves,
with every lane device drawn. D1 was found later, in the documents.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - L1
     - One lane switched off at its cascode alone: the lvt cascode at
       V_SG = 0 leaks 47 to 163 nA into the off output at ff_hot and
       fs_hot_lowv.
     - high
     - A standard-V_T PMOS, the strap switch, in the units' source strap of
       every branch (160/0.5 in 16 fingers for the master and each lane,
       30/0.5 for the copy), off in an off lane.
     - lanes_output_off at every corner
     - Met. The off lane's output carries at most 0.76 nA (ff_hot), at
       0.6 V and at VSS.
   * - L2
     - The lane's cascode-gate capacitor, precharged to VDD while the lane
       is off, dumps into the shared VBC when the lane returns, and the
       other lanes move by 2.3 to 4.6%.
     - high
     - Each lane has a cascode bias VBC_k of its own (a diode, a copy of the
       NC sink and their switches), held low with the lane off. The master
       cascode keeps VBC.
     - lanes_peak_one and lanes_late_one at every corner; fault
       ``lane_shared_vbc``
     - Met. The other outputs move by at most 0.96% (tt) and are within
       0.027% 5 us after each edge. With lane 1's bias on the shared VBC
       (the planted fault) they moved by 4.86% at tt on the patched
       schematic, and the CI run's fault entry saw lanes_peak_one missed.
   * - L3
     - The returning lane's drain kick, held on its own gates by the lane's
       RC, overshoots it by 12.2 to 15.3%.
     - medium
     - The strap switch's gate is slewed over 1 to 1.3 us. Slewing alone did
       not spread the units' channel charge (note 170), so a detector on the
       strap's gate turns a dummy of eleven units on GU_k on or off at the
       moment the units turn, and the dummy gives the charge back.
     - lanes_overshoot and lanes_on_time at every corner
     - Met. The returning lane is within 1% after 1.69 us at most and
       does not overshoot.
   * - L4
     - Three lanes switched on one edge move the fourth by 16 to 30% and
       leave it 0.4 to 1.7% off 5 us later.
     - high
     - The per-lane cascode bias, the slew and the charge return of L2 and
       L3.
     - lanes_peak_three and lanes_late_three at every corner
     - Met at the locked corners: 1.94% peak (fs_hot_lowv) and 0.078%
       5 us later (ff_hot). Missed by a little at four crossings (R1 below).
   * - H2
     - The supply rows missed at ss_cold (5.72 and 23.2 %/V) and at two
       crossings.
     - medium
     - The cascode row redrawn with its straps outside the fingers (note 180),
       unit drains in li (note 182), larger lane capacitors (notes 183 and
       185) and a shorter well resistor.
     - psrr_1m and psrr_peak at every corner, and ``make crossings``
     - Met on OUT0: 3.18 %/V at 1 MHz and 19.3 %/V at the peak at ss_cold,
       and met at every crossing. The 100 MHz stretch figure rose to 94.6 %/V.
   * - D1
     - The documents gave OUT0's supply figures as the IP's, claimed no
       overshoot on any supply ramp, and left RST_N free at power-up.
     - low
     - Datasheet and README narrowed, no circuit change.
     - ``signoff/pending``
     - OUT1 to OUT3's peak at ss_cold is listed.

The lane circuit as built adds a charge return that the plan did not have,
so the changed plan went to a review of its own, given only the
specification and the changed plan, with its own transistor emulation of
the mirror from the kit's devices. It found the four faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Result
   * - R1
     - Three lanes switched off on one edge leave OUT0 0.137% off 5 us later
       at ff, 85 C, 1.98 V and 0.157% at fs, 85 C, 1.98 V, against 0.1%, in
       the emulation: the eleven-unit dummy leaves a few percent of the
       units' charge unmatched when hot.
     - high
     - Suggested: a twelve-unit dummy (0.045% in the emulation).
     - Confirmed at crossings, not at the locked corners (ff_hot 0.078%):
       0.119% at fs, 85 C, 1.98 V, high R and 0.112% at 1.62 V, and the peak
       at 2.10% and 2.02% at two others. The twelve-unit dummy has not been
       tried yet, and the four misses are listed in ``signoff/pending``.
   * - R2
     - With EN low both detector devices are off and DET_k floats. In the
       emulation the inverter behind it drew 23 to 66 uA a lane.
     - high
     - The inverter became a NAND with HOLDB, which holds COMP_k high and
       cuts its pull-down with EN low (note 175); a new ``standby`` bench
       takes the operating point with EN low and every lane enabled, then
       disabled, with rows of 1 uA at every corner.
     - Confirmed on the mirror's schematic: 3.54 uA with every lane
       disabled at sf, -40 C, 1.98 V, low R, DET0 at 0.645 V. With the NAND
       the standby rows read at most 0.46 uA at the locked corners and
       0.54 uA at the crossings.
   * - R3
     - The changed plan gave the dummy's state with the lane off as "COMP_k
       low". COMP_k is high then, and a dummy built to the text would double
       the kick (4.0% at tt with no dummy at all, in the emulation).
     - low
     - A slip of the plan's text: the circuit has COMP_k high and the dummy
       on while the lane is off.
     - No change to the circuit; the lanes rows are met.
   * - R4
     - The quiescent budget of 105 uA leaves out the four detectors' sinks,
       about 0.94 uA each.
     - low
     - Counted: the quiescent row's figure is the whole supply current.
     - The quiescent row reads 98.6 uA at tt with every lane on, the
       detectors' sinks included, against 105 uA in the budget.

Crossings
---------

Outside CI, ``make crossings JOBS=6`` ran the whole IP's dc, loop, rtrim,
compliance, headroom, power_up, enable, isolation and psrr benches and each
drawn leaf's own bench, nominal (no mismatch), on the six extracted leaves
(the headroom bench on the schematic, because it probes devices), at the
skew crossings (sf and fs, each at -40 and 85 C, 1.62 and 1.98 V, with res
and cap low and high) and three more (ff and ss hot at 1.62 V with low R, ss
cold at 1.98 V with high R), 2026-12-26, with the trim string at code 8 and
the trim register in the power_up and enable benches. The table is in
``crossings/results.md`` (crossings/table.py's output), with what makes a
crossing fail and the two benches that were mended and run again before the
table was printed (the headroom probes of the split op-amp, and the bias
core bench's operating point at sf, -40 C, 1.62 V, high R, note 112, now a
corner of the bias core's own configuration).

Six crossings met every check. The other thirteen miss only the supply
rows that are pending at the locked corners: 1 MHz sensitivity up to
6.21 %/V (fs_cold_lowv_rhigh) and its peak up to 24.1 %/V
(sf_cold_lowv_rhigh), all at -40 C or with high R. On the schematic the
same crossings had read at most 4.76 and 18.2 %/V, so the extracted leaves
move them, as at ss_cold, where note 022 traced the rise to the drawn
mirror's wiring. Every other figure is met at every crossing: the least margin is the
mirror's master cascode (57 mV at fs_hot_highv_rlow), the pair keeps
0.195 V and the tail 0.179 V, the enable buffer switches at 0.353 to 0.458
of VDD, and the bias core starts everywhere.

With the register simulated as routed, ``make crossings JOBS=3
BENCHES="power_up enable clock trim_reset"`` ran the four benches that hold
it again at the 19 crossings (2026-12-26, extracted leaves), and every
crossing met every check: no SEL window wrong, the supply current with EN
low and CLK at 50 MHz at most 0.549 uA, the outputs' deviation while CLK runs
at most 3.7e-5%, and the power-up settled within 15.0 us (``crossings/results.md``).

With the mirror redrawn and its lane devices drawn, ``make crossings JOBS=3
BENCHES="psrr lanes standby"`` ran the supply, lanes and standby benches at
the 19 crossings (2026-12-26, extracted leaves). The supply rows are met on
OUT0 at every crossing (at most 3.66 %/V at 1 MHz and 19.9 %/V at the
peak), which closes H2, and the standby current is at most 0.54 uA. Four
crossings miss a three-lane row: the peak at ss, 85 C, 1.62 V, low R
(2.10%) and at fs, -40 C, 1.98 V, high R (2.02%), and the change 5 us after
the edge at fs, 85 C, high R (0.119% at 1.98 V and 0.112% at 1.62 V), as
R1 predicted. They stay listed in ``signoff/pending``. The other benches were
not run again on this drawing.
