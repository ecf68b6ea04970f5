akabiastree datasheet
=====================

akabiastree turns the 0.3 V tap of the chip's bandgap into four matched 20 uA
sourcing currents for the lanes of an optical-link transceiver, on SKY130. The
current is set by an on-chip 15 kOhm res_high_po resistor, I = VREF / R, so it
tracks the poly termination and load resistors of the receive front ends.
Every figure on this page names the run that made it and the netlist it ran
on: the mirror array is drawn (``layout/akb_mirror.tcl``) and its extracted
netlist is used wherever signoff runs the whole IP; the op-amp, bias core,
follower and resistor are schematics.

How it works
------------

A two-stage Miller op-amp forces VREF onto the resistor node VR through an
nfet_01v8_lvt source follower. The follower's drain current, VR / R, is drawn
out of MIN, the gate node of a low-voltage cascoded pfet_01v8_lvt mirror, and
the mirror copies it 1:1 to OUT0 to OUT3. Because the master's cascode drains
into the mirror gate, MIN sits one V_SG below VDD (0.64 V at 1.62 V, ss,
-40 C, low R), which leaves the follower its headroom. MIN is outside the
loop, because the follower is a cascode for it.

The op-amp has a pfet_01v8_lvt pair of 1000 um2 a side (wells on VDD), an
nfet_01v8_lvt mirror load of 80/10 that runs near weak inversion, so that the
pair stays saturated at fs, 85 C, 1.62 V, and an NMOS common-source second
stage. It is
compensated by 9 pF of cap_mim_m3_1 in series with a 5.3 kOhm res_high_po
nulling resistor, the same poly as the bias core's resistor, so the zero
follows 1/gm6 over corners. A beta-multiplier core with a start-up injector
biases the op-amp's tail (10 uA) and second-stage source (30 uA) through VBP.
The injector ties VBP to the NMOS gates while a sense node is high, and a copy
of the core's NMOS pulls that node low once the core conducts. The injector
then carries under 1 pA, but the sense node's long-channel pull-up draws 0.16
to 0.42 uA at all times (block-level runs of the first cut at the four
corners, schematic; that bench was not kept).

The mirror's cascode bias VBC comes from a weak pfet_01v8_lvt diode fed by an
NMOS mirror from a copy device (3 of the 16 master units) whose gate is MIN.
VBC therefore carries 3/16 of the reference current at every corner, and the
master sits 0.07 to 0.09 V above V_DSAT whatever the resistor corner. The copy
conducts whenever MIN is pulled low, so the cascode bias cannot stay off.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VREF
     - input
     - bandgap tap, 0.3 V, through up to 10 kOhm of source resistance
   * - OUT0 to OUT3
     - output
     - 20 uA sourcing currents, 0.2 to 0.95 V compliance
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - 0 V

Figures
-------

From ``signoff run signoff/akabiastree.toml`` (2026-12-25, as CI runs it; the
mirror extracted from its layout, the other blocks schematic; 50 fixed-seed
mismatch samples for the offset and matching rows) and ``signoff run
signoff/akb_mirror.toml`` for the mirror alone. The worst value over the five
locked corners (tt, ss_cold, ss_cold_rlow, ff_hot, fs_hot_lowv) is given with
its corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
     - Netlist
   * - Output current error, after power-up (power_up.err_pct)
     - 1.5%
     - 0.076%
     - fs_hot_lowv
     - mirror extracted
   * - Output current error, outputs at 0.6 V (dc.err_pct)
     - 1.5%
     - 0.076%
     - fs_hot_lowv
     - mirror extracted
   * - Op-amp offset in the loop, mean +/- 3 sigma (dc.vos_mv)
     - 6 mV (stretch 3 mV)
     - 1.79 mV
     - fs_hot_lowv
     - mirror extracted
   * - OUT0 against OUT3, one sigma (dc.d_pct)
     - 0.6%
     - 0.25%
     - ss_cold
     - mirror extracted
   * - Compliance, 0.2 to 0.95 V (compliance.dev_pct)
     - 1%
     - 0.054%
     - fs_hot_lowv
     - mirror extracted
   * - Compliance at 85 C, 1.62 V, low R (project row)
     - 1%
     - 0.052%
     - ff devices
     - mirror extracted
   * - Mirror alone, compliance, fed V_REF/R (mirror.dev_pct)
     - 1%
     - 0.054%
     - fs_hot_lowv
     - extracted
   * - Loop phase margin (loop.pm_deg)
     - 55 deg
     - 75.5 deg
     - fs_hot_lowv
     - mirror extracted
   * - Loop DC gain (loop.gain_db, project row)
     - 60 dB
     - 73.5 dB
     - fs_hot_lowv
     - mirror extracted
   * - Overshoot of VR for a 10 mV step (step.overshoot_pct)
     - 13%
     - 2.7%
     - ff_hot
     - mirror extracted
   * - Settling after a 10 us supply ramp (power_up.settle_us)
     - 20 us
     - 11.6 us
     - ss_cold
     - mirror extracted
   * - Bias core current at 20 us over its on state (bias_start.ratio)
     - 0.99 to 1.01
     - 1.000
     - every corner
     - mirror extracted
   * - Quiescent current less the outputs (power_up.iq_ua)
     - 130 uA at tt
     - 79 uA
     - tt
     - mirror extracted

