# Whole-IP benches stop at the drawn mirror

Once akb_mirror has the LANE_EN0 to LANE_EN3 ports, every whole-IP bench
that reads the extracted leaves stops before it simulates: "akb_mirror can't
be extracted: the port LANE_EN0 has no label on a drawn shape of the top
cell" (`signoff sim signoff/akabiastree.toml dc --corner tt`, commit
1288622). The drawn mirror (`layout/akb_mirror.tcl`) has none of the lane
devices and no lane pins, and its own configuration's LVS cannot match the
new schematic either.

This stays so until the mirror is redrawn with the lane devices. Meanwhile
the runs on the extracted leaves were made with a scratch copy of the whole
IP's configuration in `build/` that leaves the mirror's layout out, so every
other leaf is read from its extracted netlist and the mirror from its
schematic.
