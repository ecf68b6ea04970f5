# Trim body length on the drawing grid

The schematic's body strip was 1.41/61.625. Magic's resistor generator
draws lengths on a 0.01 um grid, so the drawn and extracted strip is
61.62 um long, and LVS compared the two within its tolerance. The generator
(`ip/gen_rtrim.py`) and the layout script now both give 61.62 um, the
length that is built. R_8 moves by 0.1 Ohm, and the string alone stays within
0.033% of the replica at every corner (`signoff run signoff/akb_rtrim.toml`).
