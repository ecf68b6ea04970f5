# Three corners missed by the same factor on 100 samples

The first `make montecarlo MIRROR=schematic` took 300 dc samples at tt and
ss_cold and 100 at the other corners. The model's sigma of OUT0 - OUT3 was
within 10% at tt and ss_cold (1.08 both) and read 1.241 times the
transistors' at ss_cold_rlow, ff_hot and fs_hot_lowv alike (0.281% against
0.227%, 0.185% against 0.149%, 0.175% against 0.141%). signoff draws sample
n with seed n at every corner, and the model's copies use one seed too, so
the corners share their draws and the three misses are one. Samples 1 to 100
alone read low at tt as well (0.190% against 0.218% over 300), and at ss_cold
(0.257% against 0.295%), which gives the same 1.24.

Every corner now takes 300 samples. The miss stays in the Long Monte Carlo
record with its figures.
