Convergence of the linearity bench
==================================

carry_dnl, untrimmed_dnl and model_agreement rest on differences of operating points of the extracted core,
each carry a difference of two levels about one LSB apart, and the model's parameters rest on differences of
the same kind. The bench's operating points have no time step, so the check tightened reltol by ten: the array
and trimmed decks of one run (slow, sample 1, written by `signoff sim signoff/liltrim.toml linearity --corner
slow,fast --samples 2`) were run again by hand with `.options klu reltol=1e-4` in place of ngspice's default
of 1e-3, against the same header and extracted netlist.

+---------------------------------------+-------------------+-------------------+
| figure                                | default reltol    | reltol 1e-4       |
+=======================================+===================+===================+
| largest change of 234 voltage         |                   | 6 uV (0.008 LSB)  |
| readings                              |                   |                   |
+---------------------------------------+-------------------+-------------------+
| largest change of 96 correction       |                   | 0.65 nA (0.1%     |
| current readings                      |                   | of bit 5)         |
+---------------------------------------+-------------------+-------------------+
| worst trimmed carry DNL               | 0.17119 LSB       | 0.17119 LSB       |
+---------------------------------------+-------------------+-------------------+
| worst untrimmed carry DNL             | 0.52440 LSB       | 0.52440 LSB       |
+---------------------------------------+-------------------+-------------------+

The largest voltage change is common to both levels of a carry, so the DNL figures did not move in their fifth
decimal. The bench keeps the default reltol. The model's trim codes were not recomputed from the tightened
readings. The correction bit currents moved by 0.1% of a bit 5 step at most, and the segment levels by 0.008 LSB,
which could move a code only where a balance point lies within about 0.03 step of a decision threshold.
