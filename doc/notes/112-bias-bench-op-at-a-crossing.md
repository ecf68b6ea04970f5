# Bias core bench without an operating point at one crossing

`make crossings` on the extracted leaves lost the bias core's own row at
sf, -40 C, 1.62 V with high R: ngspice found no operating point for the
`bias_alone` deck ("The operating point could not be simulated
successfully"), so the crossing had no start-up ratio. The deck runs its op
without gmin or source stepping on purpose, because stepping can land on the
core's zero-current state, and the ratio to that state would pass a core that
never starts.

The op now starts from `.nodeset v(vbp) = vdd - 0.8`, close to the on state
(VBP reads 0.72 to 0.92 V below VDD over the locked corners and that
crossing). The nodeset is only a first guess, so the transient still starts
from all nodes at 0 V with the supply (VBP -0.8 uV at t = 0), and a core that
does not start still reads a ratio near 0. At the crossing the ratio is then
1.000 (`signoff sim crossings/akb_bias_crossings.toml bias_alone --corner
sf_cold_lowv_rhigh`).
