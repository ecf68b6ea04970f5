# Follower knee taken from the flat current

The first follower bench took the knee where the drain current falls 1%
under its value at V_DS = 0.6 V. The extracted follower reaches that at
0.29 to 0.30 V at every locked corner (`signoff sim
signoff/akb_follower.toml follower`), so the margin against the 0.329 V
that the follower gets at ss_cold_rlow read about 30 mV, against the
100 mV of the row.

That 1% is not the knee. In saturation the current already falls about
3 %/V with V_DS (3.07 %/V at tt, 3.16 %/V at ss_cold_rlow), so 1% of it is
spent by channel-length modulation alone between 0.6 and 0.3 V, and the loop
takes that out through the gate. The bench now draws the saturation line
through V_DS = 0.6 and 0.45 V and takes the knee 1% under that line, where
the device starts to leave saturation. It prints both knees. The margin is
then 215 mV at tt and 227 mV at ss_cold_rlow, and the knee of the flat
current stays in the log for comparison.
