# Crossings

These runs hold the reference at process skews, temperatures and supplies
that the locked corners leave out. A name gives the kit's process corner (sf
has fast NMOS and slow PMOS, fs the reverse), the temperature (cold -40 C, hot
85 C), the supply (lowv 1.62 V, highv 1.98 V) and the resistor corner, which
the capacitors follow. The last three are the first cut's crossings.

The table below is the output of crossings/table.py after `make crossings
JOBS=4` (nominal, schematic, 2026-12-25, with the trim string at code 8 and
the trim register in the power_up and enable benches). The register was
then the netlist before the arming flip-flop of note 024. Those benches hold
CLK idle after the reset, so the register only sat at code 8 in them. The whole IP's dc,
loop, compliance, headroom, power_up, enable, isolation and psrr benches and
the trim string's own rtrim bench run from
crossings/akabiastree_crossings.toml, and
the mirror's own bench from crossings/akb_mirror_crossings.toml, on the
corners of crossings/corners.toml. A crossing fails on err_pct over 1.5%,
|vos_mv| over 0.6 mV (a tenth of the offset budget, for the systematic part
alone), gain_db under 60, a phase margin under 55 deg at code 8, 0 or 15, the trim
string off the replica by more than 0.1% at code 8 or a step outside 0.4 to
0.6%, either dev_pct over 1%, a power-up
overshoot over 10% or settling after 20 us, any enable or isolation or psrr
figure past its row's limit, a negative V_DS - V_DSAT on any device of the
headroom bench, or a missing figure. The `_095` margins are OUT0's unit and
cascode with OUT0 at 0.95 V.