The loop's unity gain lies between 0.61 MHz (ss_cold) and 1.01 MHz (ff_hot),
and its DC gain between 73.5 dB (fs_hot_lowv) and 77.7 dB (ff_hot). During
the supply ramp the outputs overshoot briefly (to 38.5 uA at tt, near 9.2 us)
while the op-amp's output slews up ahead of the loop. They stay within 1%
from 10.4 us at tt.

.. image:: power_up_tt.png

.. image:: loop_fs_hot_lowv.png

.. image:: compliance_ss_cold_rlow.png

The plots come from ``make plots``: power_up at tt, loop at fs_hot_lowv (the
least gain and phase margin) and compliance at ss_cold_rlow, each with the
mirror extracted.

Operating point and headroom
----------------------------

From ``make headroom`` (the ``headroom`` bench at the five locked corners,
``signoff sim ... --schematic``, nominal, outputs at 0.6 V unless the row
says otherwise; the table is ``doc/headroom_table.py``'s output). The bench
probes devices, so it runs on the schematic. Headroom is V_DS - V_DSAT of one
device of each kind, in volts.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - fs_hot_lowv
   * - OUT0 current (uA)
     - 20.02
     - 18.23
     - 24.34
     - 22.55
     - 22.73
   * - supply current with outputs (uA)
     - 159
     - 131
     - 182
     - 200
     - 200
   * - V(MIN)
     - 0.994
     - 0.679
     - 0.640
     - 1.290
     - 0.973
   * - V(VBC)
     - 0.821
     - 0.533
     - 0.472
     - 1.091
     - 0.766
   * - V(VG), op-amp output
     - 0.891
     - 0.951
     - 0.966
     - 0.843
     - 0.900
   * - V(TAIL), op-amp pair sources
     - 1.060
     - 1.164
     - 1.187
     - 0.979
     - 0.881
   * - V(VBP)
     - 1.020
     - 0.741
     - 0.686
     - 1.258
     - 0.940
   * - bias PMOS mirror (copy, diode)
     - 0.77, 0.50
     - 0.68, 0.69
     - 0.61, 0.71
     - 0.81, 0.32
     - 0.39, 0.26
   * - bias NMOS (reference, K side)
     - 0.56, 0.83
     - 0.63, 0.61
     - 0.64, 0.53
     - 0.51, 0.99
     - 0.55, 0.68
   * - op-amp tail
     - 0.457
     - 0.270
     - 0.208
     - 0.602
     - 0.321
   * - op-amp pair (INN, INP)
     - 0.461, 0.459
     - 0.569, 0.564
     - 0.557, 0.552
     - 0.351, 0.352
     - 0.198, 0.196
   * - op-amp load (diode, output)
     - 0.39, 0.39
     - 0.46, 0.46
     - 0.47, 0.47
     - 0.34, 0.34
     - 0.38, 0.38
   * - op-amp second stage (NMOS, source)
     - 0.83, 0.63
     - 0.91, 0.48
     - 0.92, 0.43
     - 0.76, 0.74
     - 0.81, 0.30
   * - follower
     - 0.60
     - 0.31
     - 0.26
     - 0.88
     - 0.56
   * - mirror copy, NMOS diode, NMOS sink
     - 0.92, 0.45, 0.66
     - 0.77, 0.52, 0.41
     - 0.72, 0.53, 0.33
     - 1.05, 0.39, 0.90
     - 0.62, 0.43, 0.57
   * - mirror VBC diode
     - 0.52
     - 0.73
     - 0.74
     - 0.33
     - 0.27
   * - mirror master, master cascode
     - 0.078, 0.345
     - 0.076, 0.578
     - 0.086, 0.571
     - 0.072, 0.136
     - 0.072, 0.071
   * - mirror output, output cascode, OUT0 at 0.6 V
     - 0.080, 0.739
     - 0.077, 0.657
     - 0.086, 0.611
     - 0.076, 0.825
     - 0.076, 0.443
   * - mirror output, output cascode, OUT0 at 0.95 V
     - 0.078, 0.389
     - 0.075, 0.307
     - 0.084, 0.262
     - 0.074, 0.476
     - 0.072, 0.094

The op-amp pair keeps at least 0.196 V at every corner, least at
fs_hot_lowv, where it had been in triode before the load was mended. The
mirror's master and its cascode keep 71 and 72 mV at fs_hot_lowv, and
OUT0's cascode 94 mV with OUT0 at 0.95 V: the 100 mV that the plan aims for is
not reached on these devices there (the room at that corner is less than
their two V_DSAT plus 0.2 V, and VBC is not moved). Compliance holds there,
at 0.054%. At the skew crossings outside the locked corners, the mirror keeps
61 to 95 mV on its least device (crossing table in the design review).

Area
----

The drawn mirror array (master, OUT0 to OUT3, copy units, dummies, cascode
row, VBC diode and NMOS sink) is akb_mirror.area_um2 = 17357 um2, its
bounding box of 175.8 by 98.7 um (``signoff run signoff/akb_mirror.toml``,
from its LVS). It is clean in KLayout's DRC deck and Magic's full rules, and
its LVS matches.

.. image:: akb_mirror_layout.png

The other blocks are not drawn. As an estimate from device areas only,
marked so: about 3900 um2 of gate and 4500 um2 of MIM in the op-amp, and under
500 um2 in the bias core, follower and resistor.

Not yet covered
---------------

The Python model of errors and noise and the circuit fault that must move a
model figure are not built. They are listed in ``signoff/pending``.
