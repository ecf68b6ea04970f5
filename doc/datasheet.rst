akabiastree datasheet
=====================

akabiastree turns the 0.3 V tap of the chip's bandgap into four matched 20 uA
sourcing currents for the lanes of an optical-link transceiver, on SKY130. The
current is set by an on-chip 15 kOhm res_high_po resistor, I = VREF / R, so it
tracks the poly termination and load resistors of the receive front ends.
Every figure on this page comes from the schematic netlists (no layout is drawn
yet) and names the run that made it.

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
nfet_01v8_lvt mirror load and an NMOS common-source second stage. It is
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
master sits about 0.1 V above V_DSAT whatever the resistor corner. The copy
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

From ``signoff run signoff/akabiastree.toml`` (schematic netlists, 50
fixed-seed mismatch samples for the offset and matching rows). The worst value
over the four locked corners is given with its corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
   * - Output current error, after power-up (power_up.err_pct)
     - 1.5%
     - 0.13%
     - ff_hot
   * - Output current error, outputs at 0.6 V (dc.err_pct)
     - 1.5%
     - 0.13%
     - ff_hot
   * - Op-amp offset in the loop, mean +/- 3 sigma (dc.vos_mv)
     - 6 mV (stretch 3 mV)
     - 1.71 mV
     - ff_hot
   * - OUT0 against OUT3, one sigma (dc.d_pct)
     - 0.6%
     - 0.33%
     - ss_cold
   * - Compliance, 0.2 to 0.95 V (compliance.dev_pct)
     - 1%
     - 0.065%
     - ss_cold
   * - Compliance at 85 C, 1.62 V, low R
     - 1%
     - 0.057%
     - ff devices
   * - Loop phase margin (loop.pm_deg)
     - 55 deg
     - 70.0 deg
     - ff_hot
   * - Overshoot of VR for a 10 mV step (step.overshoot_pct)
     - 13%
     - 4.4%
     - ff_hot
   * - Settling after a 10 us supply ramp (power_up.settle_us)
     - 20 us
     - 11.0 us
     - ss_cold
   * - Bias core current at 20 us over its on state (bias_start.ratio)
     - 0.99 to 1.01
     - 1.000
     - every corner
   * - Quiescent current less the outputs (power_up.iq_ua)
     - 130 uA at tt
     - 79 uA
     - tt

The loop's unity gain lies between 0.62 MHz (ss_cold) and 0.99 MHz (ff_hot),
and its DC gain between 71.5 dB (ff_hot) and 83.3 dB (ss_cold). During the supply
ramp the outputs overshoot briefly (to about 29 uA at tt, near 8.5 us) while
the op-amp's output slews up ahead of the loop. They are within 1% from
10.4 us.

.. image:: power_up_tt.png

.. image:: loop_ff_hot.png

.. image:: compliance_ss_cold_rlow.png

The plots come from ``make plots``: power_up at tt, loop at ff_hot and
compliance at ss_cold_rlow, schematic.

Operating point and headroom
----------------------------

From ``make headroom`` (the ``headroom`` bench, ``signoff sim ... --schematic``,
nominal, outputs at 0.6 V) and, for the last two columns, the same bench with
``--at vdd=1.62`` on ff_hot and ``--at temp=85`` on ss_cold_rlow. Headroom is
V_DS - V_DSAT of one device of each kind, in volts.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - ff, 85 C, 1.62 V
     - ss, 85 C, 1.62 V
   * - OUT0 current (uA)
     - 20.02
     - 18.23
     - 24.34
     - 22.57
     - 22.57
     - 22.90
   * - supply current with outputs (uA)
     - 159
     - 131
     - 182
     - 200
     - 196
     - 200
   * - V(MIN)
     - 0.995
     - 0.679
     - 0.641
     - 1.291
     - 0.930
     - 0.791
   * - V(VBC)
     - 0.822
     - 0.534
     - 0.473
     - 1.092
     - 0.738
     - 0.578
   * - V(VG), op-amp output
     - 0.891
     - 0.951
     - 0.966
     - 0.843
     - 0.848
     - 0.895
   * - V(VBP)
     - 1.020
     - 0.741
     - 0.686
     - 1.258
     - 0.906
     - 0.759
   * - bias PMOS mirror (copy, diode)
     - 0.77, 0.50
     - 0.68, 0.69
     - 0.61, 0.71
     - 0.82, 0.32
     - 0.47, 0.32
     - 0.46, 0.50
   * - bias NMOS (reference, K side)
     - 0.56, 0.83
     - 0.63, 0.61
     - 0.64, 0.53
     - 0.51, 1.00
     - 0.50, 0.65
     - 0.54, 0.49
   * - op-amp tail
     - 0.46
     - 0.27
     - 0.21
     - 0.60
     - 0.30
     - 0.20
   * - op-amp pair (INN, INP)
     - 0.28, 0.27
     - 0.44, 0.43
     - 0.41, 0.40
     - 0.11, 0.10
     - 0.06, 0.05
     - 0.17, 0.16
   * - op-amp load (diode, output)
     - 0.45, 0.46
     - 0.51, 0.52
     - 0.52, 0.53
     - 0.40, 0.41
     - 0.40, 0.41
     - 0.44, 0.45
   * - op-amp second stage (NMOS, source)
     - 0.69, 0.63
     - 0.82, 0.48
     - 0.81, 0.43
     - 0.56, 0.74
     - 0.57, 0.38
     - 0.62, 0.36
   * - follower
     - 0.60
     - 0.31
     - 0.26
     - 0.88
     - 0.52
     - 0.38
   * - mirror copy, NMOS diode, NMOS sink
     - 0.92, 0.45, 0.66
     - 0.77, 0.52, 0.41
     - 0.72, 0.53, 0.34
     - 1.05, 0.39, 0.90
     - 0.69, 0.39, 0.54
     - 0.68, 0.43, 0.38
   * - mirror VBC diode
     - 0.52
     - 0.73
     - 0.74
     - 0.33
     - 0.33
     - 0.52
   * - mirror master, master cascode
     - 0.10, 0.33
     - 0.10, 0.57
     - 0.11, 0.56
     - 0.10, 0.12
     - 0.10, 0.13
     - 0.12, 0.28
   * - mirror output, output cascode
     - 0.11, 0.73
     - 0.10, 0.65
     - 0.11, 0.60
     - 0.11, 0.81
     - 0.10, 0.46
     - 0.12, 0.47

The output cascode's figure is at 0.6 V on the output. At 0.95 V it loses
0.35 V, which leaves about 0.11 V at ff, 85 C, 1.62 V, the worst case for
compliance. The op-amp pair has its least margin at the same crossing (0.05 V).
It is still saturated there, and the loop keeps about 62 dB of gain.

Area
----

The layout is not drawn yet. The devices add up to about 7500 um2 of gate in
the mirror (98 units of 5.6/11.2 and five 180/1.5 cascodes), 2700 um2 of gate
and 4500 um2 of MIM in the op-amp, and under 500 um2 in the bias core,
follower and resistor. The mirror's bounding box will be reported as
akb_mirror.area_um2 once it is drawn.

Not yet covered
---------------

The Python model of errors and noise, the drawn and extracted mirror, and the
faults that go with them are not built. They are listed in
``signoff/pending``. Accuracy, matching and compliance run on the mirror's
schematic until it is drawn.
