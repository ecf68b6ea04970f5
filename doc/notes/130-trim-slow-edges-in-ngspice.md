# Trim register state flips in ngspice with slow CLK edges

The edges bench (`make edges`) runs the routed register by itself with the
deck options that every clocked bench uses (gear, reltol 1e-4), and sweeps
the CLK rise and fall time from 2 ns upwards. Each run releases reset, arms
the register on an edge with LOAD high and CODE 5, and loads 5, 10 and 3,
each load followed by two edges with LOAD low. SEL is checked after every
falling edge. At every locked corner the register keeps every code with
2 ns and 5 ns edges. With slower edges some windows go wrong:

| Corner       | Slowest clean edge | First wrong edge | Wrong windows, first wrong edge to 1 us |
|--------------|--------------------|------------------|-----------------------------------------|
| tt           | 5 ns               | 10 ns            | 1 to 9                                  |
| ss_cold      | 10 ns              | 20 ns            | 1 to 7                                  |
| ss_cold_rlow | 10 ns              | 20 ns            | 1 to 7                                  |
| ff_hot       | 5 ns               | 10 ns            | 1 at every edge                         |
| fs_hot_lowv  | 10 ns              | 20 ns            | 1 at every edge                         |

Every failing trace we looked at shows a flip-flop changing state in a
single time step while its clock pin and its reset stay put. No flip-flop
can do that:

| Run                       | Trace                                                                                                                                     |
|---------------------------|-------------------------------------------------------------------------------------------------------------------------------------------|
| tt, 10 ns, arming cycle   | While CLK falls through 1.2 V, before the clock gate switches, SEL5's master latch jumps most of the way to D in one 0.2 ns step. Its own clocks are steady and the master is closed. SEL5 and SEL8 end up high together. |
| ff_hot, 1 us, arming edge | armed rises and SEL8 falls while the clock tree is still at 0 V. The real edge that follows then loads code 5 as if the register had been armed. |

Where the failures land depends on the simulator settings as well. At tt
the 10 ns deck passes with trtol=1 instead of the default 7, but with that
setting the 50 ns deck still gets five wrong windows, and not the same five
as before. With backward Euler (gear, maxord=1) tt passes at 2 to 50 ns and
at 200 ns. At 100 ns it fails the arming window, where the storage nodes
of SEL8's flip-flop jump to mid-rail in one 0.3 ns step, and then flip, while
CLK is still at 1.25 V on its way down.

The clock gate and the clock tree sharpen the edge, so the flip-flops see
short clock edges whatever the slope at the CLK pin. With a 1 us edge at
ff_hot the leaf clocks rise in about 0.1 ns. We therefore count the wrong
windows as a fault of the simulation and not of the register. The bench has
ideal supplies and no noise, so it cannot show noise making a slow edge clock
the register twice.

The fault is still open. Neither setting we tried keeps every latch in
place, so no slower edge can be shown to work. The datasheet therefore
limits CLK's edges to 5 ns, the slowest edge that held at every locked
corner, and the row edges_slowest holds the sweep to that. The row was
first written at 10 ns, before the sweep had run, and the sweep's 5 ns at
tt and ff_hot missed it.
