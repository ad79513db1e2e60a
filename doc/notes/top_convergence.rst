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
run of commit b0b9b91 the settings of the time (1 ns, 1e-3) then stored code 44 at slow (searches 43 and 44, the
mean rounded up), and segment_trim read 0.188 LSB, where 0.5 ns at reltol 1e-4 stored 43 and read 0.0695 LSB. The
decision that differs is the swapped search's trial 44, which lies about half a step above the balance point.

The check was therefore run again on that circuit (the analog blocks of commit 3be66bd, core extracted with
capacitance only), at tt, slow and fast without mismatch, through ``signoff sim`` with a configuration outside the
project that adds the changed decks as benches. Each setting was run with its step halved and its reltol divided
by ten.

+--------+-------------------------+-------------------------+-------------------------+
| corner | 1 ns, 1e-3              | 0.5 ns, 1e-4            | 0.25 ns, 1e-5           |
+========+=========================+=========================+=========================+
| tt     | 45, 0.0531 LSB          | 45, 0.0532 LSB          | 45, 0.0532 LSB          |
+--------+-------------------------+-------------------------+-------------------------+
| slow   | 44, 0.188 LSB (CI run   | 43, 0.0695 LSB          | 43, 0.0696 LSB          |
|        | of b0b9b91)             |                         |                         |
+--------+-------------------------+-------------------------+-------------------------+
| fast   | 46, 0.0017 LSB          | 46, 0.0018 LSB          | 46, 0.0018 LSB          |
+--------+-------------------------+-------------------------+-------------------------+

Each cell gives the stored code of segment 8 and segment_trim. At tt and fast, 1 ns at 1e-3 against 0.5 ns at
1e-4 gave the same trial codes, input orders and comparator outputs at every falling edge of the trim.
At 0.5 ns and 1e-4 against 0.25 ns and 1e-5 the trial codes, the stored codes and every decision that the logic
takes were the same at all three corners. The comparator output differed once, at slow, at the first strobe of
the overhead cycles, which the logic discards. The figures moved by 0.0001 LSB at most.

The bench therefore runs at 0.5 ns and reltol 1e-4 where the supply is at its low end (the slow corner), and keeps
1 ns and ngspice's default reltol elsewhere, where the check above shows that halving leaves every decision
unchanged. It picks the setting from the dc value of its supply source. In the CI run of b1e7265 a top run cost about
16 CPU minutes at the coarse setting and 30 at the finer one with the machine loaded at eight jobs or more on eight
cores; the check at 0.25 ns and 1e-5 costs about 50.

On the finished circuit
-----------------------

The comparator's preamplifier, the ladder row and the start logic changed after that check, so it was run once more
on the circuit of commit df99c5a, against that commit's CI run (the CI run of b1e7265, on the same circuit, gave
the same figures and traces), which takes the settings above (1 ns and 1e-3 at tt and fast, 0.5 ns and 1e-4 at
slow). The same configuration outside the project ran each corner again with its step halved and its reltol divided
by ten.

+--------+---------------------------------+---------------------------------+
| corner | CI run of df99c5a               | step halved, reltol / 10        |
+========+=================================+=================================+
| tt     | 45, 0.0518 LSB (1 ns, 1e-3)     | 45, 0.0517 LSB (0.5 ns, 1e-4)   |
+--------+---------------------------------+---------------------------------+
| slow   | 43, 0.0707 LSB (0.5 ns, 1e-4)   | 43, 0.0707 LSB (0.25 ns, 1e-5)  |
+--------+---------------------------------+---------------------------------+
| fast   | 46, 0.0032 LSB (1 ns, 1e-3)     | 46, 0.0032 LSB (0.5 ns, 1e-4)   |
+--------+---------------------------------+---------------------------------+

