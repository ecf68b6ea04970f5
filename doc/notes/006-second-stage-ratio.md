# Systematic offset from the second stage ratio

The second-stage NMOS had W/L = 4.6 where about 5.8 was needed for the first
stage's drains to balance against the load and the 30 uA source, which gave
0.19 to 0.31 mV of systematic offset. After resizing (w = 23, l = 5 against
the 14/18 load) it is 0.04 to 0.11 mV over the corners.
