akb_enable alone: switching point of EN, with the wire loads of ENA and ENB

Vsupply vdd 0 {vdd}
Vhalf half 0 {vdd / 2}

* EN as a fraction of the supply, so that the sweep reads in fractions at every corner
Vfraction fraction 0 0
Een en 0 fraction 0 {vdd}
Xdut en ena enb vdd 0 akb_enable

* wires to the bias core, the op-amp and the mirror
Cena ena 0 30f
Cenb enb 0 30f

.control
dc Vfraction 0 1 0.0005
meas dc switch_frac find v(fraction) when v(ena)=v(half)
echo "switch_frac = $&switch_frac"
.endc
.end
