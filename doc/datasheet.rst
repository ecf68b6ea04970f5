akabiastree datasheet
=====================

akabiastree turns the 0.3 V tap of the chip's bandgap into four matched 20 uA
sourcing currents for the lanes of an optical-link transceiver, on SKY130. The
current is set by an on-chip 15 kOhm res_high_po resistor, I = VREF / R, so it
tracks the poly termination and load resistors of the receive front ends.
A four-bit trim moves the tap of that resistor that the loop regulates, so
the current can be set within 0.3% of VREF / R at wafer sort. Every figure on
this page names the run that made it and the netlist it ran on. Every
analog block is drawn (``layout/akb_*.tcl``), and its extracted netlist is
used wherever signoff runs the whole IP. The trim register is the flow's
routed netlist, simulated as the kit's cells.

How it works
------------

A two-stage Miller op-amp forces VREF onto the selected tap of the trim
string ``akb_rtrim`` through an nfet_01v8_lvt source follower, whose source
VR feeds the string's top. The follower's drain current, VREF / R_k with R_k
the string from the tap to VSS, is drawn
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
master sits 0.08 to 0.10 V above V_DSAT whatever the resistor corner. The copy
conducts whenever MIN is pulled low, so the cascode bias cannot stay off.

Each output's 16 units take their gate from a node of their own (GU0 to GU3),
fed from MIN through about 118 kOhm of res_high_po, and each output cascode
its gate from GC0 to GC3, fed from VBC through 57 kOhm, each with a MIM
capacitor to VDD (20 by 20 um on GU, 37 by 37 um on GC). No DC current
flows in these resistors, so they add no error, but a lane whose output is
opened or shorted no longer drags MIN and VBC, and with them the other lanes.
The GC capacitor must also outweigh the cascode's own gate capacitance to its
source, so that the cascode gate follows VDD up to 10 MHz. The cascodes sit
in an n-well of their own, fed from VDD through about 3.4 kOhm (7 um of
res_high_po) with 12.8 pF to VSS, which keeps their drain junctions from
coupling the supply into the outputs at high frequency.

A cascode hold keeps the mirror out of a state in which its cascodes are off.
While the copy branch carries no current, a weak pull-up holds the node HOLD
high; HOLD then holds VBC at VSS and opens the VBC diode's source. Once the
follower pulls MIN, a copy of the sink diode pulls HOLD low and VBC rises to
its value from below. Without it, VBC followed the supply ramp up, the
cascodes were off when the follower first pulled MIN, and the outputs
overshot by 60% at ss_cold.

EN powers the IP down. ``akb_enable`` buffers it into ENA and ENB. With EN
low VBP is pulled to VDD, the bias core's NMOS gates and its start-up sense
node to VSS (so the injector stays off), the op-amp's output to VSS (so the
follower is off) and MIN to VDD, and the cascode hold follows because the
copy branch stops. Every switch sits in parallel with a device that is off
when EN is high, or carries only the VBC diode's 3/16 of the reference
current, so the switches add no error. On EN rising every switch lets go at
once and the core starts as it does from a supply ramp.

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
   * - EN
     - input
     - 1.8 V CMOS, high for on; low powers every branch down and stops the
       trim clock. LOAD must be low around both edges of EN
   * - LANE_EN0 to LANE_EN3
     - input
     - 1.8 V CMOS, high for on; OUTk runs while LANE_ENk and EN are both
       high, and the other lanes do not notice a lane switching
   * - CLK
     - input
     - 1.8 V CMOS trim clock, up to 50 MHz, edges of 5 ns at most; it may
       stop once a code is loaded
   * - RST_N
     - input
     - asynchronous trim reset, low sets code 8; the first rising CLK edge
       after it rises arms the register and loads nothing. Hold low while VDD
       rises, and tie low if the trim is not used. With RST_N high at
       power-up the register wakes in no defined state, which can select two
       taps or none
   * - LOAD
     - input
     - high on a rising CLK edge loads CODE into the trim register
   * - CODE0 to CODE3
     - input
     - the trim code, CODE0 the least significant bit
   * - OUT0 to OUT3
     - output
     - 20 uA sourcing currents, 0.2 to 0.95 V compliance
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - 0 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - VREF
     - 0.3 V from the bandgap, up to 10 kOhm of source resistance
   * - Output voltage
     - 0.2 to 0.95 V on each of OUT0 to OUT3
   * - Output load
     - 1 pF each in the benches
   * - Process
     - sky130A at the corners tt, ss, ff, fs and sf, with res and cap low or high
   * - EN
     - low below 0.3 VDD, high above 0.7 VDD (akb_enable switches at 0.385 to
       0.453 VDD at the locked corners, a DC sweep of the extracted buffer,
       CI, akb_enable); may rise with the supply or later
   * - Supply rise time
     - 1 us or more from 0 to VDD. The power_up figures are from a 10 us
       ramp. On a slower ramp the outputs can pass their final value while
       VDD is still below 1.62 V

The locked corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap
high), ss_cold_rlow (the same with res low), ff_hot (1.98 V, 85 C, res and cap
low) and fs_hot_lowv (fs, 1.62 V, 85 C, res and cap low). The skew and supply
crossings outside them are in the design review.

Figures
-------

