Comparator bench convergence
============================

The comparator's figures rest on decisions a few uV from the crossing, so the bench's integration settings were
checked once. The comparator bench runs with `.option reltol=1e-5` and a maximum time step of 0.5 ns
(`tran 0.1n ... 0 0.5n`, with `tmax` in its control block). The same deck, as written by
`signoff sim signoff/liltrim.toml comparator --corner slow,fast --samples 0`, was run again by hand with
reltol=1e-6 and a maximum step of 0.25 ns, both changed at once, with the same models and .spiceinit.

All 200 decisions of each corner (five ramps of 40 strobes: coarse, up, down and both after-large ramps) came
out the same at slow and at fast. The inputs at the strobes moved by at most 3 nV on the plain ramps and 0.9 nV on the settled
values of the after-large ramps. The figures:

+--------+-------------------+-----------------+----------------+----------------+
| corner | setting           | offset (mV)     | memory (mV)    | decision (ns)  |
+========+===================+=================+================+================+
| slow   | 1e-5, 0.5 ns      | -0.0008         | 0.0110         | 2.086          |
+--------+-------------------+-----------------+----------------+----------------+
| slow   | 1e-6, 0.25 ns     | -0.0008         | 0.0110         | 2.089          |
+--------+-------------------+-----------------+----------------+----------------+
| fast   | 1e-5, 0.5 ns      | -0.0006         | 0.0143         | 0.668          |
+--------+-------------------+-----------------+----------------+----------------+
| fast   | 1e-6, 0.25 ns     | -0.0006         | 0.0143         | 0.671          |
+--------+-------------------+-----------------+----------------+----------------+

Offset and memory did not change in the fourth decimal, and the decision time moved by 3 ps against a 5 ns
target. The bench keeps reltol=1e-5 and 0.5 ns.

CPU time
--------

One comparator run (five transients of 2.1 us and the measurement) takes 33 s of CPU at slow when it runs alone
and about 40 s with a second run beside it (`signoff sim ... --samples 0`). The checked settings took 79 to
81 s. CI runs it 20 times at slow for the offset row and once at each corner for the memory row.
