# Offset stretch missed with a small weak-inversion load

The first load tried for the fs_hot_lowv headroom fix was 40/5 (W/L = 8,
200 um2) with a 96/2 second stage. It cleared the pair's headroom, but
the offset over 50 samples reached -2.00 to +3.06 mV at mean +/- 3 sigma at
fs_hot_lowv, which misses the 3 mV stretch (sigma 0.73 to 0.84 mV over the
five corners, against 0.57 mV for the first cut). Near weak inversion the
load's gm3 is 1.4 to 1.7 times gm1, so its V_T mismatch counts more at the
input than the old long load's did at 0.66 gm1.

We kept W/L = 8 and quadrupled the area to 80/10 (800 um2), which holds the
load's V_GS and brings the sigma to 0.51 to 0.53 mV. The larger gate lowered
the phase margin by about 8 deg (75.5 deg at fs_hot_lowv), still well above
62 deg. The 96/2 second stage also left 0.19 to 0.34 mV of systematic offset;
140/2 brings it to -0.004 to +0.047 mV.

Runs: `signoff sim signoff/akabiastree.toml dc --corner C` at the five locked
corners with 50 samples, and `loop --corner C`, schematic.