At tt the trace of trial codes, input orders and comparator outputs was the same at every falling edge. At fast the
trial codes and input orders were the same, and the comparator output differed once, at the second falling edge, in
the overhead cycles before the first trial, which the logic discards. At slow the trial codes and input orders were
the same, and the comparator output differed once, at the third falling edge, also in the overhead cycles. The
model's trim on the same netlists puts segment 8's balance point at code 45.19 at tt, 43.61 at slow and 46.44 at
fast, so no trial code lies closer to it than 0.19 step.

With the correction legs on vbc
-------------------------------

The correction legs took their gate from vbc after that check (doc/notes/held_trim.rst), which moved segment 8's
stored code from 45, 43 and 46 to 44 at every corner, so the check was run once more on the circuit of commit
70e9d86 against that commit's CI run, with the same configuration outside the project.

+--------+---------------------------------+---------------------------------+
| corner | CI run of 70e9d86               | step halved, reltol / 10        |
+========+=================================+=================================+
| tt     | 44, 0.0462 LSB (1 ns, 1e-3)     | 44, 0.0464 LSB (0.5 ns, 1e-4)   |
+--------+---------------------------------+---------------------------------+
| slow   | 44, 0.0042 LSB (0.5 ns, 1e-4)   | 44, 0.0043 LSB (0.25 ns, 1e-5)  |
+--------+---------------------------------+---------------------------------+
| fast   | 44, 0.0853 LSB (1 ns, 1e-3)     | 44, 0.0853 LSB (0.5 ns, 1e-4)   |
+--------+---------------------------------+---------------------------------+

At tt and slow the trace of trial codes, input orders and comparator outputs was the same at every falling edge.
At fast the trial codes and input orders were the same, and the comparator output differed once, at the second
falling edge, in the overhead cycles before the first trial, which the logic discards. The model's trim on the
same netlists puts the balance point at code 44.51 at tt, 44.29 at slow and 44.69 at fast, so no trial code lies
closer to it than 0.29 step.

The circuit as built
--------------------

The bench weakens bit 5 of segment 8's correction source so that a dead comparator or a logic that stores nothing
misses the rows. The circuit without that weakening was run once too, on commit 4ec1977, through ``signoff sim``
from a copy of the project with the four alter lines taken out of the bench and out of the model's trim in
tb/linearity.tcl, at tt, slow and fast without mismatch and at tt with seeds 1 to 4. Each corner without mismatch
was run again with its step halved and its reltol divided by ten.

+--------+---------------------------------+---------------------------------+-----------+----------+
| corner | bench settings                  | step halved, reltol / 10        | model     | balance  |
+========+=================================+=================================+===========+==========+
| tt     | 32, 0.1128 LSB (1 ns, 1e-3)     | 32, 0.1127 LSB (0.5 ns, 1e-4)   | 31        | 31.89    |
+--------+---------------------------------+---------------------------------+-----------+----------+
| slow   | 31, 0.0972 LSB (0.5 ns, 1e-4)   | 31, 0.0972 LSB (0.25 ns, 1e-5)  | 31        | 31.67    |
+--------+---------------------------------+---------------------------------+-----------+----------+
| fast   | 32, 0.0719 LSB (1 ns, 1e-3)     | 32, 0.0718 LSB (0.5 ns, 1e-4)   | 32        | 32.07    |
+--------+---------------------------------+---------------------------------+-----------+----------+

The trial codes and input orders were the same in both settings at every corner, and so were the comparator
outputs at tt and slow. At fast the comparator output differed twice, at the second falling edge, in the overhead
cycles before the first trial, and at the first strobe of the swapped search's trial 48, which the logic
discards. The model's balance point lies 0.11 step from trial code 32 at tt and 0.07 step at fast, about 21 and
12 uV at the comparator, under its noise, so on silicon a part of this kind stores 31 or 32 at random there; the
simulator's decision holds in both settings. At tt the model stores 31 where the logic stores 32, a difference
that model_codes allows. With mismatch at tt the logic stored 32, 30, 32 and 31 for seeds 1 to 4 and the carry
read 0.106, 0.046, 0.024 and 0.185 LSB; those runs were not repeated at the finer setting.
