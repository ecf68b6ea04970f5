# Bias unit current out of band at low V_SD

The bias unit (pfet_01v8_lvt 4/2 on VBP) carried 4.48 uA at V_SD = 0.3 V, tt,
10% under its 5.0 uA target, because the core resistor had been set for
5.0 uA at V_SD = 1.5 V and the short unit has a large channel-length
modulation. We shortened the core resistor from l = 78 to l = 76, which
centres the unit at 5.09 uA at V_SD = 0.8 V (the op-amp's operating point) and
keeps it within 4.65 to 5.22 uA from 0.3 to 1.5 V. Seen in a block-level
operating-point run at tt on the schematic, during the first cut (that bench
was not kept).
