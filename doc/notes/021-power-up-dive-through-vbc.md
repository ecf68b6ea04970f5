# Outputs overshoot from the supply ramp while VBC lags

With EN rising together with the 10 us supply ramp, OUT0 peaked at 29.1 uA
against its final 18.23 uA at ss_cold (60.6%), 26.8% at tt and 62.5% at
ss_cold_rlow (`signoff sim signoff/akabiastree.toml power_up --corner ss_cold
--schematic`, first cut of the power-down). Internal nodes of the same run:
VBC followed the supply up to VDD - 0.06 V, because the cascode-bias diode
carries no current until the copy branch conducts. When the follower turned
on near 9.5 us, the master's cascode was nearly off, so MIN fell to 0.49 V
(0.68 V once settled). The copy branch then pulled VBC down at about 1 V/us
(3.4 uA into five cascode gates and their lane capacitors), and the output
units, whose gates had followed MIN down, delivered the overshoot once their
cascodes turned on.

Two clamps were tried and dropped. An NMOS from VDD to MIN with its gate on
VBC held MIN at 0.86 V, but the copy branch then carried too little to
bring VBC down, and the dive came later (52%). A diode-connected NMOS from
VBC to MIN kept VBC within one V_T of MIN, which still leaves the cascodes
starved (38%).

Fix: a cascode hold. XMhold_sense, a copy of the sink diode, pulls HOLD low
once the copy branch conducts against a 0.42/20 pull-up. While HOLD is high
VBC is held at VSS and the diode's source is opened, so the cascodes are
fully on when MIN is first pulled and VBC rises to its value from below.
With EN low MIN is pulled to VDD and the copy branch is off, so the same
hold serves the power-down. Overshoot from the ramp is now under 0.01% at
the five corners and the start-up settles at 11.0 to 12.2 us (power_up,
schematic). The pull-up costs 0.5 to 0.9 uA of quiescent current.
