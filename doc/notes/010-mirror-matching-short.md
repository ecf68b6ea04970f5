# Mirror matching short with 12 units

With 12 units of 6/9 (648 um2) a device, sigma(d) was 0.53% at ss_cold against
the 0.45% target, 50 fixed-seed samples. Sixteen units of 5.6/11.2 keep the
same W/L, so V_SG is unchanged, and give 0.315%. The cost is the MIN node,
now about 26 pF, which is outside the loop and settles in under 2.5 us.