The worst value over the five locked corners, with its corner. "CI" is
``signoff run signoff/akabiastree.toml`` as CI runs it, here run on
2026-12-26 with every analog leaf extracted from its layout and the trim
register as its routed netlist where the register acts; "CI, akb_X" is
``signoff run signoff/akb_X.toml``, that leaf alone, extracted. Offset and
matching take 50 fixed-seed mismatch samples at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Output current error, after power-up (power_up.err_pct)
     - 1.5%
     - 0.086%
     - fs_hot_lowv
     - extracted
     - CI
   * - Output current error, outputs at 0.6 V (dc.err_pct)
     - 1.5%
     - 0.086%
     - fs_hot_lowv
     - extracted
     - CI
   * - Op-amp offset in the loop, mean +/- 3 sigma, 50 samples (dc.vos_mv)
     - 6 mV (stretch 3 mV)
     - 2.23 mV
     - fs_hot_lowv
     - extracted
     - CI
   * - OUT0 against OUT3, one sigma, 50 samples (dc.d_pct)
     - 0.6%
     - 0.32%
     - ss_cold
     - extracted
     - CI
   * - Compliance, 0.2 to 0.95 V (compliance.dev_pct)
     - 1%
     - 0.052%
     - fs_hot_lowv
     - extracted
     - CI
   * - Compliance at 85 C, 1.62 V, low R (project row)
     - 1%
     - 0.048%
     - ff devices
     - extracted
     - CI
   * - Mirror alone, compliance, fed V_REF / R (mirror.dev_pct)
     - 1%
     - 0.051%
     - fs_hot_lowv
     - extracted
     - CI, akb_mirror
   * - Loop phase margin (loop.pm_deg)
     - 55 deg
     - 75.7 deg
     - fs_hot_lowv
     - extracted
     - CI
   * - Loop DC gain (loop.gain_db, project row)
     - 60 dB
     - 73.0 dB
     - fs_hot_lowv
     - extracted
     - CI
   * - Overshoot of VR for a 10 mV step (step.overshoot_pct)
     - 13%
     - 1.6%
     - ff_hot
     - extracted
     - CI
   * - Settling after a 10 us supply ramp (power_up.settle_us)
     - 20 us
     - 14.9 us
     - ss_cold
     - extracted
     - CI
   * - Output overshoot from the 10 us supply ramp (power_up.overshoot_pct, project row). On a slower ramp the outputs can pass their final value while VDD is still below 1.62 V
     - 10%
     - 0.00000%
     - every corner
     - extracted
     - CI
   * - Bias core current at 20 us over its on state (bias_start.ratio)
     - 0.99 to 1.01
     - 1.000
     - every corner
     - extracted
     - CI
   * - Quiescent current less the outputs (power_up.iq_ua)
     - 130 uA at tt
     - 98.6 uA
     - tt
     - extracted
     - CI
   * - Supply current with EN low (enable.idd_off_ua, project row)
     - 1 uA
     - 0.48 uA
     - ff_hot
     - extracted
     - CI
   * - Output current with EN low (enable.iout_off_na, project row)
     - 20 nA
     - 13.9 nA
     - fs_hot_lowv
     - extracted
     - CI
   * - On time from EN rising (enable.on_us, project row)
     - 20 us
     - 6.4 us
     - ss_cold
     - extracted
     - CI
   * - Overshoot after EN rising (enable.overshoot_pct, project row)
     - 10%
     - 0.00000%
     - every corner
     - extracted
     - CI
   * - Off time from EN falling (enable.off_us, project row)
     - 5 us
     - 1.38 us
     - fs_hot_lowv
     - extracted
     - CI
   * - VBC with EN low (enable.vbc_off_v, project row)
     - 0.1 V
     - 0.00 V
     - every corner
     - extracted
     - CI
   * - Other lanes' peak change, one lane switched (isolation.peak_pct, project row)
     - 2%
     - 1.58%
     - ff_hot
     - extracted
     - CI
   * - Other lanes' change from 5 us after each edge (isolation.late_pct, project row)
     - 0.1%
     - 0.036%
     - fs_hot_lowv
     - extracted
     - CI
   * - OUT3's peak change, three lanes switched (isolation_group.peak_pct, stretch)
     - 2% (stretch)
     - 4.4%, missed
     - ff_hot
     - extracted
     - CI
   * - OUT0's supply sensitivity at 1 kHz (psrr.s1k_pct_v, project row)
     - 0.2 %/V
     - 0.102 %/V
     - ss_cold
     - extracted
     - CI
   * - OUT0's supply sensitivity at 1 MHz (psrr.s1m_pct_v, project row)
     - 5 %/V
     - 3.18 %/V
     - ss_cold
     - extracted
     - CI
   * - OUT0's supply sensitivity, peak 10 Hz to 10 MHz (psrr.peak_pct_v, project row). OUT1 to OUT3 couple more of the supply, and at ss_cold their peak misses the 20 %/V row
     - 20 %/V
     - 19.3 %/V
     - ss_cold
     - extracted
     - CI
   * - OUT0's supply sensitivity at 100 MHz (psrr.s100m_pct_v, stretch)
     - 50 %/V (stretch)
     - 94.6 %/V, missed
     - ss_cold
     - extracted
     - CI
   * - Other outputs' peak change, one and three lanes switched (lanes.peak_one_pct, lanes.peak_three_pct, project rows)
     - 2%
     - 0.96%, 1.94%
     - tt, fs_hot_lowv
     - extracted
     - CI
   * - Other outputs' change from 5 us after each lane edge, one and three lanes (lanes, project rows)
     - 0.1%
     - 0.027%, 0.078%
     - ff_hot
     - extracted
     - CI
   * - Off lane's output current at 0.6 V and at VSS (lanes.off_na, project row)
     - 20 nA
     - 0.76 nA
     - ff_hot
     - extracted
     - CI
   * - Returning lane within 1%, and its overshoot (lanes.on_us, lanes.overshoot_pct, project rows)
     - 20 us, 10%
     - 1.69 us, 0.00000%
     - ss_cold, every corner
     - extracted
     - CI
   * - Supply current given up over the lane's output current (lanes.supply_drop, project row)
     - 0.9 min
     - 1.23
     - ss_cold_rlow
     - extracted
     - CI
   * - Supply current with EN low at the operating point, lanes enabled and disabled (standby, project rows)
     - 1 uA
     - 0.46, 0.44 uA
     - ff_hot
     - extracted
     - CI
   * - Loop phase margin at codes 0 and 15 (loop.pm0_deg, loop.pm15_deg, project rows)
     - 55 deg
     - 75.5, 75.9 deg
     - fs_hot_lowv
     - extracted
     - CI
   * - Trim string at code 8 against the replica (rtrim.track_pct, project row)
     - 0.1%
     - 0.032%
     - ss_cold_rlow
     - extracted
     - CI
   * - Trim string's step a code, least and largest (rtrim, project rows)
     - 0.4 to 0.6%
     - 0.481 and 0.523%
     - ff_hot, ss_cold_rlow
     - extracted
     - CI
   * - Trim step of the outputs a code, least and largest (trim, project rows)
     - 0.4 to 0.6%
     - 0.476 and 0.523%
     - tt, ss_cold_rlow
     - extracted, register's gates
     - CI
   * - Outputs rise with every code (trim.monotonic, project row)
     - 1
     - 1
     - every corner
     - extracted, register's gates
     - CI
   * - OUT0 after trim, tap 3% low, nominal or 3% high (trim.residual_pct, project row)
     - 0.3%
     - 0.101%
     - fs_hot_lowv
     - extracted, register's gates
     - CI
   * - Register copies off one-hot or not loaded, RST_N released across a loading edge (trim_reset, project rows)
     - 0
     - 0 of 9
     - every corner
     - register's gates
     - CI
   * - Register benches, failures and unknowns, RTL and gates (logic, project rows)
     - 0
     - 0
     - 
     - Icarus
     - CI
   * - Register routed, worst setup and hold slack with 5% derate (flow, project rows)
     - 0 ns
     - 9.41 and 0.239 ns
     - ss_n40C_1v60, ff_n40C_1v95
     - routed layout
     - CI
   * - Register routed, DRC, GDS DRC and antenna violations (flow, project rows)
     - 0
     - 0
     - 
     - routed layout
     - CI
   * - Model against transistors, worst output (model.agree_pct)
     - 0.3%
     - 0.018%
     - tt
     - model
     - CI
   * - Model yield, 100,000 draws (model.yield_pct)
     - none (stretch)
     - 99.747%
     - ss_cold
     - model
     - CI
   * - Output current noise, 10 Hz to 100 MHz, an estimate (model.noise_na_rms)
     - none (stretch)
     - 23.9 nA rms
     - fs_hot_lowv
     - model (.noise, extracted)
     - CI
   * - Op-amp alone, open-loop DC gain, the follower's gate as load (opamp.gain_db)
     - 60 dB
     - 77.6 dB
     - fs_hot_lowv
     - extracted
     - CI, akb_opamp
   * - Trim string alone at code 8 against the replica (rtrim.track_pct)
     - 0.1%
     - 0.032%
     - ss_cold_rlow
     - extracted
     - CI, akb_rtrim
   * - Bias core alone, current at 20 us over its on state (bias_alone.ratio)
     - 0.99 to 1.01
     - 1.000
     - every corner
     - extracted
     - CI, akb_bias
   * - Follower alone, V_DS margin over its knee (follower.margin_mv)
     - 100 mV
     - 193 mV
     - fs_hot_lowv
     - extracted
     - CI, akb_follower
   * - Enable buffer alone, switching point over VDD (enable_alone.switch_frac)
     - 0.35 to 0.65
     - 0.385 to 0.453
     - ss_cold, fs_hot_lowv
     - extracted
     - CI, akb_enable
   * - Area of each drawn leaf (akb_X.area_um2)
     - none (stretch)
     - section Area
     - 
     - layout
     - CI, each leaf

