# Trim register left with two taps after a reset release

The review of the trim as built released RST_N across a rising CLK edge with
LOAD high and CODE 0, on the register's gate netlist alone at tt (100 ps
edges). Released 75 to 125 ps after the edge began, the register ended with
SEL0 and SEL8 both high and kept them until the next load: the flip-flop of
bit 0 had left reset in time to take the edge, and the set flip-flop of bit
8 had not. On the analog top with SEL0 and SEL8 high, OUT0 read 19.49 uA,
1.26% above code 0. With no bit set, SENSE floats, the loop opens and OUT0
climbs to 2.4 times its value. The flow's constraints only bound RST_N's
release (10 ns, no hold check), and no bench released it with LOAD high.

The register now has one more flip-flop, armed, which RST_N clears and
every rising edge sets. A load needs armed already set, so the edge that
races the release only samples every SEL bit's own reset value, whichever
flip-flops have left reset by then. The first edge after a reset arms the
register and loads nothing, so the trim bench gives CLK one edge with LOAD
low after RST_N rises.

The trim_reset bench guards it: nine copies of the register whose RST_N
rises from 100 ps before to 300 ps after a loading edge, with two more
loading edges after it, and rows that every copy is one-hot after the race
edge and after the third edge, and that every copy has loaded by then.
From `signoff sim signoff/akabiastree.toml trim_reset --corner tt`, the
register's gate netlist as SPICE: without the armed flip-flop two of the nine
copies were not one-hot at one of the two checks (the bench counts them and
does not say which), and with it all nine are one-hot and load code 0 two
edges later.
The logic bench's reference model knows the arming edge too, and the first
RTL fails it (365 failures).
