# Clocked benches on the routed register

Two things went wrong while the clocked benches were moved to 2 ns driven
edges, reltol = 1e-4 and a SEL check in every window.

## Releases as copies cost quadratic time

The first trim_reset deck kept the old form, one copy of the register for
every RST_N release, now 13 copies for 2 ns edges swept from 1 ns before
to 2 ns after the CLK edge in 250 ps steps. At tt it had not finished after
17 minutes, where the same deck with one copy took 33 s (10 s of
transient). Every copy's release adds its own time points, and every time
point solves all the copies, so the cost grows with the square of the count.
The deck now holds one register and runs one transient a release: `alter`
moves the start of RST_N's unit pulse and the checks of each run stay in
its own plot. At tt the 13 releases take 3.7 minutes with the model load
once.

## The enable and clock benches before the clock gate

The new checks were run first on the synthesis netlist, which had no EN
input. At tt the enable bench counted 2 wrong windows: the CLK edge with
LOAD high and EN low loaded code 3, so SEL held code 3 in the EN-low window
before EN rose and in the final window. The clock bench read 8.83 uA of
supply with EN low while CLK ran at 50 MHz, against 0.274 uA with it
stopped. With the clock gate of note 120 the same benches read 0 wrong
windows, and 0.2753 uA with CLK running against 0.2745 uA with it stopped
(`signoff sim signoff/akabiastree.toml enable --corner tt`, and `clock`,
2026-12-26).
