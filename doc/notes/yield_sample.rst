Cost and convergence of a yield sample
======================================

A yield sample built like the linearity bench would cost 15 to 30 CPU seconds, so the 400 samples of the
trim_yield row would take 100 to 200 CPU minutes. The yield bench therefore reads every leaf cell into its own
bench source: each segment's output into a source at the trim level and then at its own carry level, each LSB
cell and the dummy into sources at the replica's node voltages in trim and at the main ladder's at the top
carry, each correction source into a source that copies its segment's cs node, and both ladders by a test
current into each node. The comparator is a second, small deck (offset from two operating points, noise from
one .noise run with the sparse solver). The model then trims all fifteen segments.

Two things made the first version cost 36 CPU seconds a sample at slow and -40 C:

* Every operating point from zero needed gmin stepping in the full deck, about 2 s each. The states are now
  steps of one DC sweep, each starting from the one before, with the bench sources following the swept
  source through B sources.
* With the correction sources joined to the segments' cs nodes, and the comparator in the same deck, every
  step still needed gmin stepping. The correction sources now drive a copy of the cs node's potential, and the
  comparator has its own deck. The copy leaves out the change of the cascode's gate-source voltage with the
  correction current, a few millivolts on cs.

Timed on one sample (seed 1, slow) with the machine loaded at about 5.5 of 8 cores, one ngspice thread each:

+-------------+-------------------+---------------------------+
| temperature | CPU (user + sys)  | of which ngspice, wall    |
+=============+===================+===========================+
| -40 C       | 8.9 s             | 8.5 s                     |
+-------------+-------------------+---------------------------+
| 105 C       | 7.0 s             | 6.9 s                     |
+-------------+-------------------+---------------------------+

About 2.3 s of each run is ngspice's subcircuit expansion of the leaf cells and 0.5 s is the model in Icarus.
The 400 samples come to about 53 CPU minutes.

Each sample now also runs its leaf-cell deck and its comparator at 27 C and 1.8 V, the tester's trim conditions,
for held_trim_yield (doc/notes/held_trim.rst), and the model runs three times: its own trim, the trim at 27 C and
1.8 V, and the conversion with those held codes. The model is compiled once a sample. Over the 400 samples of a
run with eight at a time on eight cores (``signoff sim signoff/liltrim.toml yield --corner slow --samples 200
--at temp=-40,105 -j 8``, outside CI), a sample took 6.7 s at -40 C and 5.7 s at 105 C of wall time, and the
400 took about 41 CPU minutes (user and system).
