# Sizing the isolation RCs and the well filter

Every attempt below ran the isolation and psrr figures at the five corners on
the schematic, through design copies of the two decks that also save the
inner nodes (`build/explore`, same figures as the sign-off decks). The
starting point is the first cut of note 031. Lengths are res_high_po of
w = 0.69 um, capacitors are square cap_mim_m3_1, worst figures over the
corners.

| Attempt | Sizes changed | peak_pct | s1m_pct_v | peak_pct_v | s100m_pct_v | Missed |
|---|---|---|---|---|---|---|
| 1 | GU and GC resistors 300 um | 2.78 | 6.96 | 17.4 | 31.7 | isolation, 1 MHz |
| 2 | GU 30 um, GC 35 um capacitors | 3.02 | 4.21 | 15.3 | 47.8 | isolation |
| 3 | well capacitor 80 um | 3.22 | 2.89 | 23.6 | 10.3 | isolation, 10 MHz |
| 4 | GU and GC resistors 300 um, GC capacitors 35 um, well 600 um and 80 um | 1.56 | 4.73 | 11.2 | 62.4 | 100 MHz (stretch), area |
| 5 | as 4, GC resistors 400 um and capacitors 20 um | not run | 9.03 | 17.2 | 5.7 | 1 MHz |
| 6 | final sizes, GC resistor 40 um | 2.05 | 4.03 | 16.3 | 42.7 | isolation |

Longer gate resistors (1) fixed the 10 MHz row but uncovered a second path
at 1 MHz, which the first cut's gate path had partly cancelled. Larger
capacitors (2) left the fast part of the isolation error, which came through
the shared well, and a large well capacitor (3) took that away but left the
slow part through VBC.

Attempts 4 and 5 showed the second path. With a 600 um well resistor the
well's pole fell to about 50 kHz, and the sensitivity grew a hump of 3.5 to
9%/V from 100 kHz to 1 MHz. The lagging well moves the cascodes' sources
through the body effect, and the units, which have only about 70 mV over
V_DSAT (note 018), turn that into current. An 8 um well resistor lets the
well follow VDD to a few MHz, which removed the hump (under 0.6%/V at
300 kHz), while the 80 um capacitor still holds it against the kick of one
cascode. Attempt 6 shows that the cascode-gate resistor cannot go much
shorter than the chosen 120 um.

Final sizes, all met at the five corners (`signoff sim
signoff/akabiastree.toml isolation psrr --schematic`, after the merge of the
cascode hold):

| Part | Size | Value at 325 Ohm/sq |
|---|---|---|
| GU0..GU3 resistors | 0.69 by 250 um | 118 kOhm |
| GU0..GU3 capacitors | 10 by 10 um | 0.2 pF |
| GC0..GC3 resistors | 0.69 by 120 um | 57 kOhm |
| GC0..GC3 capacitors | 30 by 30 um | 1.8 pF |
| well resistor | 0.69 by 8 um | 3.8 kOhm |
| well capacitor | 80 by 80 um | 12.8 pF |

The capacitors take 10,400 um2 in all. The worst figures are 1.41% peak and
0.0055% late (isolation, ff_hot and tt), and 0.100, 4.21, 16.97 and
43.8%/V at 1 kHz, 1 MHz, 10 Hz to 10 MHz and 100 MHz (psrr, ss_cold). The
start-up settles in 14.2 us at ss_cold against 12.2 us with the first cut's
sizes (power_up, schematic).