| crossing | dc err_pct | dc vos_mv | loop gain_db | loop pm_deg | loop pm0_deg | loop pm15_deg | rtrim track_pct | rtrim step_min_pct | rtrim step_max_pct | compliance dev_pct | mirror dev_pct | power_up overshoot_pct | power_up settle_us | enable idd_off_ua | enable iout_off_na | enable on_us | enable overshoot_pct | enable off_us | isolation peak_pct | isolation late_pct | psrr s1k_pct_v | psrr s1m_pct_v | psrr peak_pct_v | pair margin V | least margin V, op-amp, bias, follower | least margin V | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv_rlow | 0.03447 | 0.01511 | 76.77 | 77.31 | 77.24 | 77.43 | 0.03916 | 0.487 | 0.5226 | 0.03278 | 0.03277 | 1.656e-08 | 12.81 | 0.1497 | 0.04714 | 4.516 | 1.75e-08 | 0.4399 | 0.8605 | 0.000519 | 0.06912 | 2.037 | 16.11 | 0.648 | 0.179 opamp_tail | 0.096 mirror_output_095 | met |
| sf_cold_lowv_rhigh | 0.001217 | 0.0224 | 76.29 | 82.22 | 82.22 | 82.27 | 0.01001 | 0.4835 | 0.5186 | 0.04354 | 0.04354 | 1.824e-08 | 14.11 | 0.1497 | 0.04802 | 5.822 | 1.389e-08 | 0.4818 | 0.9097 | 0.001879 | 0.1056 | 4.573 | 18.03 | 0.659 | 0.238 opamp_tail | 0.083 mirror_output_095 | met |
| sf_cold_highv_rlow | 0.007529 | 0.009429 | 77.53 | 78.01 | 77.98 | 78.09 | 0.03916 | 0.487 | 0.5226 | 0.03019 | 0.03018 | 1.382e-08 | 11.87 | 0.3924 | 0.11 | 4.425 | 1.383e-08 | 0.3537 | 1.449 | 0.0009524 | 0.07298 | 1.508 | 14.91 | 0.705 | 0.424 opamp_load_diode | 0.098 mirror_master | met |
| sf_cold_highv_rhigh | 0.03849 | 0.01929 | 76.9 | 82.99 | 83.02 | 83.01 | 0.01001 | 0.4835 | 0.5186 | 0.04016 | 0.04016 | 1.986e-08 | 13.01 | 0.3924 | 0.1115 | 5.765 | 2.016e-08 | 0.3752 | 1.257 | 0.003642 | 0.09662 | 4.061 | 16.76 | 0.716 | 0.413 opamp_load_diode | 0.086 mirror_master | met |
| sf_hot_lowv_rlow | 0.01881 | 0.001732 | 76.86 | 75.85 | 75.72 | 76.02 | 0.007949 | 0.4814 | 0.5162 | 0.03288 | 0.03288 | 3.786e-07 | 12.46 | 0.1584 | 0.05387 | 4.89 | 2.201e-08 | 0.7177 | 1.064 | 0.003236 | 0.04965 | 2.247 | 15.32 | 0.500 | 0.180 opamp_tail | 0.102 mirror_output_095 | met |
| sf_hot_lowv_rhigh | 0.05858 | 0.01739 | 76.88 | 81.92 | 81.89 | 81.98 | 0.03553 | 0.4781 | 0.5124 | 0.03532 | 0.03532 | 1.474e-06 | 13.76 | 0.1584 | 0.05387 | 6.308 | 3.291e-08 | 0.7931 | 1.116 | 0.01945 | 0.07572 | 4.313 | 16.57 | 0.519 | 0.280 opamp_tail | 0.091 mirror_output_095 | met |
| sf_hot_highv_rlow | 0.03789 | -0.00534 | 78.08 | 76.27 | 76.18 | 76.42 | 0.007947 | 0.4814 | 0.5162 | 0.02228 | 0.02229 | 3.507e-07 | 11.97 | 0.3429 | 0.06089 | 4.892 | 1.773e-08 | 0.6161 | 1.539 | 0.004564 | 0.05202 | 1.771 | 14.18 | 0.556 | 0.328 opamp_load_out | 0.105 mirror_master | met |
| sf_hot_highv_rhigh | 0.08441 | 0.01435 | 77.69 | 82.46 | 82.45 | 82.5 | 0.03552 | 0.4781 | 0.5124 | 0.02836 | 0.02838 | 3.264e-06 | 13.06 | 0.3429 | 0.06089 | 6.276 | 1.845e-08 | 0.7455 | 1.399 | 0.02221 | 0.06679 | 3.864 | 15.61 | 0.576 | 0.316 opamp_load_diode | 0.094 mirror_master | met |
| fs_cold_lowv_rlow | 0.004927 | 0.0376 | 75.75 | 76.2 | 76.09 | 76.35 | 0.03916 | 0.487 | 0.5226 | 0.03809 | 0.03807 | 7.081e-09 | 13.26 | 0.2029 | 0.02075 | 4.862 | 5.986e-09 | 0.6092 | 1.127 | 0.002309 | 0.08792 | 1.955 | 16.53 | 0.346 | 0.339 opamp_tail | 0.078 mirror_output_095 | met |
| fs_cold_lowv_rhigh | 0.03849 | 0.04716 | 75.74 | 81.82 | 81.8 | 81.89 | 0.01001 | 0.4835 | 0.5186 | 0.04522 | 0.04522 | 1.66e-08 | 14.66 | 0.2029 | 0.02075 | 6.302 | 2.116e-08 | 0.6519 | 0.9467 | 0.006583 | 0.1111 | 4.758 | 18.16 | 0.359 | 0.359 opamp_pair_inp | 0.069 mirror_output_095 | met |
| fs_cold_highv_rlow | 0.02373 | 0.03492 | 77.25 | 76.78 | 76.71 | 76.9 | 0.03916 | 0.487 | 0.5226 | 0.03142 | 0.03141 | 1.01e-08 | 12.21 | 0.4783 | 0.02729 | 4.763 | 1.241e-08 | 0.5243 | 1.342 | 0.003164 | 0.07197 | 1.562 | 15.24 | 0.398 | 0.398 opamp_pair_inp | 0.081 mirror_master | met |
| fs_cold_highv_rhigh | 0.07434 | 0.04502 | 76.84 | 82.49 | 82.5 | 82.52 | 0.01001 | 0.4835 | 0.5186 | 0.03966 | 0.03966 | 2.164e-08 | 13.46 | 0.4783 | 0.02729 | 6.221 | 1.955e-08 | 0.608 | 1.194 | 0.01045 | 0.0888 | 4.272 | 16.83 | 0.411 | 0.411 opamp_pair_inp | 0.073 mirror_master | met |
| fs_hot_lowv_rlow | 0.0807 | 0.02452 | 73.04 | 75.01 | 74.84 | 75.21 | 0.00795 | 0.4814 | 0.5162 | 0.05098 | 0.05097 | 1.232e-07 | 12.81 | 0.3308 | 13.86 | 5.245 | 2.205e-08 | 1.095 | 1.347 | 0.004559 | 0.06876 | 2.034 | 14.95 | 0.196 | 0.196 opamp_pair_inp | 0.059 mirror_master_cascode | met |
| fs_hot_lowv_rhigh | 0.1301 | 0.04824 | 74.54 | 81.48 | 81.44 | 81.56 | 0.03553 | 0.4781 | 0.5124 | 0.04323 | 0.04323 | 1.414e-06 | 14.16 | 0.3308 | 13.86 | 6.683 | 7.399e-08 | 1.22 | 1.152 | 0.02976 | 0.07856 | 4.3 | 16.29 | 0.216 | 0.216 opamp_pair_inp | 0.066 mirror_master_cascode | met |
| fs_hot_highv_rlow | 0.102 | 0.02003 | 76.47 | 75.31 | 75.17 | 75.48 | 0.007949 | 0.4814 | 0.5162 | 0.02357 | 0.02357 | 1.209e-07 | 12.26 | 0.5438 | 14.11 | 5.191 | 1.54e-08 | 1.047 | 1.351 | 0.006936 | 0.05319 | 1.75 | 13.93 | 0.248 | 0.248 opamp_pair_inp | 0.057 mirror_master_cascode | met |
| fs_hot_highv_rhigh | 0.1551 | 0.04304 | 76.68 | 81.95 | 81.93 | 82.01 | 0.03553 | 0.4781 | 0.5124 | 0.0288 | 0.02881 | 3.609e-06 | 13.46 | 0.5438 | 14.11 | 6.702 | 1.186e-08 | 1.17 | 1.284 | 0.03342 | 0.06305 | 3.912 | 15.47 | 0.269 | 0.238 bias_mirror_diode | 0.063 mirror_master_cascode | met |
| ff_hot_lowv_rlow | 0.04816 | -0.003755 | 75.53 | 75.33 | 75.18 | 75.52 | 0.008527 | 0.4813 | 0.5161 | 0.0472 | 0.0472 | 1.15e-07 | 12.56 | 0.2471 | 4.094 | 5.129 | 1.127e-08 | 0.9496 | 1.295 | 0.003538 | 0.07686 | 2.269 | 15.86 | 0.298 | 0.298 opamp_pair_inn | 0.078 mirror_output_095 | met |
| ss_hot_lowv_rlow | 0.02785 | 0.02238 | 76.35 | 75.53 | 75.39 | 75.7 | 0.007382 | 0.4815 | 0.5163 | 0.03329 | 0.03329 | 2.322e-07 | 12.61 | 0.1537 | 0.1252 | 4.948 | 2.194e-08 | 0.7309 | 1.09 | 0.003914 | 0.04918 | 2.046 | 14.84 | 0.403 | 0.201 opamp_tail | 0.105 mirror_output_095 | met |
| ss_cold_highv_rhigh | 0.04736 | 0.04224 | 77.13 | 82.9 | 82.93 | 82.92 | 0.01059 | 0.4836 | 0.5187 | 0.0373 | 0.03731 | 1.366e-08 | 13.16 | 0.3955 | 0.04849 | 5.779 | 1.083e-08 | 0.4315 | 1.267 | 0.004958 | 0.08858 | 3.81 | 16.24 | 0.620 | 0.459 opamp_load_diode | 0.088 mirror_master | met |

19 of 19 crossings met every check

19 of 19 crossings met every check. The op-amp's tail has its least margin,
0.179 V, at sf_cold_lowv_rlow, and the pair 0.196 V at fs_hot_lowv_rlow. The
least margins are in the mirror, down to 57 mV (the master cascode at
fs_hot_highv_rlow); no device leaves saturation. The trim string stays within
0.039% of the replica at code 8 (sf_cold_lowv_rlow) with steps of 0.478 to
0.523%, and the phase margin is at least 74.8 deg at code 0. The supply
sensitivity peaks at 18.2 %/V (fs_cold_lowv_rhigh) and 4.76 %/V at 1 MHz,
and an output leaks at most 14.1 nA with EN low (fs_hot_highv_rlow). These
runs are on the schematic: the drawn mirror's wiring moves the isolation and
supply figures (datasheet).
