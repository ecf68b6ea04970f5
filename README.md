# akabiastree

akabiastree is a resistor-tracking current reference with bias distribution
for the lanes of an optical-link transceiver, on SKY130 (sky130A). It turns
the 0.3 V tap of the chip's bandgap into four matched 20 uA sourcing currents,
I = VREF / R, set by an on-chip 15 kOhm res_high_po resistor. The lanes' front
ends use the same poly for their termination and loads, so their bias tracks
their resistors. Supply 1.62 to 1.98 V, -40 to 85 C.

```
 VDD ──┬───────────────────┬─────────────────────────────┬─────────────────────
       │                   │                             │
 ┌─────┴──────┐ VBP ┌──────┴──────┐ VG  ┌──────────────┐ │ ┌──────────────────┐
 │  akb_bias  ├────►│  akb_opamp  ├────►│ akb_follower │ └─┤    akb_mirror    ├──► OUT0
 │ beta-mult. │     │ PMOS lvt    │     │ nfet_01v8_lvt│MIN│ cascoded lvt,    ├──► OUT1
 │ + start-up │     │ pair, Miller│     │  G   D   S   ├──►│ lane switches,   ├──► OUT2
 └─────┬──▲───┘     │ Cc + Rz     │     └──────────┬───┘   │ cascode hold     ├──► OUT3
       │  │         └─▲────▲───▲──┘                │ VR    └───▲──────────┬───┘
       │  │        INP│ INN│   │ENB                │           │ENA       │
 VREF ─┼──┼───────────┘    │   │             ┌─────┴─────┐     │          │
       │  │ENA, ENB        └───┼──────SENSE──┤ akb_rtrim │     │          │
       │  └────────────────────┼─────────┐   │ 16 taps   │◄─┐  │          │
       │                       │         │   └─────┬─────┘  │  │          │
       │                     ┌─┴─────────┴─┐       │     SEL│  │          │
 EN ───┼────────────────────►│ akb_enable  ├───────┼────────┼──┘          │
       │                     └──────┬──────┘       │ ┌──────┴───┐         │
 CLK, RST_N, LOAD, CODE0 to CODE3 ──┼──────────────┼►│ akb_trim │         │
       │                            │              │ └────┬─────┘         │
 VSS ──┴────────────────────────────┴──────────────┴──────┴───────────────┴────
```

The op-amp holds the selected tap of the trim string `akb_rtrim` at VREF, the
follower draws VREF / R_k out of the mirror gate MIN, where R_k is the string
from that tap to VSS, and the mirror copies that current to the four outputs.
EN, through `akb_enable`, powers every branch down, and LANE_EN0 to
LANE_EN3 switch each output's lane in the mirror on its own. The trim register
`akb_trim` (synthesised SystemVerilog, `logic/akb_trim.sv`) picks the tap:
RST_N sets code 8, the untrimmed 15.0 kOhm, and LOAD on a rising CLK edge
loads CODE0 to CODE3, each code raising the current by about 0.5%. The two things
that set the design apart are the res_high_po nulling resistor in series with
the Miller capacitor, whose zero tracks the bias core's resistor, and the
mirror's master input on its gate node, which leaves the follower its headroom
at 1.62 V, slow and cold. The datasheet is `doc/datasheet.rst` and the review
of the plan is `doc/design_review.rst`.

## Results

From `signoff run` on every configuration in `signoff/` as CI runs them (run
here on 2026-12-26), at the five locked corners: tt, ss_cold, ss_cold_rlow,
ff_hot and fs_hot_lowv (fs, 85 C, 1.62 V, low R). Every analog block is
drawn (`layout/akb_*.tcl`), and every whole-IP bench runs on the six
extracted leaves: the Netlist column says "extracted" for those rows. The
locked rows run with the trim at its reset code, code 8. The power_up,
enable, trim, trim_reset and clock benches hold the trim register as the
flow's routed netlist ("routed register"), at reltol = 1e-4 with CLK, RST_N,
LOAD and CODE driven through 200 Ohm with 2 ns edges, and each counts the
windows in which SEL at the string's pins is not exactly the loaded code; the
others tie SEL to code 8 with the kit's tie cells.
Rows marked "project's own" are ours, beyond the locked ones.