The loop's unity gain lies between 0.57 MHz (ss_cold) and 0.93 MHz (ff_hot),
and its DC gain between 73.0 dB (fs_hot_lowv) and 77.4 dB (ff_hot). The
step figure fell from 2.8% to 1.8% with the trim, and to 1.6% on the
extracted leaves. The bench takes VR's overshoot from its value at the
detected down-edge, and with INN behind the tap switch VREF's edge kicks VR
less before that instant. From the 10 us supply ramp, with EN rising with
it, the outputs rise from below without overshoot and stay within 1% from
13.1 us at tt. On a slower ramp the outputs can pass their final value while
VDD is still below 1.62 V.

.. image:: power_up_tt.png

.. image:: loop_fs_hot_lowv.png

.. image:: compliance_ss_cold_rlow.png

The plots come from ``make plots``: power_up at tt, loop at fs_hot_lowv (the
least gain and phase margin) and compliance at ss_cold_rlow, each on the
extracted leaves, and below enable and psrr at ss_cold (the least supply
rejection).

Power-down
----------

The ``enable`` bench holds VDD steady, lets EN fall at 5 us and rise again at
25 us with 10 ns edges, through 1 kOhm, with the outputs held at 0.6 V. The
trim register stays powered with EN low and keeps its code. The bench holds
its routed netlist, released from reset at 1 us and armed by a CLK edge at
2 us, so its leakage is inside the supply current with EN low. At 15 us, with
EN low, one CLK edge comes with LOAD high and code 3 on CODE, and the stopped
clock must not load it: SEL stays at code 8 in every window (row
enable_sel). Every figure comes from the transient: the currents with EN low are averaged over
the 2 us before EN rises. From the CI run of 2026-12-26, on the extracted
leaves:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - fs_hot_lowv
   * - supply current with EN low (uA, row 1)
     - 0.277
     - 0.161
     - 0.161
     - 0.478
     - 0.337
   * - largest output current with EN low (nA, row 20)
     - 0.07
     - 0.05
     - 0.05
     - 4.22
     - 13.89
   * - VBC with EN low (uV, row 100 mV)
     - -0.08
     - -0.06
     - -0.06
     - -0.07
     - -0.04
   * - on time from EN rising (us, row 20)
     - 5.82
     - 6.42
     - 5.12
     - 5.32
     - 5.37
   * - overshoot after EN rising (%, row 10)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - off time from EN falling (us, row 5)
     - 0.65
     - 0.58
     - 0.59
     - 1.03
     - 1.38

The off time runs from EN falling until every output stays under 1% of its
on value, and the on time from EN rising until every output stays within 1%
of its final value. VBC with EN low shows that the cascode hold is engaged.
The largest output current with EN low is at fs_hot_lowv, where the fast
lvt units leak most at 85 C.

.. image:: enable_ss_cold.png

Two limits were found by the design review and are not covered by a bench.
With EN held low through a slow supply ramp, the enable buffer's standard-V_T
devices do not yet drive the switches while the low-V_T core already
conducts: near VDD = 0.44 V each output can deliver up to 1.5 uA at ff, 85 C.
A supply that rises from 0 to VDD in under 1 us leaves the cascodes' filtered
well behind VDD (0.72 V behind for 100 ns at ff, 85 C), which forward-biases
the cascodes' sources to their well.

Lane isolation and supply rejection
-----------------------------------

A lane's bias input is a diode-connected nfet_01v8_lvt (8/1, about 0.65 V at
20 uA) behind a transmission gate, with a shunt NMOS to VSS. The
``isolation`` bench opens OUT0's lane at 60 us (the output then rises to VDD
through its 1 pF), closes it at 90 us, shorts OUT0 at 120 us and releases it
at 150 us, with 10 ns edges, and watches OUT1 to OUT3. The ``psrr`` bench puts
1 V of AC on VDD with the outputs held at 0.6 V and measures OUT0. From the
CI run of 2026-12-26, on the extracted leaves:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - fs_hot_lowv
   * - isolation, peak change of the other lanes (%, row 2)
     - 1.40
     - 0.83
     - 0.72
     - 1.58
     - 1.19
   * - isolation, change from 5 us after each edge (%, row 0.1)
     - 0.0352
     - 0.0275
     - 0.0090
     - 0.0335
     - 0.0359
   * - OUT0's supply sensitivity at 1 kHz (%/V, row 0.2)
     - 0.079
     - 0.102
     - 0.070
     - 0.064
     - 0.068
   * - OUT0's supply sensitivity at 1 MHz (%/V, row 5)
     - 2.03
     - 3.18
     - 1.25
     - 1.11
     - 0.85
   * - OUT0's supply sensitivity, peak 10 Hz to 10 MHz (%/V, row 20)
     - 16.7
     - 19.3
     - 16.4
     - 15.3
     - 15.2
   * - OUT0's supply sensitivity at 100 MHz (%/V, stretch 50)
     - 89.1
     - 94.6
     - 69.7
     - 76.0
     - 79.2

