# Device current probe reads high

At ss, 85 C, the follower's `@m[id]` read 1% above the current in its drain
branch. Benches measure currents through series sources (the output holds and
the replica's source), never through device probes.
