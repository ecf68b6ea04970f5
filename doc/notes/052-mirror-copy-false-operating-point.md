# Mirror copies fed by an ideal current settled with MIN at -363 V

Copies of akb_mirror, each fed its reference current by an ideal source into
MIN, settled at tt with MIN near -363 V and the outputs at 1.67 uA (scratch
deck, 10 copies, kit's mismatch on). The operating point is a false one of the
source feeding a high-impedance node. A `.nodeset` of MIN at the nominal
deck's own MIN voltage gives the right point (0.996 V, 19.85 uA). The model
sets it on every copy and fails when a copy's MIN ends more than 0.1 V from
the nominal or an output more than 5% from its feed.