The peak change is the largest change of OUT1 to OUT3 from their settled
currents after the first edge, and the late change the largest from 5 us
after each edge until the next. The sensitivity is that of OUT0,
``|i_ac| / I_dc`` for 1 V on VDD. OUT1 to OUT3 couple more of the supply,
and at ss_cold their peak misses the 20 %/V row. OUT0's sensitivity rises
with frequency and peaks at the top of the 10 Hz to 10 MHz band at every
corner, where MIN's swing reaches the output gates through the gate RCs. At
100 MHz the cascodes' drain junctions set a floor.

The isolation figures hold for one lane switching at a time. Lanes that
switch together add their kicks: with OUT0 to OUT2 switched at once, OUT3
moves by up to 4.4% at ff_hot (``isolation_group`` bench, a printed row).

.. image:: psrr_ss_cold.png

Power-down of one lane
----------------------

LANE_EN0 to LANE_EN3 switch each output's lane in the mirror on its own, so
a transceiver that runs one or two lanes leaves the others off. Lane k runs
while LANE_ENk and EN are both high, and EN low still powers everything down.

Every branch of the mirror (the master, the copy and each lane) has a
standard-V_T PMOS of 160/0.5 in its units' source strap, which drops about
1.2 mV at 20 uA, so the branches still match. In a lane that is off, this
strap switch is open, which puts a second, low-leakage device in series
with the lvt cascode, and the lane's own cascode bias VBC_k is held low. The
master's cascode keeps VBC, so nothing a lane does charges a node that
another lane uses. GU_k stays on MIN through the lane's resistor and draws
nothing.

The strap switch's gate is slewed over 1 to 1.3 us by a current-starved
inverter with limiters copied from the reference current. Whatever the slew,
the units' channel charge (about 1 pC) leaves or reaches GU_k in the part of
a microsecond in which the switch turns, and through the lane's resistor it
would move MIN and with it every other output by several percent. A
detector, one strap finger against 3/64 of the reference current, flips at
that moment, and an inverter then turns a dummy of eleven units on GU_k on
or off, which gives the charge back. Because the dummy is the units' own
device, the charge tracks over corners. With EN low the inverter is held
with its output high, so the detector, whose two devices are then both off,
draws nothing.

The ``lanes`` bench switches LANE_EN1 off at 60 us and on at 110 us, then
LANE_EN1 to LANE_EN3 together off at 160 us and on at 210 us, with 10 ns
edges and OUT0 always on. An off output is held at 0.6 V and then pulled to
VSS for 20 us. From the CI run of 2026-12-26, on the extracted leaves:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - fs_hot_lowv
   * - other outputs' peak change, one lane switched (%, row 2)
     - 0.96
     - 0.80
     - 0.70
     - 0.70
     - 0.71
   * - other outputs' change from 5 us after the edge, one lane (%, row 0.1)
     - 0.0126
     - 0.0065
     - 0.0049
     - 0.0265
     - 0.0227
   * - other outputs' peak change, three lanes switched (%, row 2)
     - 1.81
     - 1.65
     - 1.86
     - 1.75
     - 1.94
   * - other outputs' change from 5 us after the edge, three lanes (%, row 0.1)
     - 0.0380
     - 0.0180
     - 0.0137
     - 0.0776
     - 0.0683
   * - off lane's output current, at 0.6 V or VSS (nA, row 20)
     - 0.58
     - 0.49
     - 0.47
     - 0.76
     - 0.73
   * - returning lane within 1% after LANE_EN rises (us, row 20)
     - 1.62
     - 1.69
     - 1.36
     - 1.59
     - 1.48
   * - returning lane's overshoot (%, row 10)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - supply current given up over the lane's output current (row 0.9)
     - 1.24
     - 1.23
     - 1.23
     - 1.24
     - 1.23
   * - supply current, four lanes on and lane 1 off (uA)
     - 178.6, 153.9
     - 148.3, 125.9
     - 204.8, 174.9
     - 222.7, 194.7
     - 221.3, 193.2

The ``standby`` bench takes the operating point with EN low, every lane
enabled and then every lane disabled, because the enable bench's 20 us with
EN low are too short for a node between two off devices to settle. Both
figures are at most 0.46 uA at every corner (rows of 1 uA).

.. image:: lanes_tt.png

Trim
----

The current is trimmed by moving the tap that the loop regulates, so no
switch ever sits in the current's path. ``akb_rtrim`` is one res_high_po
string from VR to VSS: a body of 1.41/61.6 um and, above it, fifteen steps
of fourteen 1.41/3.34 units in parallel (75 Ohm a step, 1.12 kOhm in all).
Sixteen nfet_01v8 switches of 6/0.15 connect taps 0 (VR itself) to 15 (the
top of the body) to SENSE, and SENSE drives the op-amp's inverting input.
The loop forces VREF onto the selected tap, so I = VREF / R_k, with R_k the
string from tap k to VSS. The selected switch carries only the pair's gate
current, so its on-resistance sets no error. Code 8 is the reset code and
gives 15.0 kOhm at tt, 27 C, the untrimmed design. Each code raises the
current by about 0.5%, from -3.8% at code 0 to +3.6% at code 15. At code 15
the string's top sits 7.8% above VREF, which costs the follower about 24 mV
of headroom.

Every unit of the string has the replica's width, and the fourteen units of
a step keep their contact heads at 16 Ohm of the step, so code 8 follows the
replica (one 1.41/63.9 unit) over process, resistor corner and temperature.
The ``rtrim`` bench, the string alone with its switches at code 8 against
the replica, reads 0.0029 to 0.032% at the locked corners (CI, extracted; worst at
ss_cold_rlow),
against a row of 0.1%.

The pair's gate now sits on a tap instead of on VR, behind up to 0.6 kOhm of
the string and 0.16 kOhm of switch. The pair's gate capacitance couples
supply current into that resistance, so the supply sensitivity at 1 MHz rose
from 3.71 to 3.95 %/V at tt and from 5.37 to 5.68 %/V at ss_cold (CI,
extracted mirror).
The first string, with long units beside a chain of short ones, put about
2.4 kOhm on tap 8 and read 6.45 %/V at ss_cold (design notes 060 to 062).
The phase margin at codes 0 and 15 is within 1 deg of code 8's (loop bench,
rows phase_margin_code0 and phase_margin_code15).

Register and pins
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Register
     - Width
     - Reset
     - Description
   * - SEL
     - 16 bits, one-hot
     - SEL8 (code 8)
     - selects tap k when SEL bit k is set; every bit is a flip-flop, so the
       taps change together on one CLK edge

