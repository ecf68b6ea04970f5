# GU and well capacitors moved over and beside the array

With the lane capacitors of note 183, the mirror's box was 287.0 by 217.7 um
(62,473 um2). Each lane held its two resistors under its GU and GC
capacitors stacked one above the other, and the 80 by 80 um well capacitor
sat below the bias column, reaching 22 um below the lanes.

## Where a capacitor may sit

A MIM's bottom plate is metal3, right over the array's metal2 straps, so
whatever the plate is tied to couples onto every strap under it. We added the
couplings that each placement would bring to the ss_cold psrr deck by hand
(extracted netlist of note 183, about 0.15 fF per um of strap under a plate,
design runs in build/explore, not sign-off runs):

| Placement | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|
| as in note 183 | 4.64 | 18.8 | 79.8 |
| well capacitor over the array (bottom plate on VSS) | 5.65 | 20.9 | 137 |
| all lane capacitors over the array (bottom plates on VDD) | 4.65 | 19.1 | 65.7 |

The well capacitor's plate puts about 24 fF from every GU to VSS, which is
what broke note 181, so it stays off the array. The lane capacitors' plates
are on VDD, which the unit gates follow anyway. The GC capacitors are too
wide for the room between the array's metal3 trunks, but the GU capacitors
fit.

## The drawing

Each GU capacitor sits left of its own GU trunk, on the tap stripe above map
row 4, its top plate reaching the trunk in metal4 above it and its bottom
plate taking VDD from the tap stripe under its contact strip. GU3's trunk is
right of the array, so its capacitor sits beside the array and the tap
stripe's metal1 runs out to it. The lanes now hold only the resistors and
the GC capacitor, which makes them 22 um shorter.

Every array strap now ends at its own trunk instead of running on to the
NC trunk in the bias column. The NC trunk moved to just right of the D3
trunk and reaches the sink diode by a metal2 jog above the bias column's
PMOS ring. That freed the corner right of the array and above the bias
column, where the well capacitor now sits. Its top plate (WELL) reaches the
channel in metal4, and its bottom plate (VSS) reaches the NMOS ring in metal3
and also gives the HOLD pull-up's gate its VSS.

## Result

DRC is clean in both decks, LVS matches, and the box is 279.3 by 173.7 um
(48,493 um2), 22% less than in note 183 and 12% less than before note 180.

| Corner | psrr_1k | psrr_1m | psrr_peak | psrr_100m |
|---|---|---|---|---|
| ss_cold | 0.101 | 4.65 | 18.3 | 72.8 |
| tt | 0.076 | 3.26 | 16.0 | 73.4 |
| ff_hot | 0.062 | 2.10 | 14.7 | 63.1 |
| fs_hot_lowv | 0.068 | 2.00 | 14.7 | 64.9 |
| ss_cold_rlow | 0.070 | 1.59 | 15.1 | 51.4 |

Figures in %/V from `signoff sim signoff/akabiastree.toml psrr --corner C`
(runs build/runs/v5_psrr_C). The plates over the array raised MIN to VDD
from 172 to 197 fF and GC0 to VDD from 80 to 114 fF, and the peak and
100 MHz figures both fell.
