# False operating point with an ideal current sink

At ss_cold_rlow an ideal current sink on MIN let the solver settle on a state
fed through gmin, with MIN at -2e7 V and the master cascode off. A real
follower cannot pull its drain below its source, so the mirror's own benches
fade the sink to zero below about 0.1 V. The sign-off benches use the real
follower and have no such sink.