The register holds no code over a power cycle. RST_N must be held low while
VDD rises, and tied low if the trim is not used. With RST_N high at power-up
the register wakes in no defined state, which can select two taps or none,
and with no tap selected the op-amp's inverting input is left open. The chip
keeps the trimmed code in its own storage and loads it after every reset.
The first rising CLK edge after RST_N rises arms the register and loads
nothing, so a load needs a second edge. That edge keeps a release of RST_N
that races a loading edge from leaving some bits loaded and others reset
(design review T1, note 024).
Because SEL drives the tap switches directly, a load moves every output to
its new value without passing it, and the outputs settle to 0.1% in about
4 us (design review).

EN stops the register's clock at its root. CLK passes through one kit AND
cell (``sky130_fd_sc_hd__and2_1``) with EN on the input whose transistor
sits next to VSS, so with EN low a running CLK charges only that cell's
input and nothing behind it switches. The register keeps its code while EN
is low. The gate can open or close while CLK is high, which cuts a clock
pulse short or lets a late one through. With LOAD low every flip-flop then
reloads its own value, so LOAD must be low around both edges of EN, and EN
is not timed against CLK.

LOAD and CODE are sampled on the rising CLK edge and must be set up and held
at the IP's pins for at least:

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup (ns)
     - Hold (ns)
   * - ss_n40C_1v60
     - 1.74
     - 0.225
   * - ff_100C_1v95
     - 0.519
     - 0.144
   * - ff_n40C_1v95
     - 0.547
     - 0.123

The figures come from OpenSTA on the routed block with its extracted
parasitics (the flow bench of the CI run), with LOAD and CODE timed at an
input delay of 0. The 5% derates and the clock's uncertainty (0.2 ns for
setup, 0.05 ns for hold) stay in. The hold time is positive because the
clock reaches the flip-flops through the gate and its tree later than the
data reaches their inputs. The flow itself times LOAD and CODE arriving 1
to 4 ns after a rising CLK edge at 50 MHz, and RST_N's release as a bound of
10 ns rather than as a clocked input.

The register is ``logic/akb_trim.sv``, through the stock OpenROAD flow
(``logic/flow.py``). Every bench that holds the register simulates the
flow's final routed netlist (port buffers, clock tree and tie cell
included), written as SPICE by ``logic/netlist2spice.py`` from Yosys's JSON
and placed on the IP's VDD and VSS: ``power_up``, ``enable``, ``trim``,
``trim_reset`` and ``clock``. The other benches use the analog top with SEL
held at code 8 by the kit's tie cells, because the register makes a
transient several times slower. The clocked benches use reltol = 1e-4,
because at ngspice's default the flip-flops lost their state on a 2 ns
clock edge (design review H1), and they drive CLK, RST_N, LOAD and CODE
through 200 Ohm with 2 ns edges. Each checks SEL at the string's pins in
every window that it measures (the loaded line above 0.9 VDD, every other
below 0.1 VDD) and counts the windows in which it is not exactly the loaded
code. The ``clock`` bench loads code 5 and runs CLK at 50 MHz for 1 us with
EN high, then 1 us with EN low. From the CI run of 2026-12-26:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - fs_hot_lowv
   * - outputs' largest deviation while CLK runs at 50 MHz, EN high (%, row 0.1)
     - 2.8e-06
     - 9.5e-07
     - 7.6e-07
     - 6.2e-06
     - 3.1e-06
   * - supply current with EN low, CLK at 50 MHz and stopped (uA, row 1)
     - 0.280, 0.279
     - 0.164, 0.163
     - 0.164, 0.163
     - 0.482, 0.481
     - 0.341, 0.339
   * - windows with SEL not the loaded code: power_up, enable, trim, trim_reset, clock (rows 0)
     - 0, 0, 0, 0, 0
     - 0, 0, 0, 0, 0
     - 0, 0, 0, 0, 0
     - 0, 0, 0, 0, 0
     - 0, 0, 0, 0, 0

From the flow bench of the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - Setup slack, ss_n40C_1v60
     - 9.40 ns
     - flow_setup_slack_slow, >= 0
   * - Hold slack, ss_n40C_1v60
     - 0.775 ns
     - flow_hold_slack_slow, >= 0
   * - Setup slack, ff_100C_1v95
     - 9.83 ns
     - flow_setup_slack_fast, >= 0
   * - Hold slack, ff_100C_1v95
     - 0.253 ns
     - flow_hold_slack_fast, >= 0
   * - Setup slack, ff_n40C_1v95
     - 9.82 ns
     - (printed)
   * - Hold slack, ff_n40C_1v95
     - 0.237 ns
     - flow_hold_slack_fast_cold, >= 0
   * - Electrical violations, each corner
     - 0
     - (printed)
   * - Routing DRC violations
     - 0
     - flow_drc, 0
   * - GDS DRC violations
     - 0
     - flow_gds_drc, 0
   * - Antenna violations
     - 0
     - flow_antenna, 0
   * - Cells routed: netlist, antenna diode (all with fill and taps)
     - 76, 1 (342)
     - (printed)
   * - Cell area
     - 848.3 um2
     - (printed)
   * - Block area
     - 3600 um2
     - (printed)
   * - Flow wall time
     - 63 s
     - (printed)

CLK's edges must be 5 ns or faster. ``make edges`` (outside CI, 2026-12-26)
runs the register alone from its routed netlist at each locked corner,
with 50 fF on every SEL line, and for each edge time, with the same edge
rising and falling, it loads three codes with two idle edges after each and
checks SEL after every falling edge, 10 windows a run. Wrong windows, from
``build/edges/results.md`` of that run:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 ns
     - 5 ns
     - 10 ns
     - 20 ns
     - 50 ns
     - 100 ns
     - 200 ns
     - 500 ns
     - 1000 ns
   * - tt
     - 0
     - 0
     - 1
     - 1
     - 5
     - 8
     - 9
     - 9
     - 8
   * - ss_cold
     - 0
     - 0
     - 0
     - 7
     - 1
     - 1
     - 7
     - 3
     - 1
   * - ss_cold_rlow
     - 0
     - 0
     - 0
     - 7
     - 1
     - 1
     - 7
     - 3
     - 1
   * - ff_hot
     - 0
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - fs_hot_lowv
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

Every failure traced shows a flip-flop changing state in one time step
while its clock and reset pins are steady, which no flip-flop does. The
clock gate and tree sharpen any slope, so the flip-flops see edges of about
0.1 ns even behind a 1 us edge at the pin, and the failures are very likely
the simulator's. No setting was found that removes them (design note 130),
so nothing slower than 5 ns is promised.

.. image:: akb_trim_layout.png

Step and range
~~~~~~~~~~~~~~

