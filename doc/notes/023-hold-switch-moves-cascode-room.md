# The hold's series switch moves room from the cascodes to the master

The cascode hold opens the VBC diode's source through a pfet_01v8 of 4/0.5
(XMpd_bias). With HOLD low it carries the diode's 3/16 of I_ref and drops
about 11 mV, so VBC sits that much lower. At fs_hot_lowv the master now has
83 mV over V_DSAT (72 before the hold), the master cascode 59 mV (71) and
OUT0's cascode 83 mV with OUT0 at 0.95 V (94), from `make headroom`
(schematic, nominal). The plan's 100 mV was not reached on these devices
before either, and the compliance rows hold: 0.051% at fs_hot_lowv on the
extracted mirror, in both configurations' sign-off runs.

Not mended in this issue. A wider switch, or the diode's W raised by the
switch's share, would give the cascodes their room back; either means a
redrawn bias column and a new sign-off run.
