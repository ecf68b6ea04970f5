# Supply current ripple after a uic release

Releasing the bias core from a forced dead state with `uic` gave a supply
current that alternated between two values (about 1.2%) while every node was
steady. This is trapezoidal integration ringing on a stiff node, not the
circuit. The bias benches use `method=gear`.
