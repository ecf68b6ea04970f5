# Crossings

These runs hold the reference at process skews, temperatures and supplies
that the locked corners leave out. A name gives the kit's process corner (sf
has fast NMOS and slow PMOS, fs the reverse), the temperature (cold -40 C, hot
85 C), the supply (lowv 1.62 V, highv 1.98 V) and the resistor corner, which
the capacitors follow. The last three are the first cut's crossings.

The table below is the output of crossings/table.py after `make crossings
JOBS=6` (nominal, 2026-12-26, on the six extracted leaves, with the trim
string at code 8 and the trim register's gate netlist in the power_up and
enable benches). The headroom bench probes devices by their schematic names,
so it alone runs on the schematic. The whole IP's dc, loop, rtrim,
compliance, headroom, power_up, enable, isolation and psrr benches run from
crossings/akabiastree_crossings.toml, and each drawn leaf's own bench from
its crossing configuration (crossings/akb_mirror_crossings.toml and the four
beside it; the string's own bench is the rtrim bench above), on the corners
of crossings/corners.toml. In that run the headroom bench still probed the op-amp's pair and load by their names before
the split into units and found no device, and the bias core's bench found no
operating point at sf_cold_lowv_rhigh (note 112). Both were mended, and
those 19 headroom runs and that one bias run were run again the same way,
as were the 19 rtrim runs once the string's bench drove SEL from sources
(`signoff sim CONFIG BENCH --corner CROSSING --samples 0 -j 1`, the
headroom with `--schematic`) before the table was printed.

A crossing fails on err_pct over 1.5%, |vos_mv| over 0.6 mV (a tenth of the
offset budget, for the systematic part alone), gain_db under 60, a phase
margin under 55 deg at code 8, 0 or 15, the trim string off the replica by
more than 0.1% at code 8 or a step outside 0.4 to 0.6%, either dev_pct over
1%, a power-up overshoot over 10% or settling after 20 us, any enable or
isolation or psrr figure past its row's limit, the op-amp alone under 60 dB,
the follower's V_DS margin under 100 mV, the bias core's start-up ratio outside 0.99 to 1.01, the
enable buffer's switching point outside 0.35 to 0.65 of VDD, a negative
V_DS - V_DSAT on any device of the headroom bench, or a missing figure. A
run that exits 1 because one of the configuration's own rows missed still
counts as finished (the psrr bench's stretch row at 100 MHz misses at most
crossings); one with a row not measured or a simulator error does not. The
`_095` margins are OUT0's unit and cascode with OUT0 at 0.95 V.

| crossing | dc err_pct | dc vos_mv | loop gain_db | loop pm_deg | loop pm0_deg | loop pm15_deg | rtrim track_pct | rtrim step_min_pct | rtrim step_max_pct | compliance dev_pct | mirror dev_pct | power_up overshoot_pct | power_up settle_us | enable idd_off_ua | enable iout_off_na | enable on_us | enable overshoot_pct | enable off_us | isolation peak_pct | isolation late_pct | psrr s1k_pct_v | psrr s1m_pct_v | psrr peak_pct_v | opamp gain_db | follower margin_mv | bias_alone ratio | enable_alone switch_frac | pair margin V | least margin V, op-amp, bias, follower | least margin V | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv_rlow | 0.02671 | 0.01538 | 76.78 | 77.81 | 77.76 | 77.92 | 0.03148 | 0.487 | 0.5227 | 0.03308 | 0.03307 | 1.422e-08 | 13.09 | 0.1505 | 0.1943 | 4.762 | 1.229e-08 | 0.4998 | 1.036 | 0.002494 | 0.07025 | 1.983 | **22.21** | 79.67 | 228 | 1 | 0.3535 | 0.648 | 0.179 opamp_tail | 0.096 mirror_output_095 | psrr peak_pct_v 22.21 against <= 20 |
| sf_cold_lowv_rhigh | 0.009035 | 0.02267 | 76.29 | 82.46 | 82.46 | 82.5 | 0.002331 | 0.4835 | 0.5187 | 0.04399 | 0.044 | 2.282e-08 | 14.49 | 0.1505 | 0.1975 | 6.152 | 2.225e-08 | 0.556 | 1.037 | 0.004542 | 0.1071 | **6.058** | **24.07** | 79.66 | 237 | 1 | 0.3535 | 0.659 | 0.238 opamp_tail | 0.083 mirror_output_095 | psrr s1m_pct_v 6.058 against <= 5; psrr peak_pct_v 24.07 against <= 20 |
| sf_cold_highv_rlow | 0.0005067 | 0.009668 | 77.54 | 78.51 | 78.5 | 78.58 | 0.03148 | 0.487 | 0.5226 | 0.03048 | 0.03048 | 4.315e-09 | 12.02 | 0.3932 | 0.2845 | 4.699 | 4.237e-09 | 0.3886 | 1.592 | 0.00148 | 0.07426 | 1.938 | **21.06** | 80.18 | 228 | 1 | 0.3758 | 0.705 | 0.424 opamp_load_diode | 0.098 mirror_master | psrr peak_pct_v 21.06 against <= 20 |
| sf_cold_highv_rhigh | 0.04671 | 0.01954 | 76.9 | 83.22 | 83.26 | 83.23 | 0.002331 | 0.4835 | 0.5187 | 0.04057 | 0.04057 | 1.534e-08 | 13.27 | 0.3932 | 0.2884 | 6.135 | 1.451e-08 | 0.4782 | 1.421 | 0.003246 | 0.09816 | **5.739** | **22.79** | 80.28 | 237 | 1 | 0.3758 | 0.716 | 0.414 opamp_load_diode | 0.086 mirror_master | psrr s1m_pct_v 5.739 against <= 5; psrr peak_pct_v 22.79 against <= 20 |
| sf_hot_lowv_rlow | 0.0267 | 0.002056 | 76.86 | 76.47 | 76.37 | 76.63 | 0.01563 | 0.4814 | 0.5162 | 0.03308 | 0.03307 | 3.008e-06 | 12.68 | 0.1588 | 0.08525 | 5.125 | 1.599e-07 | 0.7775 | 1.255 | 0.00348 | 0.05037 | 2.404 | 19.7 | 80.05 | 192.7 | 1 | 0.3962 | 0.500 | 0.179 opamp_tail | 0.102 mirror_output_095 | met |
| sf_hot_lowv_rhigh | 0.06656 | 0.01769 | 76.89 | 82.2 | 82.19 | 82.26 | 0.04321 | 0.4782 | 0.5125 | 0.0356 | 0.0356 | 3.645e-06 | 14.03 | 0.1588 | 0.08525 | 6.616 | 1.001e-07 | 0.8681 | 1.252 | 0.0139 | 0.07648 | **5.658** | 19.43 | 80.09 | 204.7 | 1 | 0.3962 | 0.519 | 0.279 opamp_tail | 0.091 mirror_output_095 | psrr s1m_pct_v 5.658 against <= 5 |
| sf_hot_highv_rlow | 0.04596 | -0.005057 | 78.08 | 76.89 | 76.82 | 77.03 | 0.01563 | 0.4814 | 0.5162 | 0.02248 | 0.02248 | 3.902e-06 | 12.13 | 0.3434 | 0.1031 | 5.115 | 2.42e-08 | 0.6806 | 1.688 | 0.002694 | 0.0529 | 2.169 | 18.61 | 80.83 | 192.7 | 1 | 0.4108 | 0.556 | 0.329 opamp_load_out | 0.105 mirror_master | met |
| sf_hot_highv_rhigh | 0.09264 | 0.01463 | 77.7 | 82.73 | 82.75 | 82.77 | 0.04321 | 0.4782 | 0.5125 | 0.02863 | 0.02865 | 8.058e-06 | 13.28 | 0.3434 | 0.1031 | 6.642 | 3.583e-08 | 0.825 | 1.564 | 0.01623 | 0.06765 | **5.323** | 18.35 | 80.82 | 204.7 | 1 | 0.4108 | 0.576 | 0.316 opamp_load_diode | 0.094 mirror_master | psrr s1m_pct_v 5.323 against <= 5 |
| fs_cold_lowv_rlow | 0.003128 | 0.03922 | 75.75 | 76.79 | 76.7 | 76.93 | 0.03148 | 0.487 | 0.5227 | 0.03782 | 0.03781 | 8.153e-09 | 13.49 | 0.2033 | 0.05101 | 5.109 | 1.193e-08 | 0.6616 | 1.218 | 0.001816 | 0.08749 | 2.225 | **21.45** | 78.7 | 228.1 | 1 | 0.4097 | 0.346 | 0.339 opamp_tail | 0.078 mirror_output_095 | psrr peak_pct_v 21.45 against <= 20 |
| fs_cold_lowv_rhigh | 0.04645 | 0.04876 | 75.74 | 82.09 | 82.09 | 82.15 | 0.00233 | 0.4835 | 0.5187 | 0.04485 | 0.04486 | 2.388e-08 | 14.99 | 0.2033 | 0.05101 | 6.602 | 1.657e-08 | 0.7015 | 1.064 | 0.004457 | 0.1104 | **6.208** | **22.4** | 78.78 | 237 | 1 | 0.4097 | 0.359 | 0.359 opamp_pair_inp | 0.069 mirror_output_095 | psrr s1m_pct_v 6.208 against <= 5; psrr peak_pct_v 22.4 against <= 20 |
| fs_cold_highv_rlow | 0.03152 | 0.03643 | 77.25 | 77.36 | 77.31 | 77.47 | 0.03148 | 0.487 | 0.5227 | 0.03117 | 0.03116 | 1.348e-08 | 12.38 | 0.4787 | 0.06836 | 4.992 | 1.572e-08 | 0.5851 | 1.507 | 0.001942 | 0.07186 | 2.184 | **20.22** | 80 | 228.1 | 1 | 0.4222 | 0.398 | 0.398 opamp_pair_inp | 0.081 mirror_master | psrr peak_pct_v 20.22 against <= 20 |
| fs_cold_highv_rhigh | 0.08197 | 0.04654 | 76.84 | 82.75 | 82.78 | 82.78 | 0.00233 | 0.4835 | 0.5187 | 0.03932 | 0.03932 | 1.828e-08 | 13.73 | 0.4787 | 0.06836 | 6.518 | 1.633e-08 | 0.6601 | 1.401 | 0.005316 | 0.08851 | **5.827** | **21.09** | 79.98 | 237 | 1 | 0.4222 | 0.410 | 0.410 opamp_pair_inp | 0.073 mirror_master | psrr s1m_pct_v 5.827 against <= 5; psrr peak_pct_v 21.09 against <= 20 |
| fs_hot_lowv_rlow | 0.08907 | 0.02668 | 73.01 | 75.69 | 75.55 | 75.88 | 0.01563 | 0.4814 | 0.5162 | 0.05087 | 0.05087 | 8.967e-07 | 12.99 | 0.3307 | 13.89 | 5.475 | 1.094e-07 | 1.146 | 1.433 | 0.004467 | 0.06823 | 2.431 | 17.98 | 77.56 | 192.6 | 1 | 0.4525 | 0.195 | 0.195 opamp_pair_inp | 0.059 mirror_master_cascode | met |
| fs_hot_lowv_rhigh | 0.1383 | 0.05023 | 74.53 | 81.8 | 81.77 | 81.87 | 0.04321 | 0.4782 | 0.5125 | 0.04301 | 0.04301 | 2.879e-06 | 14.44 | 0.3307 | 13.89 | 7.047 | 1.786e-07 | 1.254 | 1.26 | 0.02441 | 0.07786 | **5.661** | 17.66 | 77.67 | 204.7 | 1 | 0.4525 | 0.216 | 0.216 opamp_pair_inp | 0.066 mirror_master_cascode | psrr s1m_pct_v 5.661 against <= 5 |
| fs_hot_highv_rlow | 0.1101 | 0.02186 | 76.46 | 75.99 | 75.88 | 76.15 | 0.01563 | 0.4814 | 0.5162 | 0.02341 | 0.02342 | 1.404e-06 | 12.38 | 0.5434 | 14.16 | 5.447 | 2.562e-08 | 1.079 | 1.534 | 0.00332 | 0.05306 | 2.31 | 16.94 | 79.77 | 192.6 | 1 | 0.4577 | 0.248 | 0.248 opamp_pair_inp | 0.057 mirror_master_cascode | met |
| fs_hot_highv_rhigh | 0.1631 | 0.04477 | 76.68 | 82.26 | 82.26 | 82.31 | 0.04321 | 0.4782 | 0.5125 | 0.0286 | 0.0286 | 8.037e-06 | 13.68 | 0.5434 | 14.16 | 7.017 | 5.86e-08 | 1.253 | 1.482 | 0.02815 | 0.06274 | **5.336** | 16.6 | 79.77 | 204.7 | 1 | 0.4577 | 0.269 | 0.238 bias_mirror_diode | 0.063 mirror_master_cascode | psrr s1m_pct_v 5.336 against <= 5 |
| ff_hot_lowv_rlow | 0.05587 | -0.003473 | 75.53 | 76 | 75.87 | 76.18 | 0.01621 | 0.4814 | 0.5162 | 0.04711 | 0.04711 | 1.022e-06 | 12.76 | 0.2464 | 4.126 | 5.379 | 6.207e-08 | 0.9837 | 1.382 | 0.004594 | 0.07677 | 2.751 | 19.28 | 79.1 | 193.6 | 1 | 0.4217 | 0.298 | 0.298 opamp_pair_inn | 0.078 mirror_output_095 | met |
| ss_hot_lowv_rlow | 0.03616 | 0.02398 | 76.35 | 76.16 | 76.05 | 76.33 | 0.01506 | 0.4815 | 0.5163 | 0.0334 | 0.0334 | 1.919e-06 | 12.84 | 0.1542 | 0.1566 | 5.176 | 1.79e-07 | 0.7873 | 1.258 | 0.003346 | 0.04971 | 2.16 | 18.96 | 79.89 | 191.6 | 1 | 0.4272 | 0.403 | 0.201 opamp_tail | 0.105 mirror_output_095 | met |
| ss_cold_highv_rhigh | 0.05582 | 0.04368 | 77.14 | 83.13 | 83.18 | 83.14 | 0.002909 | 0.4836 | 0.5187 | 0.03754 | 0.03755 | 2.632e-08 | 13.43 | 0.3963 | 0.2 | 6.131 | 3.168e-08 | 0.5142 | 1.44 | 0.002971 | 0.08971 | **5.403** | **21.87** | 80.51 | 236.5 | 1 | 0.4013 | 0.620 | 0.459 opamp_load_diode | 0.088 mirror_master | psrr s1m_pct_v 5.403 against <= 5; psrr peak_pct_v 21.87 against <= 20 |

6 of 19 crossings met every check

Thirteen crossings miss only the supply rows that are pending at the locked
corners: the sensitivity at 1 MHz is over 5 %/V at nine of them (worst
6.21 %/V at fs_cold_lowv_rhigh) and the peak over 20 %/V at nine (worst
24.1 %/V at sf_cold_lowv_rhigh), all at -40 C or with high R. They are the
coupling of `signoff/pending` and stay listed there. Every other figure is
met at every crossing. The least margin is the mirror's master cascode,
57 mV at fs_hot_highv_rlow, the pair keeps 0.195 V (fs_hot_lowv_rlow) and
the op-amp's tail 0.179 V (sf_cold_lowv_rlow). The trim string stays within
0.043% of the replica at code 8, with steps of 0.478 to
0.523%, and the phase margin is at least 75.6 deg at every code checked. The
op-amp alone keeps 77.6 dB, the follower 192 mV of V_DS margin, the bias
core starts at every crossing, and the enable buffer switches at 0.353 to
0.458 of VDD (sf_cold_lowv_rhigh and fs_hot_highv_rlow). The power-up
settles within 15.0 us, an output leaks at most 14.2 nA with EN low and the
isolation peak is at most 1.69%.

## The routed register at the crossings

Once the benches simulated the register's routed netlist (at reltol = 1e-4,
with SEL checked in every window), the four benches that hold it ran again at
every crossing with `make crossings JOBS=3 BENCHES="power_up enable clock
trim_reset"` (nominal, 2026-12-26, on the six extracted leaves, 56 minutes
with other jobs on the machine). The table below is crossings/table.py's
output for those benches. The other benches did not change with the register
and were not run again, so the table above stands for them.

