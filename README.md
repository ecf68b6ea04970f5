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
 │ beta-mult. │     │ PMOS lvt    │     │ nfet_01v8_lvt│MIN│ cascoded lvt     ├──► OUT1
 │ + start-up │     │ pair, Miller│     │  G   D   S   ├──►│ master on MIN,   ├──► OUT2
 └─────┬──────┘     │ Cc + Rz     │     └──────────┬───┘   │ VBC from a copy  ├──► OUT3
       │            └─▲─────────▲─┘                │ VR    │ of I_ref         │
       │           INP│      INN│                  │       └─────────┬────────┘
 VREF ─┼──────────────┘         └──────────────────┤                 │
       │                                     ┌─────┴────┐            │
       │                                     │ akb_rset │ 15 kOhm    │
       │                                     └─────┬────┘            │
 VSS ──┴───────────────────────────────────────────┴─────────────────┴──────────
```

The op-amp holds VR at VREF, the follower draws VR / R out of the mirror gate
MIN, and the mirror copies that current to the four outputs. The two things
that set the design apart are the res_high_po nulling resistor in series with
the Miller capacitor, whose zero tracks the bias core's resistor, and the
mirror's master input on its gate node, which leaves the follower its headroom
at 1.62 V, slow and cold. The datasheet is `doc/datasheet.rst` and the review
of the plan is `doc/design_review.rst`.

## Results

From `signoff run signoff/akabiastree.toml`, as CI runs it. Every figure is
from the schematic netlists: the mirror is not drawn yet, so the rows that ask
for the extracted mirror run on its schematic for now.

| Row | Limit | Worst | Corner | Netlist |
|---|---|---|---|---|
| function_tt (power_up.err_pct) | 1.5% | 0.065% | tt | schematic |
| function (power_up.err_pct) | 1.5% | 0.13% | ff_hot | schematic |
| accuracy (dc.err_pct) | 1.5% | 0.13% | ff_hot | schematic |
| offset (dc.vos_mv, mean +/- 3 sigma, 50 samples) | +/-6 mV | 1.71 mV | ff_hot | schematic |
| matching (dc.d_pct, sigma, 50 samples) | 0.6% | 0.33% | ss_cold | schematic |
| compliance (compliance.dev_pct) | 1% | 0.065% | ss_cold | schematic |
| compliance_hot_low_supply (project's own) | 1% | 0.057% | ff, 85 C, 1.62 V | schematic |
| phase_margin (loop.pm_deg) | 55 deg min | 70.0 deg | ff_hot | schematic |
| step (step.overshoot_pct) | 13% | 4.4% | ff_hot | schematic |
| startup (power_up.settle_us) | 20 us | 11.0 us | ss_cold | schematic |
| bias_startup (bias_start.ratio) | 0.99 to 1.01 | 1.000 | every corner | schematic |
| quiescent (power_up.iq_ua) | 130 uA | 79 uA | tt | schematic |
| offset_stretch (stretch) | +/-3 mV | 1.71 mV | ff_hot | schematic |
| model_agreement (model.agree_pct) | 0.3% | not built | | model |
| model_yield, model_noise (stretch) | none | not built | | model |
| mirror_area (stretch) | none | not drawn | | layout |

What is not built or not met is listed, with its reason, in
`signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which is installed on the
development and CI machines. It runs the benches at the locked corners,
with fixed-seed mismatch where matching matters, and judges every row. Only a
run whose last line is `SIGNOFF PASS` is signed off. While items stay in
`signoff/pending`, the last line is `SIGNOFF OPEN`.

## Use

On a fresh machine with the kit, ngspice and `signoff`:

```
make sim     # power_up bench at tt: the four output currents and the error
make test    # known-answer tests of the measurement code
```

`make test` needs numpy, scipy and pytest (`pip install -r requirements.txt`);
`.ci/run` makes a virtual environment with them, runs `make test` and then
`signoff run` on every configuration in `signoff/`. `make plots` and
`make headroom` remake the datasheet's plots and headroom table.

## Files

| Path | Contents |
|---|---|
| `ip/` | one subcircuit a file: the leaf cells, `akb_core` (the loop with INN and VR apart) and the top `akabiastree`; `gen_mirror.py` types out `akb_mirror.spice` |
| `benches/` | ngspice decks, one for each bench of the configuration; `gen_headroom.py` types out `headroom.sp` |
| `model/measure.py` | bench figures from the decks' tables |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | known-answer tests (`cases/` holds their inputs) and the planted faults |
| `doc/` | datasheet, design review, plots and design notes |
