# Trim input setup and hold at the pins

logic/flow.py now gives the setup and hold times of LOAD and CODE against
the rising CLK edge at the register's own pins, from OpenSTA on the routed
database with the extracted parasitics. It times those inputs again with an
input delay of 0 to CLK and takes the setup time as the period less the
worst max slack, and the hold time as the negated worst min slack. The 5%
derates and the clock uncertainties (0.2 ns setup, 0.05 ns hold) stay in,
so the figures are on the safe side.

| Corner    | Liberty       | Setup (ns) | Hold (ns) |
|-----------|---------------|------------|-----------|
| slow      | ss_n40C_1v60  | 1.74       | 0.22      |
| fast      | ff_100C_1v95  | 0.52       | 0.14      |
| fast_cold | ff_n40C_1v95  | 0.55       | 0.12      |

A positive hold time means that CODE and LOAD must stay put for that long
after the CLK edge at the pins, because the clock reaches the flip-flops
through the gate and the tree later than the data reaches their D inputs.
The register's own SDC keeps its input delays (4 ns max, 1 ns min), which
cover these figures with room to spare.
