# A goal on the model's yield could not catch the pair fault

The first entry for the pair fault (a pair device typed 10/1) was a project
goal, `spec.model_yield` at least 99%, named by the fault's `fails = "goals"`.
`signoff run signoff/akabiastree.toml --only spec,goals,faults` refused it:
goals are not a check that can catch a fault. The goal was weak besides,
because the figure that it read was the yield at tt alone (99.977%), not the
least over the corners (99.793% at ss_cold).

The goal is gone. The fault's entry now runs a command of its own,
`tests/faults/model_yield.py`, which runs the model bench at tt in the
faulted copy and fails when the printed yield falls under 99%. On the clean
design it reads 99.977%; with the slip the model's in-loop offset is
-25.6 mV and the yield 0%. A second entry holds the row offset, which the slip
takes to -44.7 mV (3 sigma, ff_hot) against 6 mV.
