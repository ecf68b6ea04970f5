# Crossings

These runs hold the reference at process skews, temperatures and supplies
that the locked corners leave out. A name gives the kit's process corner (sf
has fast NMOS and slow PMOS, fs the reverse), the temperature (cold -40 C, hot
85 C), the supply (lowv 1.62 V, highv 1.98 V) and the resistor corner, which
the capacitors follow. The last three are the first cut's crossings.

The table below is the output of crossings/table.py after `make crossings`
(nominal, schematic). A crossing fails on err_pct over 1.5%, |vos_mv| over
0.6 mV, gain_db under 60, pm_deg under 55, dev_pct over 1%, a negative
V_DS - V_DSAT on any device of the headroom bench, or a missing figure.

| crossing | err_pct | vos_mv | gain_db | pm_deg | dev_pct | pair margin V | least margin V, op-amp, bias, follower | least margin V | result |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv_rlow | 0.004929 | 0.01657 | 77.09 | 77.69 | 0.05473 | 0.647 | 0.179 opamp_tail | 0.106 mirror_output | met |
| sf_cold_lowv_rhigh | 0.01418 | 0.02396 | 76.59 | 82.55 | 0.07001 | 0.659 | 0.238 opamp_tail | 0.096 mirror_master | met |
| sf_cold_highv_rlow | 0.04812 | 0.01078 | 77.82 | 78.4 | 0.04546 | 0.705 | 0.424 opamp_load_diode | 0.112 mirror_master | met |
| sf_cold_highv_rhigh | 0.0707 | 0.02074 | 77.18 | 83.35 | 0.05811 | 0.716 | 0.413 opamp_load_diode | 0.101 mirror_master | met |
| sf_hot_lowv_rlow | 0.01665 | 0.003119 | 77.2 | 76.3 | 0.04507 | 0.500 | 0.180 opamp_tail | 0.118 mirror_master | met |
| sf_hot_lowv_rhigh | 0.03191 | 0.01878 | 77.19 | 82.33 | 0.05031 | 0.518 | 0.280 opamp_tail | 0.108 mirror_master | met |
| sf_hot_highv_rlow | 0.04535 | -0.004129 | 78.36 | 76.71 | 0.03234 | 0.556 | 0.329 opamp_load_out | 0.123 mirror_master | met |
| sf_hot_highv_rhigh | 0.06868 | 0.01563 | 77.96 | 82.87 | 0.0397 | 0.576 | 0.316 opamp_load_diode | 0.113 mirror_master | met |
| fs_cold_lowv_rlow | 0.04547 | 0.03925 | 76.11 | 76.57 | 0.05464 | 0.346 | 0.339 opamp_tail | 0.093 mirror_master | met |
| fs_cold_lowv_rhigh | 0.06465 | 0.04881 | 76.07 | 82.18 | 0.06567 | 0.359 | 0.359 opamp_pair_inp | 0.085 mirror_master | met |
| fs_cold_highv_rlow | 0.08541 | 0.03631 | 77.54 | 77.17 | 0.04386 | 0.398 | 0.398 opamp_pair_inp | 0.099 mirror_master | met |
| fs_cold_highv_rhigh | 0.1137 | 0.04648 | 77.12 | 82.87 | 0.05416 | 0.411 | 0.411 opamp_pair_inp | 0.091 mirror_master | met |
| fs_hot_lowv_rlow | 0.08024 | 0.02666 | 73.49 | 75.47 | 0.05828 | 0.196 | 0.196 opamp_pair_inp | 0.058 mirror_master_cascode | met |
| fs_hot_lowv_rhigh | 0.1069 | 0.05006 | 74.9 | 81.92 | 0.05445 | 0.216 | 0.216 opamp_pair_inp | 0.061 mirror_master_cascode | met |
| fs_hot_highv_rlow | 0.109 | 0.02149 | 76.75 | 75.75 | 0.03225 | 0.248 | 0.248 opamp_pair_inp | 0.053 mirror_master_cascode | met |
| fs_hot_highv_rhigh | 0.1405 | 0.04446 | 76.96 | 82.39 | 0.03852 | 0.269 | 0.238 bias_mirror_diode | 0.057 mirror_master_cascode | met |
| ff_hot_lowv_rlow | 0.0504 | -0.002139 | 75.9 | 75.75 | 0.05739 | 0.298 | 0.298 opamp_pair_inn | 0.097 mirror_master | met |
| ss_hot_lowv_rlow | 0.02707 | 0.02384 | 76.75 | 76.04 | 0.04372 | 0.403 | 0.201 opamp_tail | 0.122 mirror_master | met |
| ss_cold_highv_rhigh | 0.0807 | 0.04365 | 77.41 | 83.3 | 0.05378 | 0.620 | 0.459 opamp_load_diode | 0.103 mirror_master | met |

19 of 19 crossings met every check

The op-amp's tail has its least margin, 0.179 V,
at sf_cold_lowv_rlow. The mirror's master cascode keeps only 53 to
61 mV at the four fs hot crossings, as it does at fs_hot_lowv.
