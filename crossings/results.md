# Crossings

These runs hold the reference at process skews, temperatures and supplies
that the locked corners leave out. A name gives the kit's process corner (sf
has fast NMOS and slow PMOS, fs the reverse), the temperature (cold -40 C, hot
85 C), the supply (lowv 1.62 V, highv 1.98 V) and the resistor corner, which
the capacitors follow. The last three are the first cut's crossings.

The table below is the output of crossings/table.py after `make crossings`
(nominal, schematic, 2026-12-25, with the mirror's 200/2.5 cascodes). The
whole IP's dc, loop, compliance and headroom benches run from
crossings/akabiastree_crossings.toml, and the mirror's own bench from
crossings/akb_mirror_crossings.toml, on the corners of crossings/corners.toml.
A crossing fails on err_pct over 1.5%, |vos_mv| over 0.6 mV (a tenth of the
offset budget, for the systematic part alone), gain_db under 60, pm_deg under
55, either dev_pct over 1%, a negative V_DS - V_DSAT on any device of the
headroom bench, or a missing figure. The `_095` margins are OUT0's unit and
cascode with OUT0 at 0.95 V.

| crossing | dc err_pct | dc vos_mv | loop gain_db | loop pm_deg | compliance dev_pct | mirror dev_pct | pair margin V | least margin V, op-amp, bias, follower | least margin V | result |
|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv_rlow | 0.005034 | 0.01657 | 77.09 | 77.69 | 0.04015 | 0.04015 | 0.647 | 0.179 opamp_tail | 0.082 mirror_output_095 | met |
| sf_cold_lowv_rhigh | 0.01242 | 0.02396 | 76.59 | 82.56 | 0.05183 | 0.05183 | 0.659 | 0.238 opamp_tail | 0.073 mirror_output_095 | met |
| sf_cold_highv_rlow | 0.03607 | 0.01077 | 77.82 | 78.4 | 0.03445 | 0.03445 | 0.705 | 0.424 opamp_load_diode | 0.089 mirror_master | met |
| sf_cold_highv_rhigh | 0.05382 | 0.02074 | 77.18 | 83.35 | 0.04477 | 0.04478 | 0.716 | 0.413 opamp_load_diode | 0.080 mirror_master | met |
| sf_hot_lowv_rlow | 0.01318 | 0.003118 | 77.2 | 76.3 | 0.03756 | 0.03756 | 0.500 | 0.180 opamp_tail | 0.088 mirror_output_095 | met |
| sf_hot_lowv_rhigh | 0.02608 | 0.01878 | 77.19 | 82.34 | 0.04018 | 0.04018 | 0.518 | 0.280 opamp_tail | 0.081 mirror_output_095 | met |
| sf_hot_highv_rlow | 0.03459 | -0.00413 | 78.36 | 76.71 | 0.02536 | 0.02536 | 0.556 | 0.329 opamp_load_out | 0.095 mirror_master | met |
| sf_hot_highv_rhigh | 0.05411 | 0.01563 | 77.96 | 82.88 | 0.03153 | 0.03153 | 0.576 | 0.316 opamp_load_diode | 0.087 mirror_master | met |
| fs_cold_lowv_rlow | 0.03847 | 0.03925 | 76.11 | 76.57 | 0.04421 | 0.04421 | 0.346 | 0.339 opamp_tail | 0.067 mirror_output_095 | met |
| fs_cold_lowv_rhigh | 0.05361 | 0.04881 | 76.07 | 82.18 | 0.05141 | 0.05141 | 0.359 | 0.359 opamp_pair_inp | 0.061 mirror_output_095 | met |
| fs_cold_highv_rlow | 0.06926 | 0.0363 | 77.54 | 77.17 | 0.03512 | 0.03513 | 0.398 | 0.398 opamp_pair_inp | 0.073 mirror_master | met |
| fs_cold_highv_rhigh | 0.09136 | 0.04648 | 77.12 | 82.87 | 0.04345 | 0.04345 | 0.411 | 0.411 opamp_pair_inp | 0.067 mirror_master | met |
| fs_hot_lowv_rlow | 0.0765 | 0.02666 | 73.49 | 75.47 | 0.0546 | 0.05459 | 0.196 | 0.196 opamp_pair_inp | 0.071 mirror_master_cascode | met |
| fs_hot_lowv_rhigh | 0.09918 | 0.05005 | 74.9 | 81.93 | 0.0473 | 0.0473 | 0.216 | 0.216 opamp_pair_inp | 0.067 mirror_master | met |
| fs_hot_highv_rlow | 0.09924 | 0.02149 | 76.75 | 75.75 | 0.02634 | 0.02634 | 0.248 | 0.248 opamp_pair_inp | 0.066 mirror_master_cascode | met |
| fs_hot_highv_rhigh | 0.1255 | 0.04446 | 76.96 | 82.4 | 0.03154 | 0.03154 | 0.269 | 0.238 bias_mirror_diode | 0.070 mirror_master_cascode | met |
| ff_hot_lowv_rlow | 0.04465 | -0.002141 | 75.9 | 75.75 | 0.05198 | 0.05198 | 0.298 | 0.298 opamp_pair_inn | 0.067 mirror_output_095 | met |
| ss_hot_lowv_rlow | 0.0231 | 0.02384 | 76.75 | 76.05 | 0.03727 | 0.03727 | 0.403 | 0.201 opamp_tail | 0.092 mirror_output_095 | met |
| ss_cold_highv_rhigh | 0.06322 | 0.04365 | 77.41 | 83.3 | 0.04139 | 0.0414 | 0.620 | 0.459 opamp_load_diode | 0.082 mirror_master | met |

19 of 19 crossings met every check

The op-amp's tail has its least margin, 0.179 V, at sf_cold_lowv_rlow, and
the pair 0.196 V at fs_hot_lowv_rlow. Every crossing's least margin is in the
mirror, between 61 mV (OUT0's unit with OUT0 at 0.95 V, fs_cold_lowv_rhigh)
and 95 mV; no device leaves saturation.
