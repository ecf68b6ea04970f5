# Op-amp pair in triode at fs, 85 C, 1.62 V

At fs_hot_lowv (slow NMOS, fast PMOS, 85 C, 1.62 V, low R) both pair devices
of the first cut were out of saturation, by 41 and 51 mV
(`signoff sim signoff/akabiastree.toml headroom --corner fs_hot_lowv --schematic`).
The NMOS load (14/18) ran in strong inversion with V_GS = 0.728 V, while VR
plus the pair's V_SG put TAIL at only 0.894 V, because the fast PMOS has
|V_T| = 0.381 V there. The loop's DC gain fell to 42 dB, the systematic offset
rose to 2.7 mV and dc.err_pct to 0.96%.

Raising the pair's V_SG was no way out, because the tail at ss_cold_rlow has
only 0.21 V to give. We took the room from the load instead. It is now 80/10
(W/L = 8, 800 um2), near weak inversion, and its V_GS at fs_hot_lowv is
0.485 V. The second stage went from 23/5 to 140/2 to keep STAGE1 at the
diode's voltage (the L = 2 device has a V_T about 30 mV above the load's, so
the ratio is nine and not six). The load's area was set by the offset (see
the next note).

After the change, on the schematic, the pair keeps at least 0.19 V over
V_DSAT at every locked corner (headroom bench), the loop gain is 73.5 dB at
fs_hot_lowv (`loop` bench), and at that corner dc.err_pct is 0.080% and the offset
is -1.38 to +1.79 mV at mean +/- 3 sigma over 50 samples (`dc` bench).
