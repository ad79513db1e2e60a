Convergence of the step bench
=============================

The step bench's figures are settling times to a band of 0.5 LSB, so its integration settings were checked once
on the finished circuit (core extracted, every other block a schematic). At ngspice's default reltol (1e-3) the
bench read 60.8 ns for the 511 to 512 step at the crossing ss, 1.98 V, -40 C with the passives low. The trace
showed the retiming flip-flop of segment 8's driver (a kit dfxtp_1) lose its state at the falling clock edge
after the step, so the segment left the output for half a cycle. The same deck at reltol 1e-4, with the maximum
step at 1 ns or 0.5 ns, kept the flip-flop's state, and the flip-flop alone at that crossing works at either
tolerance. The failure was integration error in the flip-flop's slave latch.

The bench now sets reltol 1e-4 and keeps its maximum steps (1 ns for the steps, 2 ns for the 8 us hold). The
check ran the same deck at reltol 1e-5 with both maximum steps halved, through `signoff sim` with a configuration
outside the project that adds the changed deck as a second bench, without mismatch.

+-------------------------+-----------+-----------+-----------+-----------+-----------+
| corner                  | setting   | 511 to    | 0 to 1023 | 1023 to 0 | 511 to    |
|                         |           | 512 (ns)  | (ns)      | (ns)      | 512 DNL   |
+=========================+===========+===========+===========+===========+===========+
| tt                      | kept      | 3.3       | 30.9      | 20.3      | -0.0725   |
+-------------------------+-----------+-----------+-----------+-----------+-----------+
| tt                      | check     | 3.2       | 30.9      | 20.4      | -0.0725   |
+-------------------------+-----------+-----------+-----------+-----------+-----------+
| slow                    | kept      | 4.5       | 58.4      | 23.4      | 0.3193    |
+-------------------------+-----------+-----------+-----------+-----------+-----------+
| slow                    | check     | 4.6       | 58.4      | 23.5      | 0.3193    |
+-------------------------+-----------+-----------+-----------+-----------+-----------+
| fast                    | kept      | 3.5       | 26.9      | 18.0      | -0.3613   |
+-------------------------+-----------+-----------+-----------+-----------+-----------+
| fast                    | check     | 3.5       | 27.4      | 18.1      | -0.3613   |
+-------------------------+-----------+-----------+-----------+-----------+-----------+
| ss, 1.98 V, -40 C,      | kept      | 2.9       | 16.9      | 16.9      | 0.2730    |
| passives low            |           |           |           |           |           |
+-------------------------+-----------+-----------+-----------+-----------+-----------+
| ss, 1.98 V, -40 C,      | check     | 2.8       | 17.4      | 17.0      | 0.2730    |
| passives low            |           |           |           |           |           |
+-------------------------+-----------+-----------+-----------+-----------+-----------+

No settling time moved by more than 0.5 ns, against margins of at least 9 ns for the rows that are met. The
full-scale rise at slow misses its 40 ns in both settings. The 511 to 512 DNL here is untrimmed and judges
nothing. The setting kept costs about 9 CPU minutes a run with eight runs sharing the machine, the checked one
about 16.

Once the correction legs took their gate from vbc (doc/notes/held_trim.rst), the rise at slow came within 1.6 ns
of its row, so the check was run again there with the same two settings. The kept setting read 2.8 ns for the
511 to 512 step, 38.4 ns for the rise and 24.6 ns for the fall, and the checked one 2.8, 38.4 and 24.7 ns.