| crossing | power_up overshoot_pct | power_up settle_us | power_up sel_wrong | enable idd_off_ua | enable iout_off_na | enable on_us | enable overshoot_pct | enable off_us | enable sel_wrong | clock dev_pct | clock idd_off_ua | clock sel_wrong | trim_reset not_one_hot | trim_reset unloaded | trim_reset sel_wrong | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv_rlow | 1.369e-08 | 13.1 | 0 | 0.1506 | 0.1946 | 4.77 | 1.29e-08 | 0.5114 | 0 | 6.45e-06 | 0.1521 | 0 | 0 | 0 | 0 | met |
| sf_cold_lowv_rhigh | 2.448e-08 | 14.5 | 0 | 0.1507 | 0.1972 | 6.17 | 2.012e-08 | 0.5952 | 0 | 8.934e-06 | 0.1521 | 0 | 0 | 0 | 0 | met |
| sf_cold_highv_rlow | 4.444e-09 | 12.03 | 0 | 0.3937 | 0.2851 | 4.72 | 4.194e-09 | 0.4305 | 0 | 9.62e-06 | 0.3948 | 0 | 0 | 0 | 0 | met |
| sf_cold_highv_rhigh | 1.38e-08 | 13.3 | 0 | 0.3937 | 0.2889 | 6.12 | 1.399e-08 | 0.5139 | 0 | 1.364e-05 | 0.3949 | 0 | 0 | 0 | 0 | met |
| sf_hot_lowv_rlow | 3.018e-06 | 12.69 | 0 | 0.1594 | 0.08525 | 5.17 | 1.678e-07 | 0.7645 | 0 | 1.443e-05 | 0.1611 | 0 | 0 | 0 | 0 | met |
| sf_hot_lowv_rhigh | 3.603e-06 | 14.03 | 0 | 0.1594 | 0.08525 | 6.62 | 1.018e-07 | 0.8606 | 0 | 1.151e-05 | 0.1611 | 0 | 0 | 0 | 0 | met |
| sf_hot_highv_rlow | 3.867e-06 | 12.11 | 0 | 0.3443 | 0.1031 | 5.12 | 2.351e-08 | 0.7026 | 0 | 1.412e-05 | 0.3457 | 0 | 0 | 0 | 0 | met |
| sf_hot_highv_rhigh | 8.022e-06 | 13.32 | 0 | 0.3443 | 0.1031 | 6.62 | 3.464e-08 | 0.7902 | 0 | 2e-05 | 0.3457 | 0 | 0 | 0 | 0 | met |
| fs_cold_lowv_rlow | 1.176e-08 | 13.46 | 0 | 0.2035 | 0.05101 | 5.12 | 1.025e-08 | 0.6491 | 0 | 5.222e-06 | 0.2046 | 0 | 0 | 0 | 0 | met |
| fs_cold_lowv_rhigh | 1.922e-08 | 14.98 | 0 | 0.2035 | 0.05101 | 6.647 | 2.107e-08 | 0.6904 | 0 | 7.365e-06 | 0.2046 | 0 | 0 | 0 | 0 | met |
| fs_cold_highv_rlow | 1.745e-08 | 12.38 | 0 | 0.4792 | 0.06836 | 4.97 | 1.96e-08 | 0.5543 | 0 | 2.172e-05 | 0.4792 | 0 | 0 | 0 | 0 | met |
| fs_cold_highv_rhigh | 1.323e-08 | 13.73 | 0 | 0.4792 | 0.06836 | 6.52 | 1.14e-08 | 0.6689 | 0 | 3.106e-05 | 0.4792 | 0 | 0 | 0 | 0 | met |
| fs_hot_lowv_rlow | 8.709e-07 | 13 | 0 | 0.3325 | 13.89 | 5.47 | 1.088e-07 | 1.131 | 0 | 1.178e-05 | 0.3348 | 0 | 0 | 0 | 0 | met |
| fs_hot_lowv_rhigh | 2.899e-06 | 14.46 | 0 | 0.3325 | 13.89 | 7.02 | 1.942e-07 | 1.265 | 0 | 1.651e-05 | 0.3348 | 0 | 0 | 0 | 0 | met |
| fs_hot_highv_rlow | 1.363e-06 | 12.37 | 0 | 0.5461 | 14.16 | 5.42 | 3.098e-08 | 1.094 | 0 | 2.608e-05 | 0.5493 | 0 | 0 | 0 | 0 | met |
| fs_hot_highv_rhigh | 7.913e-06 | 13.67 | 0 | 0.5461 | 14.16 | 7.02 | 7.661e-08 | 1.241 | 0 | 3.723e-05 | 0.5493 | 0 | 0 | 0 | 0 | met |
| ff_hot_lowv_rlow | 1e-06 | 12.77 | 0 | 0.2495 | 4.126 | 5.37 | 6.057e-08 | 1.019 | 0 | 1.035e-05 | 0.251 | 0 | 0 | 0 | 0 | met |
| ss_hot_lowv_rlow | 1.881e-06 | 12.81 | 0 | 0.1544 | 0.1566 | 5.22 | 1.83e-07 | 0.7802 | 0 | 7.254e-06 | 0.1562 | 0 | 0 | 0 | 0 | met |
| ss_cold_highv_rhigh | 2.47e-08 | 13.46 | 0 | 0.3967 | 0.2001 | 6.12 | 1.426e-08 | 0.4979 | 0 | 1.053e-05 | 0.3973 | 0 | 0 | 0 | 0 | met |

