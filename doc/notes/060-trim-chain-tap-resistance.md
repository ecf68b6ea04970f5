# Trim chain's tap resistance at the op-amp's input

With the trim, the op-amp's inverting input no longer sits on VR, which the
follower drives, but on the selected tap through its switch. Whatever
resistance the tap has is in series with the pair's large gate capacitance, so
it adds a pole to the loop, and the supply ripple that the pair's gate
capacitance couples from its tail now develops a voltage on that resistance.
A tap in the middle of a chain of fifteen units of resistance R_u sees about
a quarter of 15 R_u.

The first akb_rtrim used 4.46 kOhm units (w = 1.41, l = 18.6) for the chain
and for the four-unit section beside it, which puts 17 kOhm on tap 8. It
tracked the replica within 0.0064% at every locked corner, but code 8 read
70.0 deg of phase margin at tt and 63.3 deg at fs_hot_lowv, against 80.0 and
75.4 deg before the trim (`signoff sim signoff/akabiastree.toml loop --corner
tt`, and the same at fs_hot_lowv, extracted mirror). Codes 0 and 15, on the
section's ends, lost under 1 deg.

Chain units of 1.41/3.7 (1.1 kOhm, 4 kOhm on tap 8) gave 77.3 and 71.9 deg,
but the supply sensitivity at 1 MHz rose from 3.71 to 5.49 %/V at tt and
missed the psrr_1m row there (`signoff sim signoff/akabiastree.toml psrr
--corner tt`, extracted mirror). On copies of that run's deck (ngspice by
hand, tt), code 0, whose tap is VR itself, gave 4.18 %/V, and INN tied back
onto VR with the whole string as the resistor gave 4.00 %/V. Driving SEL8
from a DC source in place of the tie cell changed nothing, so the supply
enters through the tap's resistance and not through the switch's gate.

The chain now uses units of 1.41/1.2 (0.55 kOhm, about 2 kOhm on tap 8), and
the four section units are 1.41/21.33 to keep the section at 1.10 kOhm. Code
8 reads 78.6 deg at tt and the 1 MHz figure 4.68 %/V at tt, from the same
commands. The shorter units carry more head, but the chain takes only about
13% of the section's current, and the worst tracking error is 0.017% at
ss_cold_rlow (`signoff sim signoff/akabiastree.toml rtrim --corner
ss_cold_rlow`, schematic). What the trim still costs at 1 MHz is in note 061.