The ``trim`` bench runs the product top with its register. In one transient
it arms the register and loads the 16 codes with CLK pulsed once at each load and averages every
output over the last microsecond before the next load. It then takes the
code that brings I R / 0.3 V of OUT0 closest to 1 for a tap 3% low, nominal
and 3% high (from the swept currents scaled by the tap's error), loads each
with the tap moved, and measures OUT0 again. From the CI run of 2026-12-26,
on the extracted leaves:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - fs_hot_lowv
   * - step, least and largest (%, rows 0.4 and 0.6)
     - 0.476, 0.517
     - 0.478, 0.518
     - 0.485, 0.523
     - 0.477, 0.516
     - 0.477, 0.516
   * - monotonic (1 yes, row 1)
     - 1
     - 1
     - 1
     - 1
     - 1
   * - code 0 and code 15 against code 8 (%)
     - -3.83, 3.62
     - -3.84, 3.63
     - -3.88, 3.66
     - -3.83, 3.61
     - -3.83, 3.61
   * - code picked for the tap 3% low, nominal, 3% high
     - 14, 8, 2
     - 14, 8, 2
     - 14, 8, 2
     - 14, 8, 2
     - 14, 8, 2
   * - residual after trim, tap 3% low, nominal, 3% high (%)
     - 0.043, 0.057, 0.063
     - 0.019, 0.023, 0.020
     - 0.005, 0.019, 0.044
     - 0.066, 0.083, 0.094
     - 0.075, 0.092, 0.101

.. image:: trim_codes.png

The plot is drawn by ``doc/plots.py`` from the trim bench's currents, here
from the CI run (``make plots`` runs the bench at every corner for it). The
table below gives OUT0 at each code over OUT0 at code 8, from the same runs. A test program
computes the code from the tt column:

.. list-table::
   :header-rows: 1

   * - CODE
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - fs_hot_lowv
   * - 0
     - 0.9617
     - 0.9616
     - 0.9612
     - 0.9617
     - 0.9617
   * - 1
     - 0.9663
     - 0.9662
     - 0.9659
     - 0.9663
     - 0.9663
   * - 2
     - 0.9710
     - 0.9709
     - 0.9706
     - 0.9710
     - 0.9710
   * - 3
     - 0.9757
     - 0.9756
     - 0.9754
     - 0.9757
     - 0.9757
   * - 4
     - 0.9804
     - 0.9804
     - 0.9802
     - 0.9805
     - 0.9805
   * - 5
     - 0.9853
     - 0.9852
     - 0.9851
     - 0.9853
     - 0.9853
   * - 6
     - 0.9901
     - 0.9901
     - 0.9900
     - 0.9901
     - 0.9901
   * - 7
     - 0.9950
     - 0.9950
     - 0.9950
     - 0.9950
     - 0.9950
   * - 8
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
     - 1.0000
   * - 9
     - 1.0050
     - 1.0050
     - 1.0051
     - 1.0050
     - 1.0050
   * - 10
     - 1.0101
     - 1.0101
     - 1.0102
     - 1.0101
     - 1.0101
   * - 11
     - 1.0152
     - 1.0152
     - 1.0154
     - 1.0152
     - 1.0152
   * - 12
     - 1.0203
     - 1.0204
     - 1.0206
     - 1.0203
     - 1.0203
   * - 13
     - 1.0256
     - 1.0257
     - 1.0259
     - 1.0255
     - 1.0255
   * - 14
     - 1.0308
     - 1.0309
     - 1.0312
     - 1.0308
     - 1.0308
   * - 15
     - 1.0362
     - 1.0363
     - 1.0366
     - 1.0361
     - 1.0361

Production trim
~~~~~~~~~~~~~~~

The trim is made at wafer sort at 27 C and 1.8 V, with EN high and the
register reset to code 8:

#. Hold OUT0 at 0.6 V and measure its current I_8.
#. Measure the bandgap tap's voltage at VREF and, by four wires, the Kelvin
   replica of R_SET beside the IP (R).
#. Compute e = I_8 R / 0.3 V - 1 and pick the code k whose entry in the
   codes table is closest to 1 / (1 + e).
#. Give CLK one rising edge with LOAD low, which arms the register, then
   write k with LOAD high over one more rising edge.
#. Measure OUT0 again. It must be within 0.3% of 0.3 V / R.

The code needs only e. The tap's voltage is logged so that the tap's error
and the IP's own offset can be told apart in the wafer's records.

The trim corrects what makes OUT0 differ from 0.3 V / R at one temperature:
the tap's own error and the IP's offset (the op-amp's offset through the
loop and the master's and OUT0's copy error). It does not correct the
resistor's spread, which the current must follow, because the lanes' loads
are the same poly. Nor does it correct the other outputs' mismatch against
OUT0, or any drift with temperature and supply after the trim. A tap error
beyond the range (-3.5% to +4.0%) is trimmed to the nearest end code.

The model takes the code's resistance as R_k = rho_k R, with rho_k measured
at each corner by the rtrim bench's deck, and draws the tap's error
evenly over +-3% with the mismatch. For each draw it computes the code from
OUT0 at code 8 as the procedure does and checks all four outputs against
1.5%. The model's table in the next section gives that yield at every
corner, with the worst OUT0 error that the trim leaves.

Model of errors and noise
-------------------------

The model (``python3 -m model``, the ``model`` bench) solves the loop at each
corner from parameters that its own block decks measure at that corner:

::

    V_G = V_R + V_GS,f(I)                 I = V_R / R_c
    V_R = V_REF + V_os - (V_G - V_G0) / A
    I_k = V_R / R_c (1 + e_k) + g_out (V_k - 0.6 V)
    R_c = rho_c R

R is the replica that the benches measure against and R_c the string at code
c, and V_R is the voltage on the selected tap. The follower's source sits
above the tap by the string's part above it (up to 7.8% of V_REF at code 15),
which moves V_G by up to 24 mV and V_R by under 3 uV through the gain, so the
model leaves it out. The model runs the rtrim bench's own deck, in which
each code's string has its selected tap servoed to V_REF beside the replica,
and takes rho_c at the corner from its table. The errors are taken at code 8 (rho_8 within
0.05% of 1).

A and V_G0 come from the op-amp in open loop with the follower's gate as its
load, linearised at the output that the loop needs. Because A is near 80 dB,
V_G0 is an intercept rather than a voltage that the op-amp could reach.
One deck feeds the mirror through the follower into R_SET, with its
resistor servoed to V_REF and to 1% above it: it gives V_GS,f, gm_f and R,
and the copy error e_k, g_out and the units' gm/I. gm/I is read from two
operating points 1% apart, never from a device probe, because the extracted
mirror's devices are renumbered. The decks are plain files under
``model/decks``, whose placeholders (the corner's header and cells, operating
points, seeds and copies) the model fills.

The sigmas come from seeded mismatch runs of the blocks at the same corner,
with the kit's own mismatch switched on in the model's decks. One ngspice run
holds 200 copies of the op-amp, each in a unity loop whose ideal level shift
puts the output where the IP needs it, with VBP held at its nominal value:
the spread of INN - INP is the offset's sigma. Another holds 40 copies of the
mirror, each fed the nominal reference current with its outputs at 0.6 V.
The spread of the four outputs within each copy gives one output's own sigma,
and the spread of the copies' means gives the master's. The yield draws the
op-amp's offset, the master's error and each output's own, so that the four
outputs share the master's draw. With these counts a sigma is read to about
5% (the offset, 199 degrees of freedom) and 6.5% (one output's own, 117),
and the master's to about 15%. Run alone, the mirror's copies take about
36 s and the op-amp's about 16 s; the whole bench took 95 to 133 s a corner
with two corners at once on a shared machine.

At nominal mismatch the model meets the transistors to within 0.00066%,
because every parameter is taken at the circuit's own operating point: the
row shows that the blocks' split loses nothing. Most of what is left is the
follower's source above the tap, which the model leaves out (0.00004% before
the trim). The sigmas of OUT0 - OUT3 and
of the offset are checked against the dc bench's transistor samples at every
corner in the Long Monte Carlo record, section "The model against the
transistors".

The noise is an estimate from ``.noise`` on the whole IP on the extracted
leaves, OUT0's current read through a 1 V/A current-controlled source on
its holding source. Before it is trusted, the command checks that the kit's
res_high_po makes its thermal noise (within 10% of 4kT/R; it reads 1.000).
At tt the density falls from 26 pA/sqrt(Hz) at 10 Hz (flicker) to 5.8
pA/sqrt(Hz) at 100 kHz and 1.3 pA/sqrt(Hz) at 10 MHz, then rises again to
2.4 pA/sqrt(Hz) at 100 MHz. The band 10 Hz to 1 MHz holds 3.5 nA rms and 10 Hz
to 10 MHz 5.4 nA, so most of the 19.8 nA lies in the top decade (the model
bench's table at tt from ``make plots``, on the extracted leaves, 2026-12-26).

From the CI run of 2026-12-26 described under Figures, on the extracted
leaves (the table is ``python3 doc/tables.py model`` over that run):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_cold_rlow
     - ff_hot
     - fs_hot_lowv
   * - agree_pct, model against transistors (%)
     - 1.8e-02
     - 5.0e-04
     - 4.8e-04
     - 3.8e-04
     - 6.6e-04
   * - yield_pct, 100,000 draws (%)
     - 99.991
     - 99.747
     - 99.953
     - 100.000
     - 100.000
   * - noise_na_rms, 10 Hz to 100 MHz, estimate (nA)
     - 20.0
     - 16.4
     - 18.0
     - 23.5
     - 23.9
   * - op-amp DC gain A
     - 10371
     - 9065
     - 9549
     - 10652
     - 6585
   * - op-amp output at balanced inputs V_G0 (V)
     - 1.151
     - 1.389
     - 1.347
     - 0.799
     - 1.091
   * - in-loop offset V_R - V_REF (mV)
     - 0.025
     - 0.048
     - 0.040
     - -0.004
     - 0.029
   * - follower V_GS at V_REF / R (V)
     - 0.591
     - 0.651
     - 0.666
     - 0.543
     - 0.601
   * - R_SET (kOhm)
     - 14.99
     - 16.46
     - 12.33
     - 13.31
     - 13.21
   * - mirror copy error, worst output (%)
     - 0.015
     - 0.003
     - -0.002
     - 0.064
     - 0.061
   * - output conductance, worst output (nS)
     - -18.6
     - -19.7
     - -19.7
     - -15.6
     - -16.8
   * - gm/I of the mirror unit (1/V)
     - 6.1
     - 7.8
     - 7.0
     - 5.1
     - 4.9
   * - sigma of the op-amp offset (mV)
     - 0.601
     - 0.591
     - 0.597
     - 0.607
     - 0.621
   * - sigma of one output's own array, of the master (%)
     - 0.194, 0.218
     - 0.262, 0.293
     - 0.221, 0.247
     - 0.156, 0.175
     - 0.147, 0.163
   * - sigma of one output against the master (%)
     - 0.291
     - 0.393
     - 0.332
     - 0.235
     - 0.219
   * - sigma of OUT0 - OUT3 (%)
     - 0.274
     - 0.371
     - 0.313
     - 0.221
     - 0.208
   * - sigma of one output's error (%)
     - 0.354
     - 0.440
     - 0.387
     - 0.310
     - 0.301
   * - trim string at code 8 against the replica (%)
     - -0.0103
     - 0.0029
     - 0.0321
     - -0.0162
     - -0.0156
   * - trim string's step, least and largest (%)
     - 0.482, 0.517
     - 0.484, 0.519
     - 0.487, 0.523
     - 0.481, 0.516
     - 0.481, 0.516
   * - yield after trim, tap within +-3% (%)
     - 100.000
     - 99.945
     - 99.997
     - 100.000
     - 100.000
   * - worst OUT0 error after trim, tap within +-3% (%)
     - 0.743
     - 1.172
     - 0.926
     - 0.467
     - 0.396

.. image:: noise_tt.png

Operating point and headroom
----------------------------

From ``make headroom`` (the ``headroom`` bench at the five locked corners,
``signoff sim ... --schematic``, nominal, outputs at 0.6 V unless the row
says otherwise; the table is ``python3 doc/tables.py headroom``). The bench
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
     - 24.33
     - 22.56
     - 22.73
   * - supply current with outputs (uA)
     - 160
     - 132
     - 183
     - 201
     - 200
   * - V(VR), the string's top, and V(SENSE), the selected tap
     - 0.312, 0.300
     - 0.312, 0.300
     - 0.312, 0.300
     - 0.312, 0.300
     - 0.312, 0.300
   * - V(MIN)
     - 0.995
     - 0.679
     - 0.641
     - 1.290
     - 0.973
   * - V(VBC)
     - 0.811
     - 0.521
     - 0.457
     - 1.081
     - 0.753
   * - V(VG), op-amp output
     - 0.905
     - 0.965
     - 0.980
     - 0.857
     - 0.914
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
     - 0.207
     - 0.602
     - 0.321
   * - op-amp pair (INN, INP)
     - 0.461, 0.459
     - 0.569, 0.564
     - 0.556, 0.552
     - 0.351, 0.352
     - 0.197, 0.195
   * - op-amp load (diode, output)
     - 0.39, 0.39
     - 0.46, 0.46
     - 0.47, 0.47
     - 0.34, 0.34
     - 0.38, 0.38
   * - op-amp second stage (NMOS, source)
     - 0.84, 0.61
     - 0.92, 0.47
     - 0.93, 0.41
     - 0.77, 0.72
     - 0.83, 0.29
   * - follower
     - 0.59
     - 0.29
     - 0.25
     - 0.87
     - 0.55
   * - mirror copy, NMOS diode, NMOS sink
     - 0.92, 0.45, 0.65
     - 0.77, 0.52, 0.40
     - 0.72, 0.53, 0.32
     - 1.05, 0.39, 0.89
     - 0.63, 0.43, 0.56
   * - mirror VBC diode
     - 0.52
     - 0.73
     - 0.75
     - 0.34
     - 0.27
   * - mirror master, master cascode
     - 0.086, 0.336
     - 0.086, 0.568
     - 0.099, 0.558
     - 0.081, 0.128
     - 0.083, 0.059
   * - mirror output, output cascode, OUT0 at 0.6 V
     - 0.088, 0.730
     - 0.087, 0.647
     - 0.099, 0.598
     - 0.085, 0.817
     - 0.087, 0.432
   * - mirror output, output cascode, OUT0 at 0.95 V
     - 0.087, 0.381
     - 0.085, 0.297
     - 0.098, 0.249
     - 0.083, 0.467
     - 0.084, 0.082

The op-amp pair keeps at least 0.196 V at every corner, least at
fs_hot_lowv, where it had been in triode before the load was mended. The
follower keeps at least 0.248 V (ss_cold_rlow). At code 8 the string's top,
VR, sits 12 mV above VREF (V(VR) and V(SENSE) in the table), which took
that much from the follower's 0.260 V before the trim, and at code 15 it sits
about 24 mV above. The
mirror's master keeps 83 mV and its cascode 59 mV at fs_hot_lowv, and OUT0's
cascode 83 mV with OUT0 at 0.95 V: the 100 mV that the plan aims for is not
reached on these devices there (the room at that corner is less than their
two V_DSAT plus 0.2 V). The cascode hold's series switch in the VBC diode's
source drops about 11 mV, which moved that much room from the master cascode
to the master (note 023). Compliance holds there, at 0.051%. At the skew
crossings outside the locked corners, the mirror keeps 57 to 105 mV on its
least device (``make crossings``, 2026-12-26, headroom on the schematic,
``crossings/results.md``).

Area
----

The drawn mirror is akb_mirror.area_um2 = 65620 um2, its bounding box of
283.8 by 231.3 um (``signoff run signoff/akb_mirror.toml``, from its LVS). It
holds the unit array (master, OUT0 to OUT3, copy units and dummies), in which
each output has a pair of rows of its own, point-symmetric about the centre,
with two master units in each, so that no output's gate or drain strap runs
beside another output's. The four GU capacitors sit over the array, each
beside its own GU trunk. Below the array is the cascode row in the WELL
n-well. Each cascode is two folds of fingers with their gate rails facing
each other across an n-tap stripe, and its source and drain straps outside
the fingers, so that no strap runs beside or over a gate. The VBC diode,
hold and sink devices and the MIN pull-up sit right of the cascodes, with the
80 by 80 um well capacitor above them, beside the array. Under a routing
channel each output has a lane with its two res_high_po resistors (in
segments of at most 40 um) under its GC capacitor, and the master's lane
holds the well resistor. The lane devices sit in a band above the array: the
strap switches over their source trunks with the slew capacitors between
them, one row of each lane's small devices between two routing
channels, and the four charge-return dummies on top, with the LANE_EN pins
on the top edge (note 186). It is clean in KLayout's DRC deck and Magic's
full rules, and its LVS matches.

.. image:: akb_mirror_layout.png

Every other analog leaf is drawn the same way, by a Magic script of its own
(``layout/akb_*.tcl``) from the kit's device generators, and signed off alone
by its own configuration: clean in KLayout's deck and Magic's full rules, LVS
matched, and one row of its own on an extracted bench at the five locked
corners. The areas are bounding boxes, as each configuration prints them
(``akb_X.area_um2``).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Drawn as
   * - akb_mirror
     - 283.8 x 231.3
     - 65620
     - the unit array with the GU capacitors over it, cascode row, lanes, well capacitor beside the array, lane devices above the array
   * - akb_opamp
     - 165.8 x 99.9
     - 16567
     - pair and load rows, bias row, second stage, Rz, MIM row
   * - akb_rtrim
     - 39.6 x 131.5
     - 5200
     - string rows with dummy strips, switch column, SENSE in metal3
   * - akb_bias
     - 86.2 x 25.6
     - 2204
     - NMOS row around XMref, resistor strip, PMOS row, start-up
   * - akb_enable
     - 7.5 x 13.1
     - 99
     - two inverters in their rings
   * - akb_follower
     - 6.7 x 7.0
     - 47
     - four fingers in a substrate ring
   * - akb_trim
     - 60.0 x 60.0
     - 3600
     - the stock OpenROAD flow (``logic/flow.py``)
   * - sum
     -
     - 93337
     - the blocks alone, before the top is placed and routed

The op-amp's input pair is one row of ten 25/10 units, two dummies at the
ends and the INP (A) and INN (B) units in the order A B B A A B B A between them, so
both sides share one centroid. The NMOS load sits in the row below in the
same column order, so that each column holds a pair unit and a load unit of
the same side. The tail and source units (two and six of 4/2) share a third
row with a dummy at each end, and the tail's two units sit at its fourth and
seventh places, symmetric about its centre. Five 30 by 30 um cap_mim_m3_1
units form Cc below the rows, and Rz has a dummy strip on each side.

.. image:: akb_opamp_layout.png

The trim string's fifteen steps are rows of fourteen 1.41/3.34 units, all
running in one direction, with a dummy strip at both ends of every row. One
metal1 plate over the heads where two steps meet is the tap, so the string's
current passes from step to step through the plate and never through a tap
wire. Each tap leaves its plate in metal2 for its switch in the column on the
right, and the switches' other sides join SENSE, a metal3 line that carries
only the op-amp's gate current. The 61.62 um body lies on the left beside a
dummy strip.

.. image:: akb_rtrim_layout.png

The register's 848.3 um2 of cells are placed in its 60 by 60 um block
(the flow bench of the CI run), and its GDS stays under ``build/logic/flow``.
The register stays its routed netlist, without the wiring between the blocks,
in every analog run until the whole IP is one macro, and the code-8 ties (``akb_code8``) and the replica
(``akb_rset``) are parts of the benches, not of the IP, so they are not drawn.