19 of 19 crossings met every check

## Lane power-down and the supply rows at the crossings

Once the mirror was redrawn with its lane devices, the supply rows, the
lanes bench and the standby bench ran at every crossing with `make crossings
JOBS=3 BENCHES="psrr lanes standby"` (nominal, 2026-12-26, on the six
extracted leaves, 13 minutes). The table below is crossings/table.py's output
for those benches. The other benches were not run again on this drawing: a
whole run with JOBS=4 was stopped after 38 of its 304 runs to leave the cores
to CI, so the tables above stand for them with the mirror as it was drawn
before.

The supply rows are met at every crossing now, at most 3.66 %/V at 1 MHz
(fs, 85 C, 1.62 V, high R) and 19.9 %/V at the peak (sf, -40 C, 1.62 V, high
R). The standby current is at most 0.54 uA. Four crossings miss a lanes row
by a little: three lanes' peak at ss, 85 C, 1.62 V, low R (2.10%) and at fs,
-40 C, 1.98 V, high R (2.02%), and three lanes' late change at fs, 85 C, high
R, at 1.98 V (0.119%) and 1.62 V (0.112%). They are listed in
signoff/pending.

| crossing | psrr s1k_pct_v | psrr s1m_pct_v | psrr peak_pct_v | lanes peak_one_pct | lanes late_one_pct | lanes peak_three_pct | lanes late_three_pct | lanes off_na | lanes on_us | lanes overshoot_pct | lanes supply_drop | standby idd_standby_on_ua | standby idd_standby_off_ua | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv_rlow | 0.06737 | 1.38 | 18.27 | 0.7614 | 0.0054 | 1.72 | 0.01453 | 0.6349 | 1.194 | 4.892e-09 | 1.232 | 0.1484 | 0.1484 | met |
| sf_cold_lowv_rhigh | 0.1049 | 3.408 | 19.9 | 0.6638 | 0.007215 | 1.599 | 0.0186 | 0.6544 | 1.465 | 8.272e-09 | 1.235 | 0.1484 | 0.1484 | met |
| sf_cold_highv_rlow | 0.07845 | 1.276 | 17.24 | 0.9835 | 0.006024 | 1.859 | 0.01626 | 0.7163 | 1.394 | 4.225e-09 | 1.239 | 0.3901 | 0.3901 | met |
| sf_cold_highv_rhigh | 0.1023 | 3.352 | 18.79 | 1.015 | 0.007004 | 1.866 | 0.01867 | 0.7439 | 1.703 | 7.702e-09 | 1.242 | 0.3901 | 0.3901 | met |
| sf_hot_lowv_rlow | 0.0505 | 0.732 | 16.29 | 0.6875 | 0.01497 | 1.86 | 0.04457 | 0.7269 | 1.316 | 8.838e-09 | 1.234 | 0.1556 | 0.1553 | met |
| sf_hot_lowv_rhigh | 0.07661 | 3.532 | 16.76 | 0.72 | 0.02287 | 1.672 | 0.06819 | 0.7563 | 1.515 | 5.874e-09 | 1.236 | 0.1556 | 0.1553 | met |
| sf_hot_highv_rlow | 0.05519 | 0.8672 | 15.38 | 0.8086 | 0.01787 | 1.848 | 0.05335 | 0.7624 | 1.519 | 2.271e-09 | 1.239 | 0.3389 | 0.3386 | met |
| sf_hot_highv_rhigh | 0.06979 | 3.372 | 16.1 | 0.8651 | 0.02434 | 1.86 | 0.0685 | 0.8027 | 1.776 | 8.185e-09 | 1.241 | 0.3389 | 0.3386 | met |
| fs_cold_lowv_rlow | 0.08561 | 0.7551 | 17.86 | 0.8209 | 0.005303 | 1.951 | 0.01578 | 0.4183 | 1.489 | 3.993e-09 | 1.231 | 0.2018 | 0.2017 | met |
| fs_cold_lowv_rhigh | 0.1091 | 3.624 | 18.74 | 0.8501 | 0.01147 | 1.752 | 0.03257 | 0.4299 | 1.84 | 5.427e-09 | 1.234 | 0.2018 | 0.2017 | met |
| fs_cold_highv_rlow | 0.07504 | 1.002 | 16.78 | 0.7559 | 0.006066 | 1.952 | 0.01826 | 0.4433 | 1.647 | 5.705e-09 | 1.238 | 0.4764 | 0.4764 | met |
| fs_cold_highv_rhigh | 0.09157 | 3.475 | 17.69 | 1.139 | 0.01376 | **2.015** | 0.03846 | 0.4595 | 2.06 | 8.545e-09 | 1.241 | 0.4764 | 0.4764 | lanes peak_three_pct 2.015 against <= 2 |
| fs_hot_lowv_rlow | 0.06837 | 0.8479 | 15.24 | 0.7121 | 0.02273 | 1.944 | 0.06834 | 0.7338 | 1.484 | 4.394e-09 | 1.233 | 0.3296 | 0.2714 | met |
| fs_hot_lowv_rhigh | 0.07803 | 3.663 | 15.57 | 0.771 | 0.03679 | 1.956 | **0.1122** | 0.7652 | 1.749 | 7.242e-09 | 1.235 | 0.3296 | 0.2714 | lanes late_three_pct 0.1122 against <= 0.1 |
| fs_hot_highv_rlow | 0.05502 | 0.9506 | 14.4 | 0.8747 | 0.02758 | 1.943 | 0.08279 | 0.7681 | 1.673 | 5.342e-09 | 1.238 | 0.5411 | 0.4816 | met |
| fs_hot_highv_rhigh | 0.06452 | 3.472 | 14.96 | 0.9727 | 0.03966 | 1.936 | **0.1188** | 0.8105 | 2.018 | 6.032e-09 | 1.24 | 0.5411 | 0.4816 | lanes late_three_pct 0.1188 against <= 0.1 |
| ff_hot_lowv_rlow | 0.07519 | 1.026 | 16.15 | 0.6459 | 0.0215 | 1.841 | 0.06402 | 0.7264 | 1.406 | 7.532e-09 | 1.238 | 0.2424 | 0.2249 | met |
| ss_hot_lowv_rlow | 0.05063 | 0.6187 | 15.83 | 0.7723 | 0.01513 | **2.099** | 0.04558 | 0.7316 | 1.361 | 4.116e-09 | 1.23 | 0.1525 | 0.152 | lanes peak_three_pct 2.099 against <= 2 |
| ss_cold_highv_rhigh | 0.09415 | 3.136 | 18.19 | 1.026 | 0.008542 | 1.934 | 0.02233 | 0.6842 | 1.934 | 9.162e-09 | 1.237 | 0.3936 | 0.3936 | met |

