Convergence of the whole-circuit bench
======================================

segment_trim and both function rows rest on the comparator's decisions during the trim, so the top bench's
integration settings were checked once on the finished circuit (core extracted, every other block a schematic).
The bench keeps ngspice's default reltol (1e-3) and a 1 ns maximum step (`tran 0.1n 2300n 0 1n`). The check
ran the same deck with the maximum step halved to 0.5 ns and reltol at 1e-4, both at once, through
`signoff sim` with a configuration outside the project that adds the changed deck as a second bench, at tt, slow
and fast without mismatch (`--samples 0`).

The bench prints the trial code, the input order and the comparator output at every falling clock edge of the
trim. The trial codes, which hold every decision that the logic takes, were the same in both settings at every
corner, and so were the stored codes. At slow the comparator output differed at three falling edges, each in
the first cycle of a trial, where the strobe compares a level that has not settled and the logic discards it.

+--------+-----------------+----------------------+----------------------+
| corner | stored code     | segment_trim (LSB),  | segment_trim (LSB),  |
|        |                 | 1 ns, 1e-3           | 0.5 ns, 1e-4         |
+========+=================+======================+======================+
| tt     | 45 and 45       | 0.0531               | 0.0530               |
+--------+-----------------+----------------------+----------------------+
| slow   | 43 and 43       | 0.0694               | 0.0695               |
+--------+-----------------+----------------------+----------------------+
| fast   | 46 and 46       | 0.0017               | 0.0017               |
+--------+-----------------+----------------------+----------------------+

The figures moved by at most 0.0001 LSB against a margin of at least 0.23 LSB, well under a tenth of it.

The deliberate offset on segment 8 (bit 5 of its correction source at 0.605 of its mobility) was chosen from
static operating points of the extracted core with the same trim routing, so that the balance point lies at
least 0.19 step (about 40 uV at the comparator) from a trial code at every corner: 45.23 at tt, 43.81 at slow
and 46.40 at fast. Those operating points were taken before the bias block gained its low-impedance copy of
vb, which moves every current of the array by the same fraction and leaves the balance point where it was; the
codes that the whole circuit stored afterwards (45, 43 and 46, in the check above and in CI) agree with them. With
0.6, the balance point at slow lay 7 uV from code 44. Runs at that value with 1 ns at
1e-3, 0.5 ns at 1e-4 and 0.25 ns at 1e-4 stored code 43, and 0.5 ns at 1e-3 stored 44, so a decision that
close to a trial code is set by the simulator's tolerance and is no measurement. The real comparator's noise
(about 30 to 50 uV) makes such a decision random on silicon as well, and the comparator-noise term of the
trim budget stands for it.

The setting kept costs about 13 CPU minutes a run with the machine loaded, the checked one about 23.

After the equalizer and driver changes
--------------------------------------

The latch's equalizer became an lvt device and both driver kinds were resized after the check above. In the CI
run of commit b0b9b91 the kept settings then stored code 44 at slow (searches 43 and 44, the mean rounded up),
and segment_trim read 0.188 LSB. The same deck at 0.5 ns and reltol 1e-4, run once at slow without mismatch
through a configuration outside the project, stored 43 (both searches 43) and read 0.0695 LSB, as before the
changes. The decision that differs is the swapped search's trial 44, which lies about half a step above the
balance point. Both values meet the 0.3 LSB limit, but at slow the kept settings no longer give a measurement,
so the item top_convergence_slow stays on the pending list until the bench runs at settings that a further
halving of the step and tenfold tighter reltol leave unchanged. tt and fast were not checked again.