In the CI run the whole IP's `signoff run signoff/akabiastree.toml` took
about 25 minutes on 8 cores (rows 19.6 min, faults 4.3 min), and the whole of
`.ci/run` on a clean clone with an empty HOME 34.5 minutes, against CI's
aim of 30 (2026-12-26, this machine, with two single-thread runs of ours
beside it for its first ten minutes). CI misses its 30-minute aim by 4.5
minutes. The run used 10,270 s of CPU time (`/usr/bin/time`), so a 2-core
machine needs at least 86 minutes for it; that bound is worked out from the
CPU time and was not run.

| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| function_tt (power_up.err_pct) | 1.5% | 0.050% | tt | extracted, routed register |
| function (power_up.err_pct) | 1.5% | 0.086% | fs_hot_lowv | extracted, routed register |
| accuracy (dc.err_pct) | 1.5% | 0.086% | fs_hot_lowv | extracted |
| offset (dc.vos_mv, mean +/- 3 sigma, 50 samples) | +/-6 mV | 2.23 mV | fs_hot_lowv | extracted |
| matching (dc.d_pct, sigma, 50 samples) | 0.6% | 0.32% | ss_cold | extracted |
| compliance (compliance.dev_pct) | 1% | 0.051% | fs_hot_lowv | extracted |
| compliance_hot_low_supply (project's own) | 1% | 0.048% | ff, 85 C, 1.62 V | extracted |
| loop_gain (loop.gain_db, project's own) | 60 dB min | 73.0 dB | fs_hot_lowv | extracted |
| phase_margin (loop.pm_deg) | 55 deg min | 75.7 deg | fs_hot_lowv | extracted |
| phase_margin_code0, phase_margin_code15 (project's own) | 55 deg min | 75.6, 75.9 deg | fs_hot_lowv | extracted |
| step (step.overshoot_pct) | 13% | 1.6% | ff_hot | extracted |
| startup (power_up.settle_us) | 20 us | 14.9 us | ss_cold | extracted, routed register |
| power_up_overshoot (10 us ramp; on a slower ramp the outputs can pass their final value while VDD is still below 1.62 V, project's own) | 10% | 0.00000% | every corner | extracted, routed register |
| bias_startup (bias_start.ratio) | 0.99 to 1.01 | 1.000 | every corner | extracted (bias core) |
| quiescent (power_up.iq_ua, every lane on) | 130 uA | 98.6 uA | tt | extracted, routed register |
| enable_supply_off (enable.idd_off_ua, project's own) | 1 uA | 0.48 uA | ff_hot | extracted, routed register |
| enable_output_off (enable.iout_off_na, project's own) | 20 nA | 13.9 nA | fs_hot_lowv | extracted, routed register |
| enable_on_time (enable.on_us, project's own) | 20 us | 6.4 us | ss_cold | extracted, routed register |
| enable_overshoot (enable.overshoot_pct, project's own) | 10% | 0.00000% | every corner | extracted, routed register |
| enable_off_time (enable.off_us, project's own) | 5 us | 1.38 us | fs_hot_lowv | extracted, routed register |
| enable_cascode_hold (enable.vbc_off_v, project's own) | 0.1 V | under 1 uV | every corner | extracted, routed register |
| power_up_sel, enable_sel, trim_sel, trim_reset_sel, clock_sel (SEL not the loaded code, project's own) | 0 windows | 0 | every corner | extracted, routed register |
| clock_deviation (outputs while CLK runs at 50 MHz, EN high, project's own) | 0.1% | 0.0000062% | ff_hot | extracted, routed register |
| clock_supply_off (supply current, EN low, CLK at 50 MHz, project's own) | 1 uA | 0.482 uA | ff_hot | extracted, routed register |
| isolation_peak (isolation.peak_pct, project's own) | 2% | 1.58% | ff_hot | extracted |
| isolation_late (isolation.late_pct, project's own) | 0.1% | 0.036% | fs_hot_lowv | extracted |
| psrr_1k (psrr.s1k_pct_v, OUT0, project's own) | 0.2 %/V | 0.102 %/V | ss_cold | extracted |
| psrr_1m (psrr.s1m_pct_v, OUT0, project's own) | 5 %/V | 3.18 %/V | ss_cold | extracted |
| psrr_peak (psrr.peak_pct_v, OUT0, 10 Hz to 10 MHz; OUT1 to OUT3 couple more of the supply and miss it at ss_cold, project's own) | 20 %/V | 19.3 %/V | ss_cold | extracted |
| lanes_peak_one, lanes_peak_three (other outputs' peak, one and three lanes switched, project's own) | 2% | 0.96%, 1.94% | tt, fs_hot_lowv | extracted |
| lanes_late_one, lanes_late_three (other outputs 5 us after each edge, project's own) | 0.1% | 0.027%, 0.078% | ff_hot | extracted |
| lanes_output_off (off lane's output at 0.6 V and at VSS, project's own) | 20 nA | 0.76 nA | ff_hot | extracted |
| lanes_on_time, lanes_overshoot (returning lane, project's own) | 20 us, 10% | 1.69 us, 0.00000% | ss_cold, every corner | extracted |
| lanes_supply_drop (supply current given up over the lane's output current, project's own) | 0.9 min | 1.23 | ss_cold_rlow | extracted |
| standby_lanes_on, standby_lanes_off (supply current with EN low at the operating point, project's own) | 1 uA | 0.46, 0.44 uA | ff_hot | extracted |
| rtrim_tracking (rtrim.track_pct, project's own) | 0.1% | 0.032% | ss_cold_rlow | extracted (trim string) |
| rtrim_step_min, rtrim_step_max (project's own) | 0.4 to 0.6% | 0.481 to 0.523% | ff_hot, ss_cold_rlow | extracted (trim string) |
| trim_step_min, trim_step_max (trim bench, project's own) | 0.4 to 0.6% | 0.476 to 0.523% | tt, ss_cold_rlow | extracted, routed register |
| trim_monotonic (project's own) | 1 | 1 | every corner | extracted, routed register |
| trim_residual (OUT0 after trim, tap -3%, 0, +3%, project's own) | 0.3% | 0.101% | fs_hot_lowv | extracted, routed register |
| trim_reset_one_hot, trim_reset_loads (project's own) | 0 | 0 of 13 releases | every corner | routed register |
| logic_failures, logic_unknowns, logic_gate_failures, logic_gate_unknowns (project's own) | 0 | 0 | | Icarus, RTL and routed netlist |
| flow setup and hold slack, slow, fast and fast cold, 5% derate (project's own) | 0 ns min | 9.40 ns setup, 0.237 ns hold | ss_n40C_1v60, ff_n40C_1v95 | routed register |
| flow_drc, flow_gds_drc, flow_antenna (project's own) | 0 | 0 | | routed register |
| offset_stretch (stretch) | +/-3 mV | 2.23 mV | fs_hot_lowv | extracted |
| isolation_group_peak (stretch, three outputs opened together) | 2% | 4.4%, missed | ff_hot | extracted |
| psrr_100m (OUT0, stretch) | 50 %/V | 94.6 %/V, missed | ss_cold | extracted |
| model_agreement (model.agree_pct) | 0.3% | 0.018% | tt | model against extracted |
| model_yield (stretch, 100,000 draws) | none | 99.747% | ss_cold | model |
| model_noise (stretch, 10 Hz to 100 MHz, an estimate) | none | 23.9 nA rms | fs_hot_lowv | model, .noise on the extracted leaves |

Each drawn leaf has a configuration of its own (`signoff/akb_*.toml`), kind
analog: DRC in KLayout's deck and Magic's full rules, LVS, extraction, one
row on the block alone on its extracted netlist at the five locked corners,
and its area. Every one of them ends in `SIGNOFF PASS`.

| Leaf row (configuration) | Limit | Worst | Corner | Area |
|---|---|---|---|---|
| mirror_compliance (akb_mirror, mirror.dev_pct) | 1% | 0.052% | fs_hot_lowv | 65620 um2 |
| opamp_gain (akb_opamp, open loop, the follower's gate as load) | 60 dB min | 77.6 dB | fs_hot_lowv | 16567 um2 |
| rtrim_alone_tracking (akb_rtrim, code 8 against the replica) | 0.1% | 0.032% | ss_cold_rlow | 5200 um2 |
| bias_alone_startup (akb_bias, the op-amp's eight bias units as load) | 0.99 to 1.01 | 1.000 | every corner | 2204 um2 |
| follower_vds_margin (akb_follower, 0.329 V less the knee) | 100 mV min | 193 mV | fs_hot_lowv | 47 um2 |
| enable_switch_point (akb_enable, EN over VDD where ENA crosses VDD/2) | 0.35 to 0.65 | 0.385 to 0.453 | ss_cold, fs_hot_lowv | 99 um2 |

Every planted fault is caught:

| Fault (patch in `tests/faults/`) | Caught by |
|---|---|
| a unit's drain on the master's strap (`drain_on_neighbour_strap`) | LVS of the drawn mirror (akb_mirror) |
| an INP unit's gate riser run down to the INN track (`pair_finger_on_inn`) | LVS of the drawn op-amp (akb_opamp) |
| the start-up injector's drain strap left out of the drawing (`no_startup_drawn`) | LVS of the drawn bias core (akb_bias) |
| start-up injector without its drain in the schematic (`no_startup`) | row bias_startup at tt, 2.5e-5 against 0.99 |
| the INP units typed 2.5/1 for 25/10 (`pair_zero_dropped`) | the model's yield at tt (`tests/faults/model_yield.py`, 0% against 99%) and the row offset at tt (-58 mV) |
| start-up sense not held low with EN low (`startup_hold_left_out`) | row enable_supply_off at tt, 65.6 uA |
| cascode hold's gate on VSS (`vbc_hold_left_out`) | row enable_cascode_hold at tt; its second entry, power_up_overshoot at ss_cold, no longer misses since each lane has its own held cascode bias, and is listed in `signoff/pending` |
| cascode hold's pull-up gate on VDD (`hold_pull_up_on_vdd`) | row enable_cascode_hold at tt |
| the trim register reset to code 7 (`reset_code_7`) | row logic_failures (1012 failures) |
| SEL8 and SEL9 crossed between the register and the string (`sel_swapped`) | row power_up_sel |
| lane 1's cascode bias on the shared VBC (`lane_shared_vbc`) | row lanes_peak_one at tt (schematic), with the other lanes' rows and lanes_supply_drop (0.27 against 0.9) |

A slip in a drawn leaf's schematic is not seen by a run that reads the
leaf's extracted netlist, so every schematic slip's entry runs its bench on
the patched copy's schematics (`signoff sim ... --schematic`), and the slips
that matter on silicon are planted in the layout scripts as well, where LVS
of the leaf's own configuration catches them.

The model (`python3 -m model`, run by the `model` bench at every corner)
takes the op-amp's gain and output, the follower, the mirror's copy error,
output conductance and gm/I from block decks of its own (`model/decks`), and
the sigmas of the op-amp's offset and of the mirror's outputs and master from
seeded mismatch copies of each block at the run's corner, and solves the
loop's equations. Its figures and the long Monte Carlo are in the datasheet
and in `doc/montecarlo.rst`.
The model also takes each trim code's resistance from a deck of the string
alone and prints the yield after the wafer-sort trim for a tap error spread
over +-3% (99.945% at ss_cold and at least 99.997% elsewhere). signoff's own output still labels the
whole-IP rows "on the schematic", because the trim register and the benches'
code-8 ties and replica have no layout; its notes name exactly those three
as simulated from their SPICE netlists.

The supply sensitivity at 1 MHz and its peak were missed at ss_cold on the
extracted leaves until the mirror's cascode row was redrawn with its straps
outside the fingers and the lane capacitors were enlarged to 37 by 37 um (GC)
and 20 by 20 um (GU), with a 7 um well resistor
(`doc/notes/180-cascode-row-straps-outside-the-fingers.md` to
`doc/notes/185-supply-rows-at-the-crossings.md`). The psrr bench measures
OUT0 alone, and for OUT0 both rows are now met at every locked corner in the
CI run and at every crossing outside it. OUT1 to OUT3 couple more of the
supply, and at ss_cold their peak misses the 20 %/V row.

What is not met is listed in `signoff/pending`, which CI prints, with its
reason and, where a run of the project gives one, its best figure: the ramp
entry of the VBC-hold fault, which the lanes' own cascode biases no longer
let through to the outputs (the same slip is still caught by
enable_cascode_hold), the three-lane rows at four crossings, the late
isolation figure at one crossing, the supply sensitivity's peak on OUT1 to
OUT3 at ss_cold, and the start-up's room at ss_cold, 14.88 us against
14.68 us before the lane devices were drawn (the locked 20 us is met,
`doc/notes/188-start-up-and-supply-rows-with-the-lanes-drawn.md`).

## Layout

Every analog block is drawn by a short Magic script of its own from the
kit's device generators, with the matching that it needs. The op-amp's pair
and load are rows of equal units in the order A B B A A B B A with a dummy at
each end, the tail and source units share one row, Cc is five MIM units, and
Rz has a dummy strip on each side. The trim string's units all run one way
with dummy strips at both ends of every step, the taps are metal1 plates
where two steps meet, and SENSE reaches the switches only, so no tap wire
carries the string's current. The bias core's four K units sit two on each
side of its reference device.

| Block | Area (um2) |
|---|---|
| akb_mirror | 65620 |
| akb_opamp | 16567 |
| akb_rtrim | 5200 |
| akb_bias | 2204 |
| akb_enable | 99 |
| akb_follower | 47 |
| akb_trim (the flow's routed block) | 3600 |
| sum | 93337 |

The areas are bounding boxes, from each leaf's configuration, and the sum is
the blocks alone, before the top is placed and routed. The trim register is
drawn by the stock OpenROAD flow, and every bench that holds it simulates the
flow's final routed netlist (`6_final.v`, with its port buffers, clock tree
and tie cell), which Yosys reads and writes as JSON and
`logic/netlist2spice.py` turns into SPICE with each cell's pins in the order
of the kit's cell netlists. The routed netlist holds no fill, tap or decap
cells, and no antenna diode: the flow leaves every physical-only cell out of
it, because none carries logic. The router put one antenna diode
(`sky130_fd_sc_hd__diode_2`) on EN, which the SPICE therefore lacks. The
macro's LVS will have to account for the fill, tap, decap and diode cells
that its GDS holds and the SPICE does not. The pictures are made from the
GDS by `doc/plot_layout.py` (`make plots`).

![akb_opamp layout](doc/akb_opamp_layout.png)

![akb_rtrim layout](doc/akb_rtrim_layout.png)

## Trim

| Pin | Direction | Use |
|---|---|---|
| CLK | input | trim clock, up to 50 MHz; it may stop once a code is loaded |
| RST_N | input | asynchronous, low sets code 8 (15.0 kOhm at tt, 27 C, the untrimmed design). Hold low while VDD rises, and tie low if the trim is not used. With RST_N high at power-up the register wakes in no defined state, which can select two taps or none |
| LOAD | input | high on a rising CLK edge loads CODE |
| CODE0 to CODE3 | input | the code, CODE0 the least significant bit |
| EN | input | the IP's enable; low also stops the register's clock, and the code is kept. LOAD must be low around both of its edges |

The register SEL is 16 flip-flops, one-hot, each driving one tap switch of
`akb_rtrim`. The first rising CLK edge after RST_N rises arms the register
and loads nothing, so that a release racing a loading edge cannot leave two
taps on (design review T1). Each code raises the current by 0.476 to 0.523%
(trim bench, every corner), from -3.8% at code 0 to +3.6% at code 15, so a
tap error of -3.5% to +4.0% can be trimmed out. At wafer sort (27 C, 1.8 V)
OUT0 is held at 0.6 V and measured with a Kelvin replica of R_SET, the code
is picked from the datasheet's table of OUT0 at each code, written, and
OUT0 measured again; for a tap 3% off the trim leaves at most 0.105%
(`doc/trim_codes.png`, datasheet section Trim). The chip stores the code and
loads it after every reset.

The register is `logic/akb_trim.sv`. Its clock passes through one kit AND
cell with EN on the input nearest VSS, so a clock that keeps running while
the IP is powered down switches nothing behind that cell. The stock OpenROAD
flow routes it in a 60 by 60 um block, 77 cells (the routed netlist's 76 with its port buffers, clock tree and tie cell, and the antenna diode; 342 with fill and taps), with 9.40 ns of setup and 0.237 ns of hold slack at worst over ss_n40C_1v60, ff_100C_1v95 and ff_n40C_1v95 with a 5% derate and no DRC or antenna violation (flow bench of the CI run). LOAD and CODE need
1.74 ns of setup and 0.225 ns of hold at the pins, and CLK's
edges must be 5 ns or faster (`make edges`, datasheet section Trim).

## Lanes

| Pin | Direction | Use |
|---|---|---|
| LANE_EN0 to LANE_EN3 | input | 1.8 V CMOS, high for on; lane k is on while LANE_ENk and EN are both high |

The pins go to the mirror alone. A lane is cut in its units' source by a
standard-V_T PMOS, the strap switch, which every branch has (the master's
and the copy's always on), so the drop is the same in every branch (about
1.2 mV at 20 uA). Each lane has a cascode bias VBC_k of its own, held low
with the lane off, and its strap switch's gate is slewed over 1 to 1.3 us.
GU_k stays on MIN through its resistor. When the strap switch turns, the
units' channel charge (about 1 pC) would come from MIN and move the other
outputs by several percent, so a detector on the strap's gate turns on or
off eleven dummy units on GU_k at that moment, and they give the charge
back (design note 170, "Switching a lane moves the other outputs through its
channel charge").

With EN low the detector's two devices are both off, so its inverter is a
NAND with HOLDB that holds COMP_k high and draws nothing (design note 175,
"The lane detector floats with EN low").

The lanes bench switches LANE_EN1 off and on, then LANE_EN1 to LANE_EN3
together, with 10 ns edges and OUT0 always on. An off output is held at
0.6 V and then pulled to VSS. In the CI run (extracted leaves, every lane
device drawn), at the five locked corners, the other outputs move by at most
0.96% (one lane) and 1.94% (three lanes) and are within
0.078% 5 us after each edge, an off output carries at most 0.76 nA, a
returning lane is within 1% after 1.69 us at most and does not overshoot,
and the supply current falls by 1.23 times the lane's output current or
more. The quiescent current is 98.6 uA at tt with every lane on. The
standby bench takes the operating point with EN low, every lane enabled and
then disabled, and reads at most 0.46 uA. Outside CI, at the crossings, the
three-lane rows miss by a little at four of them (at most 2.10% and 0.119%,
`crossings/results.md`), which `signoff/pending` lists.

With lane 1 held off from the start, scratch copies of the power_up and
enable decks (LANE_EN1 tied low, mirror on its schematic before the redraw,
`signoff sim ... --schematic`) gave the other outputs 0.050% of error and a
settling time of 12.82 us at tt (14.38 us at ss_cold), with 93.8 uA of
quiescent current at tt. OUT1 peaks at 68 nA during the supply ramp and ends
at 0.1 nA. In the enable deck every figure stayed as with all lanes on, and
OUT1 showed a spike of 200 nA on EN's falling edge (31 nA at ss_cold) that
does not last.

![lanes at tt](doc/lanes_tt.png)

## Sign-off

The project needs the `signoff` command, which is installed on the
development and CI machines. It runs the benches at the locked corners,
with fixed-seed mismatch where matching matters, and judges every row. Only a
run whose last line is `SIGNOFF PASS` is signed off. While items stay in
`signoff/pending`, the last line is `SIGNOFF OPEN`.

## Use

On a fresh machine with the kit, ngspice, Magic, Netgen, Icarus Verilog, Yosys,
OpenROAD with its stock flow under `$FLOW_HOME`, and `signoff`:

```
make sim     # power_up bench at tt: the four output currents and the error
make test    # known-answer tests of the measurement code and the model
make model   # the model's figures and parameters at tt (CORNER=ff_hot for another)
make logic   # the trim register's Icarus benches, on the RTL and on the flow's routed netlist
make flow    # the trim register through the stock OpenROAD flow, with its slack and violations
```

`make test` and `make sim` use numpy, scipy and pytest from the Python on the
PATH where it has them, and otherwise make a virtual environment `.venv` from
`requirements.txt` first. `make sim` builds what the whole IP's benches
read before it runs: every analog leaf drawn with Magic into `build/layout/`
(`akb_mirror`, `akb_opamp`, `akb_rtrim`, `akb_bias`, `akb_follower` and
`akb_enable`, also `make layout`), and the trim register through the flow
with its routed netlist as SPICE (`build/logic/akb_trim.spice`). The GDS
files are never committed. `.ci/run` installs what it needs, runs `make
test` and `make sim` on its fresh clone, and then `signoff run` on every
configuration in `signoff/`. `make plots` and `make headroom` remake the
datasheet's plots and headroom table, `make crossings` runs the benches at
the crossings outside the locked corners (outside CI;
`crossings/results.md`), and `make edges` sweeps the register's CLK edge at
the locked corners (outside CI; datasheet section Trim).

## Files

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: the leaf cells, `akb_core` (the loop open between SENSE and INN), the analog top `akb_analog`, the reset-code ties `akb_code8` and the product `akabiastree`; `gen_mirror.py` and `gen_rtrim.py` type out `akb_mirror.spice` and `akb_rtrim.spice` |
| `logic/` | the trim register `akb_trim.sv`, its Icarus testbenches and their runner, the stock OpenROAD flow's configuration and script (`flow.py`), `netlist2spice.py`, which writes the flow's routed netlist as SPICE (`build/logic/akb_trim.spice`) through Yosys's JSON, and `edges.toml`, the configuration of the CLK edge sweep (`make edges`) |
| `benches/` | ngspice decks, one for each bench of the configurations (the leaves' own are `opamp.sp`, `bias_alone.sp`, `follower.sp` and `enable_alone.sp`, and the trim string's configuration runs `rtrim.sp` as the whole IP does); `gen_headroom.py` and `gen_trim_reset.py` type out `headroom.sp` and `trim_reset.sp`; `trim.py` and `edges.py` write and run their own decks |
| `benches/measure.py` | bench figures from the decks' tables |
| `model/` | the model of errors and noise: its equations, mismatch, noise, its block decks and the `python3 -m model` command |
| `montecarlo/` | the long Monte Carlo's configuration and table script |
| `layout/` | one Magic script a leaf (`akb_mirror.tcl`, `akb_opamp.tcl`, `akb_rtrim.tcl`, `akb_bias.tcl`, `akb_follower.tcl`, `akb_enable.tcl`), each drawing its cell from the kit's device generators, and their shared drawing helpers (`common.tcl`) |
| `crossings/` | corners outside the lock, their configurations, run script, table script and results |
| `signoff/` | the whole IP's configuration, one for each drawn leaf alone (with the locked corners they share in `common/leaf.toml`), the locked limits and the pending list |
| `tests/` | known-answer tests (`cases/` holds their inputs) and the planted faults |
| `doc/` | datasheet, design review, plots and design notes |
