# Op-amp pair drains without headroom at ff_hot

With the pair's wells on their common source, the NMOS load's V_GS at ff_hot
was 0.54 V against VR + |V_T,pair| = 0.55 V, so the pair was 15 mV from
leaving saturation. The wells now sit on VDD, and the body effect raises the
pair's |V_T|: the margin is 0.19 V at ff_hot and 0.13 V at ff, 85 C, 1.62 V,
while the tail keeps 0.21 V at ss_cold. Seen in a block-level operating-point
run on the schematic during the first cut (that bench was not kept).
