# Crossings

These runs hold the reference at process skews, temperatures and supplies
that the locked corners leave out. A name gives the kit's process corner (sf
has fast NMOS and slow PMOS, fs the reverse), the temperature (cold -40 C, hot
85 C), the supply (lowv 1.62 V, highv 1.98 V) and the resistor corner, which
the capacitors follow. The last three are the first cut's crossings.

The table below is the output of crossings/table.py after `make crossings
JOBS=2` (nominal, schematic, 2026-12-25, with EN, the cascode hold and the
lane RCs). The whole IP's dc, loop, compliance, headroom, power_up, enable,
isolation and psrr benches run from crossings/akabiastree_crossings.toml, and
the mirror's own bench from crossings/akb_mirror_crossings.toml, on the
corners of crossings/corners.toml. A crossing fails on err_pct over 1.5%,
|vos_mv| over 0.6 mV (a tenth of the offset budget, for the systematic part
alone), gain_db under 60, pm_deg under 55, either dev_pct over 1%, a power-up
overshoot over 10% or settling after 20 us, any enable or isolation or psrr
figure past its row's limit, a negative V_DS - V_DSAT on any device of the
headroom bench, or a missing figure. The `_095` margins are OUT0's unit and
cascode with OUT0 at 0.95 V.

| crossing | dc err_pct | dc vos_mv | loop gain_db | loop pm_deg | compliance dev_pct | mirror dev_pct | power_up overshoot_pct | power_up settle_us | enable idd_off_ua | enable iout_off_na | enable on_us | enable overshoot_pct | enable off_us | isolation peak_pct | isolation late_pct | psrr s1k_pct_v | psrr s1m_pct_v | psrr peak_pct_v | pair margin V | least margin V, op-amp, bias, follower | least margin V | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv_rlow | 0.005155 | 0.01657 | 77.09 | 77.58 | 0.03277 | 0.03277 | 1.272e-08 | 12.72 | 0.1491 | 0.04708 | 4.454 | 1.611e-08 | 0.4456 | 0.8597 | 0.0007612 | 0.06885 | 2.138 | 15.84 | 0.647 | 0.179 opamp_tail | 0.096 mirror_output_095 | met |
| sf_cold_lowv_rhigh | 0.01174 | 0.02396 | 76.59 | 82.47 | 0.04354 | 0.04354 | 1.519e-08 | 14.02 | 0.1491 | 0.04795 | 5.716 | 1.604e-08 | 0.4801 | 0.9094 | 0.001952 | 0.1055 | 4.476 | 17.5 | 0.659 | 0.238 opamp_tail | 0.083 mirror_output_095 | met |
| sf_cold_highv_rlow | 0.03206 | 0.01077 | 77.82 | 78.31 | 0.03018 | 0.03018 | 1.657e-08 | 11.77 | 0.3911 | 0.1098 | 4.334 | 1.643e-08 | 0.3189 | 1.448 | 0.0005789 | 0.0729 | 1.556 | 14.64 | 0.705 | 0.424 opamp_load_diode | 0.098 mirror_master | met |
| sf_cold_highv_rhigh | 0.04898 | 0.02074 | 77.18 | 83.27 | 0.04015 | 0.04016 | 1.041e-08 | 12.88 | 0.3911 | 0.1114 | 5.64 | 1.099e-08 | 0.3682 | 1.256 | 0.002299 | 0.09655 | 3.926 | 16.23 | 0.716 | 0.413 opamp_load_diode | 0.086 mirror_master | met |
| sf_hot_lowv_rlow | 0.01132 | 0.003119 | 77.2 | 76.2 | 0.03288 | 0.03288 | 1.012e-06 | 12.38 | 0.1561 | 0.05387 | 4.787 | 4.842e-08 | 0.6805 | 1.074 | 0.001717 | 0.0493 | 2.247 | 15.27 | 0.500 | 0.180 opamp_tail | 0.102 mirror_output_095 | met |
| sf_hot_lowv_rhigh | 0.02351 | 0.01878 | 77.19 | 82.23 | 0.03532 | 0.03532 | 2.398e-06 | 13.62 | 0.1561 | 0.05387 | 6.189 | 4.101e-08 | 0.7395 | 1.116 | 0.01623 | 0.07552 | 4.206 | 16.26 | 0.518 | 0.280 opamp_tail | 0.091 mirror_output_095 | met |
| sf_hot_highv_rlow | 0.03034 | -0.00413 | 78.36 | 76.62 | 0.02228 | 0.02229 | 3.479e-07 | 11.97 | 0.3393 | 0.06089 | 4.893 | 4.401e-09 | 0.6282 | 1.539 | 0.004563 | 0.05197 | 1.668 | 14.07 | 0.556 | 0.329 opamp_load_out | 0.105 mirror_master | met |
| sf_hot_highv_rhigh | 0.0493 | 0.01563 | 77.96 | 82.78 | 0.02837 | 0.02838 | 3.299e-06 | 13.07 | 0.3393 | 0.06089 | 6.268 | 2.048e-08 | 0.7467 | 1.4 | 0.0222 | 0.06673 | 3.696 | 15.38 | 0.576 | 0.316 opamp_load_diode | 0.094 mirror_master | met |
| fs_cold_lowv_rlow | 0.03476 | 0.03925 | 76.11 | 76.47 | 0.03808 | 0.03807 | 8.281e-09 | 13.22 | 0.2023 | 0.02075 | 4.854 | 1.242e-08 | 0.5735 | 1.127 | 0.002314 | 0.0874 | 1.862 | 16.34 | 0.346 | 0.339 opamp_tail | 0.078 mirror_output_095 | met |
| fs_cold_lowv_rhigh | 0.04905 | 0.04881 | 76.07 | 82.09 | 0.04522 | 0.04522 | 1.09e-08 | 14.67 | 0.2023 | 0.02075 | 6.293 | 9.073e-09 | 0.6515 | 0.9466 | 0.006587 | 0.1108 | 4.57 | 17.92 | 0.359 | 0.359 opamp_pair_inp | 0.069 mirror_output_095 | met |
| fs_cold_highv_rlow | 0.06334 | 0.0363 | 77.54 | 77.08 | 0.03141 | 0.03141 | 9.392e-09 | 12.22 | 0.477 | 0.02729 | 4.76 | 9.478e-09 | 0.5241 | 1.342 | 0.003167 | 0.07185 | 1.447 | 15.06 | 0.398 | 0.398 opamp_pair_inp | 0.081 mirror_master | met |
| fs_cold_highv_rhigh | 0.08484 | 0.04648 | 77.12 | 82.78 | 0.03965 | 0.03966 | 7.422e-09 | 13.46 | 0.477 | 0.02729 | 6.181 | 9.182e-09 | 0.5774 | 1.194 | 0.01045 | 0.08871 | 4.088 | 16.57 | 0.411 | 0.411 opamp_pair_inp | 0.073 mirror_master | met |
| fs_hot_lowv_rlow | 0.07346 | 0.02666 | 73.49 | 75.38 | 0.05098 | 0.05097 | 1.232e-07 | 12.78 | 0.3268 | 13.86 | 5.238 | 1.76e-08 | 1.091 | 1.347 | 0.004557 | 0.06726 | 1.917 | 14.94 | 0.196 | 0.196 opamp_pair_inp | 0.059 mirror_master_cascode | met |
| fs_hot_lowv_rhigh | 0.09511 | 0.05005 | 74.9 | 81.82 | 0.04323 | 0.04323 | 1.503e-06 | 14.12 | 0.3268 | 13.86 | 6.702 | 7.111e-08 | 1.189 | 1.152 | 0.02976 | 0.07781 | 4.125 | 16.2 | 0.216 | 0.216 opamp_pair_inp | 0.066 mirror_master_cascode | met |
| fs_hot_highv_rlow | 0.09451 | 0.02149 | 76.75 | 75.67 | 0.02357 | 0.02357 | 1.231e-07 | 12.22 | 0.5381 | 14.11 | 5.185 | 8.797e-09 | 1.014 | 1.351 | 0.006934 | 0.05295 | 1.63 | 13.87 | 0.248 | 0.248 opamp_pair_inp | 0.057 mirror_master_cascode | met |
| fs_hot_highv_rhigh | 0.1201 | 0.04446 | 76.96 | 82.3 | 0.02881 | 0.02881 | 3.945e-06 | 13.43 | 0.5381 | 14.11 | 6.662 | 7.003e-09 | 1.166 | 1.284 | 0.03341 | 0.06288 | 3.747 | 15.33 | 0.269 | 0.238 bias_mirror_diode | 0.063 mirror_master_cascode | met |
| ff_hot_lowv_rlow | 0.04017 | -0.00214 | 75.9 | 75.66 | 0.0472 | 0.0472 | 1.153e-07 | 12.53 | 0.2414 | 4.094 | 5.125 | 1.224e-08 | 0.9586 | 1.295 | 0.003537 | 0.07625 | 2.127 | 15.85 | 0.298 | 0.298 opamp_pair_inn | 0.078 mirror_output_095 | met |
| ss_hot_lowv_rlow | 0.02096 | 0.02384 | 76.75 | 75.94 | 0.03329 | 0.03329 | 2.359e-07 | 12.62 | 0.1531 | 0.1252 | 4.945 | 1.758e-08 | 0.728 | 1.09 | 0.003913 | 0.0486 | 1.956 | 14.76 | 0.403 | 0.201 opamp_tail | 0.105 mirror_output_095 | met |
| ss_cold_highv_rhigh | 0.05842 | 0.04365 | 77.41 | 83.22 | 0.0373 | 0.03731 | 8.9e-09 | 13.12 | 0.3943 | 0.04859 | 5.793 | 1.272e-08 | 0.4042 | 1.267 | 0.00496 | 0.08853 | 3.619 | 15.84 | 0.620 | 0.459 opamp_load_diode | 0.088 mirror_master | met |

19 of 19 crossings met every check. The op-amp's tail has its least margin,
0.179 V, at sf_cold_lowv_rlow, and the pair 0.196 V at fs_hot_lowv_rlow. The
least margins are in the mirror, down to 57 mV (the master cascode at
fs_hot_highv_rlow); no device leaves saturation. The supply sensitivity
peaks at 17.9 %/V (fs_cold_lowv_rhigh) and 4.57 %/V at 1 MHz, and an output
leaks at most 14.1 nA with EN low (fs_hot_highv). These runs are on the
schematic: the drawn mirror's wiring moves the isolation and supply figures
(datasheet).
