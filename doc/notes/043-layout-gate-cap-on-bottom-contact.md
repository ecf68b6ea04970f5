# GU capacitor's top plate tap landed on its bottom-plate contact

With the isolation sizes from main (GU capacitors of 10 by 10 um), LVS of the
drawn mirror failed (`signoff run signoff/akb_mirror.toml --only drc,lvs`,
drawn layout): the four GU nets, with their 64 unit gates, came out on VDD,
and the four GU capacitors' top plates were left on nets of their own. DRC
was clean.

Each GU capacitor's top plate was tapped by a metal4 line straight down from
the via3 on its GU trunk, 6 um right of the lane centre. At 20 um that line
fell on the top plate, but at 10 um it fell on the metal4 strip that the
kit's MIM generator draws along the right side of every capacitor to contact
its bottom plate, which is on VDD. The tap now drops onto the top plate at the
capacitor's centre and runs across to the trunk's via3 above the capacitor,
and LVS matches.
