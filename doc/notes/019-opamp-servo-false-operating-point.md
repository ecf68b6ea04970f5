# False operating point in the model's op-amp deck

The model's open-loop op-amp deck holds INP at V_REF and moves INN with a
servo until the output sits where the loop needs it. The first version used
an unbounded E source with a gain of 1000. At ss_cold ngspice settled its first
operating point with INN at -950 V and the output at 0.8 mV. At ss_cold_rlow,
ff_hot and fs_hot_lowv the same thing happened at one of the two stepped
targets (INN at -850 V at ff_hot), which gave a negative gain. With the gate
that far outside the model's range the pair no longer behaves like a pair, so
the solver found a second solution. The deck's check of the output against
its target stopped the command each time, and no figure was printed.

The servo is now a B source, V(INN) = V(INP) + 50 mV tanh(2e4 (V_OUT -
V_target)). Its slope at the target is still 1000 V/V, but INN stays within
50 mV of V_REF, where the op-amp's transfer is monotonic and the operating
point is unique. The command then ran at all five corners (`signoff sim
signoff/akabiastree.toml model --corner C`, extracted mirror).
