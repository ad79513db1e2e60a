Bias recovery after a full-scale step
=====================================

Every unit source, LSB source and dummy source hangs its gate on vb. With the correction legs, which now take
their gate from vbc (doc/notes/held_trim.rst), that was about 450 pF in all, the figure used below.
vb is now a copy of the reference. The reference diode (MD1 to MD4, four units at the 25 uA bench current,
node vbr) feeds MM1 and MM2, whose 12.5 uA is mirrored 64 times by MN3 into 128 diode-connected units on vb
(MO). MO runs at the reference's 6.25 uA a unit, so vb sits where vbr sits, but its impedance is 110 Ohm at
typical instead of 3.5 kOhm. The cascode bias vc comes from four lvt diodes at 50 uA in all (2.5 kOhm) with
20 pF of PMOS and 3.2 pF of MIM decoupling.

The copy costs 790 uA from the supply, 1.42 mW at typical, and 25,600 um2 of gate for MO. The power bench reads
3.80 mW for the whole circuit at typical with it, against the specification's 4.5 mW (`signoff sim
signoff/liltrim.toml power --corner tt`). It also moves the full scale, because MM1, MM2 and MN3 see other drain
voltages than the devices they copy. vb sits 1.0 mV above vbr at typical, 3.3 mV at slow and 1.2 mV below at
fast, so the full scale drops by 1% at typical and 4.3% at slow and rises by 1.1% at fast. Every bench takes its
LSB from the measured full scale.

Why vb and vc are kicked
------------------------

When a segment switches from dump to vout, its switch node rises with vout. The segment's cascode (lvt,
0.5 um) has an intrinsic gain of only about 20, so its source cs rises by 10 mV at typical (5 mV at slow).
Every gate on vb whose drain sits on cs then moves charge onto vb: the seven unit sources and the correction
legs that are switched on. A scratch deck of one segment with the bias block and its correction source at
code 32 (vout held at 0.8 V, schematic) gave these charges onto vb for one segment's switch to vout:

+--------+-------------------+---------------------------+-----------------------------+
| corner | unit sources (fC) | correction legs, code 32  | correction legs, code 0     |
|        |                   | (fC)                      | (fC)                        |
+========+===================+===========================+=============================+
| tt     | 0.69              | 0.40                      | below 0.1                   |
+--------+-------------------+---------------------------+-----------------------------+
| slow   | 0.50              | 0.40                      | below 0.1                   |
+--------+-------------------+---------------------------+-----------------------------+

The legs' share is large for their width because they sit at 0.30 V drain voltage (slow) against 0.145 V
saturation voltage, where their gate-drain capacitance is 3.7 fF a leg. The switched cascode's drain also
kicks vc through its gate-drain capacitance.

An operating point of one segment (schematic) gives the output's sensitivity. Per mV on vb, the output
moves by 10.6 LSB at typical and 12.4 LSB at slow. Per mV on vc it moves by 0.03 and 0.04 LSB, so vc
matters only through its own transient.

How the rise is judged
----------------------

The step bench (tb/step.spice) runs two transients. The first steps 0 to 1023, 1023 to 0, 0 to 511 and 511 to
512, each held 100 ns, and gives the fall and the 511 to 512 step. The second repeats the rise and holds 1023
for 8 us. Its clock stops after eight edges, so the long hold costs few time points. The rise is judged against
the level at 8 us, which must have moved by less than 0.02 LSB since 6 us. With the bias before the copy the
level still moved by 0.003 LSB in those 2 us at typical and slow. A scratch run of the schematic at typical that
held 1023 for 4 us with the clock running ended within 0.02 LSB of the stopped-clock level, and that difference
is the tail still left at 4 us. Judged against the end of its 100 ns hold, as before, the rise read 23.7, 37.8
and 21.0 ns at typical, slow and fast with the reference diode and the core's schematic.

One run of the bench takes about 6 CPU minutes (5.3 to 6.0 over the three corners). The earlier bench, which
held the rise for 100 ns only, took 1.1 CPU minutes. Run it with `signoff sim signoff/liltrim.toml step --corner
tt,slow,fast --samples 0`.

Attempts
--------

Attempt 1 lowered vc's impedance from 10 kOhm to 2.5 kOhm and added 20 pF. It cut vc's kick from 2.9 mV to
0.6 mV at typical.

Attempt 2 was meant to stop the correction legs from moving charge onto vb. A cascode between the switched-on
legs and cs has no room. The legs keep only 0.30 V between vdd and cs at slow, with a saturation voltage of
0.145 V, and a cascode needs 0.1 V or more of that. The correction source has no vc pin either, so its gate
would need a local copy of vc. Smaller legs were tried in the same scratch deck. Legs of 1.5/8.1 um carry 0.20
fC and legs of 1.1/7.9 um 0.19 fC, against 0.40 fC, so a segment's kick falls by only 18%. Their random step
error at 32 rises from 0.02 LSB to 0.033 and 0.04 LSB sigma, which uses up or exceeds the trim budget. The
correction source is therefore unchanged.

Attempt 3 is the vb copy described above. A scratch run of the same deck that doubled vc's diode current instead
(slow) moved the rise only from 714 to 704 ns, so vc's impedance is not the lever.

Results
-------

All figures come from `signoff sim signoff/liltrim.toml step --corner tt,slow,fast --samples 0`, with the core
from its extracted layout and every other block from its schematic. The rise is judged against the settled
level. The hold error is the output at the end of the first run's 100 ns hold against the settled level.

+--------+---------------------+-------------+---------------+-------------+-------------+
| corner | bias                | 0 to 1023   | hold error    | 1023 to 0   | 511 to 512  |
|        |                     | (ns)        | (LSB)         | (ns)        | (ns)        |
+========+=====================+=============+===============+=============+=============+
| tt     | reference diode     | 527.9       | -0.74         | 20.1        | 6.5         |
+--------+---------------------+-------------+---------------+-------------+-------------+
| slow   | reference diode     | 713.9       | -1.10         | 23.1        | 2.7         |
+--------+---------------------+-------------+---------------+-------------+-------------+
| fast   | reference diode     | 24.4        | -0.23         | 17.9        | 3.7         |
+--------+---------------------+-------------+---------------+-------------+-------------+
| tt     | vb copy, 800 uA     | 30.4        | -0.06         | 20.1        | 6.5         |
+--------+---------------------+-------------+---------------+-------------+-------------+
| slow   | vb copy, 800 uA     | 55.9        | -0.18         | 23.1        | 2.7         |
+--------+---------------------+-------------+---------------+-------------+-------------+
| fast   | vb copy, 800 uA     | 22.9        | +0.04         | 17.9        | 3.9         |
+--------+---------------------+-------------+---------------+-------------+-------------+

With the reference diode, a scratch run of the schematic held 1023 for 4 us with the clock running. vb was
50 uV (typical) and 64 uV (slow) above its settled level 40 ns after the edge, and vc 0.63 mV and 0.45 mV.

With the maximum time step halved (0.5 ns in the first run, 1 ns in the second) and reltol tightened from
1e-3 to 1e-4, the slow run of the vb copy read 58.4 ns for the rise, 23.6 ns for the fall and 4.2 ns for the
511 to 512 step, and the hold error was -0.19 LSB. The rise thus moves by 2.5 ns with the settings and misses
its 40 ns with either.

Open
----

The figures above, and the tail below, were taken with the correction legs on vb. Since the legs take their gate
from vbc (doc/notes/held_trim.rst) they move no charge onto vb, and the rise settles in 29.9, 38.4 and 26.9 ns at
tt, slow and fast in the CI run of commit 70e9d86, with the fall at 21.3, 24.6 and 18.8 ns. The rise at slow read
38.4 ns again with reltol 1e-5 and both maximum steps halved (doc/notes/step_convergence.rst). It still misses at
two crossings outside CI, 57.4 ns at ff, 1.62 V, 105 C and 40.9 ns at ff, 1.98 V, 105 C, both with the passives
high, and stays on the pending list there.

With the legs on vb, 40 ns after the edge at slow the output was still 0.85 LSB below its settled level in a
scratch run of the same deck, and this part decayed with 20 to 40 ns. It was not vb: the schematic run with the
reference diode showed a tail of 0.60 LSB at 40 ns once vb's share (0.79 LSB) was taken out, and doubling vc's
current did not change it. Its source has not been found.

The kick itself starts in the segment. In the same one-segment scratch deck, a cascode of 160/2 um in place of
40/0.5 um cuts cs's rise from 9.8 mV to 1.5 mV and the charge onto vb from 1.09 fC to 0.31 fC a segment at
typical. A longer cascode in the segment would let the bias go back to the plain reference diode and save the
copy's 1.42 mW, but the segment is drawn now and was not changed.
