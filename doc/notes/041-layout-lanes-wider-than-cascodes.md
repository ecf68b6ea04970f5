# Lane capacitors wider than the cascode pitch

The lanes of resistors and capacitors under the routing channel were first
laid out on the cascode pitch (22.6 um cascode plus 2 um), which leaves room
for lane capacitors of at most about 21 um a side. We redrew the layout at
other sizes to check that a change of the size variables redraws it
(resistors 170, 90 and 500 um, capacitors of 30, 24 and 80 um a side, with
ip/gen_mirror.py set the same). Wider capacitors would have overlapped the
neighbouring lane, and once the lanes were spread, the 80 um well capacitor
overlapped the last lane's capacitors, because the bias column was still
placed from the cascode ring. `signoff run signoff/akb_mirror.toml --only
drc,lvs` (drawn layout) reported 308 capm.11 errors in Magic (MIM to
unrelated metal3 under 1.34 um) there.

The lane pitch is now the largest of the cascode's, the widest lane capacitor
plus room for the metal4 line beside it, and the two lane resistors side by
side. The cascodes sit on the lane pitch, and the bias column starts clear of
the last lane's capacitors. The same sizes then gave a clean DRC and a
matching LVS, and so did a small set (resistors 60, 50 and 150 um, capacitors
15, 12 and 40 um). The script stops with an error when the well capacitor is
too narrow to reach the HOLD pull-up's gate drop, which lands on its bottom
plate.
