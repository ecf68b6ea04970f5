# First draft of netlist2spice lost a cell and a constant

logic/netlist2spice.py reads the routed netlist through Yosys and writes
SPICE from Yosys's JSON. Its first draft had two faults, both found on the
routed trim register and the hand-written test case before it was used.

The draft ran opt_clean before write_json to merge the nets of an assign.
opt_clean also removes cells whose outputs are all unused, and the clock
tree's dummy load (clkload0, an inv_2 with its output open) went with it, so
the SPICE held 75 of the 76 cells of 6_final.v and the tree's last leaf was
lighter than the one that was timed. write_json already gives the nets of an
assign one bit, so opt_clean is not run any more. The known-answer case
contains such a dummy load.

The draft also named every bit of a net, the string "0" and "1" of a
constant included. An output driven by a constant (assign SEL[1] = 1'b1)
then came out as a floating port named SEL1 instead of being refused. Only
integer bits are named now, and a constant on a port or a cell pin stops the
script. The test case covers both.