15 of 19 crossings met every check

The mirror's own bench and the isolation, power_up and enable benches then
ran at every crossing on the same drawing with `make crossings JOBS=6
BENCHES="mirror isolation power_up enable"` (2026-12-26, 25 minutes). One
crossing misses: the isolation bench's late change at fs, 85 C, 1.98 V, high
R reads 0.1004% against 0.1%, which signoff/pending lists. The power-up
settles within 14.98 us at every crossing.

| crossing | mirror dev_pct | power_up overshoot_pct | power_up settle_us | power_up sel_wrong | enable idd_off_ua | enable iout_off_na | enable on_us | enable overshoot_pct | enable off_us | enable sel_wrong | isolation peak_pct | isolation late_pct | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold_lowv_rlow | 0.03364 | 1.57e-08 | 13.2 | 0 | 0.1532 | 0.1848 | 4.87 | 9.624e-09 | 0.5672 | 0 | 1.021 | 0.007422 | met |
| sf_cold_lowv_rhigh | 0.0446 | 1.031e-08 | 14.7 | 0 | 0.1532 | 0.1879 | 6.42 | 1.235e-08 | 0.5641 | 0 | 1.067 | 0.02498 | met |
| sf_cold_highv_rlow | 0.03084 | 1.183e-08 | 12.11 | 0 | 0.3964 | 0.2754 | 4.77 | 1.154e-08 | 0.3746 | 0 | 1.587 | 0.007476 | met |
| sf_cold_highv_rhigh | 0.04097 | 6.985e-09 | 13.5 | 0 | 0.3964 | 0.2803 | 6.27 | 6.856e-09 | 0.4448 | 0 | 1.39 | 0.02527 | met |
| sf_hot_lowv_rlow | 0.03357 | 3.085e-09 | 12.79 | 0 | 0.1631 | 0.08555 | 5.17 | 4.513e-09 | 0.7484 | 0 | 1.229 | 0.02126 | met |
| sf_hot_lowv_rhigh | 0.03605 | 1.181e-08 | 14.26 | 0 | 0.1631 | 0.08555 | 6.77 | 6.282e-09 | 0.8479 | 0 | 1.255 | 0.06349 | met |
| sf_hot_highv_rlow | 0.02275 | 6.302e-09 | 12.16 | 0 | 0.3483 | 0.1034 | 5.17 | 4.317e-09 | 0.6513 | 0 | 1.673 | 0.0216 | met |
| sf_hot_highv_rhigh | 0.02892 | 9.472e-09 | 13.47 | 0 | 0.3483 | 0.1034 | 6.72 | 1.018e-08 | 0.7712 | 0 | 1.505 | 0.06447 | met |
| fs_cold_lowv_rlow | 0.03838 | 1.119e-08 | 13.41 | 0 | 0.2058 | 0.05121 | 5.07 | 6.973e-09 | 0.6168 | 0 | 0.9024 | 0.01553 | met |
| fs_cold_lowv_rhigh | 0.0454 | 9.624e-09 | 14.98 | 0 | 0.2057 | 0.05121 | 6.62 | 1.217e-08 | 0.6543 | 0 | 0.7735 | 0.04917 | met |
| fs_cold_highv_rlow | 0.03152 | 1.143e-08 | 12.33 | 0 | 0.4816 | 0.06856 | 4.92 | 7.522e-09 | 0.4884 | 0 | 1.503 | 0.0151 | met |
| fs_cold_highv_rhigh | 0.03967 | 1.141e-08 | 13.78 | 0 | 0.4816 | 0.06856 | 6.47 | 8.567e-09 | 0.6798 | 0 | 1.368 | 0.05016 | met |
| fs_hot_lowv_rlow | 0.05151 | 1.241e-08 | 12.98 | 0 | 0.337 | 13.89 | 5.37 | 1.256e-08 | 1.381 | 0 | 1.192 | 0.03591 | met |
| fs_hot_lowv_rhigh | 0.04346 | 1.487e-08 | 14.46 | 0 | 0.337 | 13.89 | 6.97 | 1.716e-08 | 1.584 | 0 | 1.133 | 0.09926 | met |
| fs_hot_highv_rlow | 0.02368 | 1.329e-08 | 12.37 | 0 | 0.5509 | 14.16 | 5.32 | 1.244e-08 | 1.236 | 0 | 1.525 | 0.03623 | met |
| fs_hot_highv_rhigh | 0.02888 | 1.249e-08 | 13.72 | 0 | 0.5509 | 14.16 | 6.92 | 1.285e-08 | 1.409 | 0 | 1.421 | **0.1004** | isolation late_pct 0.1004 against <= 0.1 |
| ff_hot_lowv_rlow | 0.04774 | 6.775e-09 | 12.77 | 0 | 0.2537 | 4.126 | 5.32 | 8.083e-09 | 0.9716 | 0 | 1.197 | 0.03286 | met |
| ss_hot_lowv_rlow | 0.03388 | 8.361e-09 | 12.91 | 0 | 0.1577 | 0.1569 | 5.22 | 8.015e-09 | 0.8041 | 0 | 1.094 | 0.02249 | met |
| ss_cold_highv_rhigh | 0.03789 | 1.19e-08 | 13.61 | 0 | 0.3991 | 0.189 | 6.27 | 8.365e-09 | 0.4645 | 0 | 1.409 | 0.02785 | met |

18 of 19 crossings met every check
