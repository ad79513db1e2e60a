Die yield of the trim
=====================

The trim budget, a sum of bounds and sigmas, put the die yield near 99.4% with the comparator at its noise
target, short of the 99.5% at which nine dice of carry_dnl all pass nineteen times in twenty. The yield bench now
measures it: each of its 400 samples (slow, 1.62 V, 200 at -40 C and 200 at 105 C) takes its mismatch from the
leaf cells and the comparator at its seed, and its decision noise from .noise of the comparator with the ladders'
1 kOhm and 2 pF at its inputs (32.7 uV at -40 C and 42.7 uV at 105 C). The model then trims all fifteen segments and
prints the worst trimmed carry |DNL| of the sample.

In the CI run of commit b1e7265 every sample passed:

+--------+---------+--------------+-------------+-------------+----------------------------+
| temp   | samples | mean (LSB)   | sigma (LSB) | worst (LSB) | P(worst > 0.5 LSB), fitted |
+========+=========+==============+=============+=============+============================+
| -40 C  | 200     | 0.198        | 0.049       | 0.396       | 2.1e-4                     |
+--------+---------+--------------+-------------+-------------+----------------------------+
| 105 C  | 200     | 0.190        | 0.048       | 0.380       | 1.4e-4                     |
+--------+---------+--------------+-------------+-------------+----------------------------+

The worst of fifteen carries is a maximum, so its upper tail was fitted with a Gumbel distribution of the same
mean and sigma (scale 0.038 and 0.037 LSB). The fit puts the die yield near 99.98%, and the chance that nine
dice all pass near 99.8%. It does not rest on the samples alone. Both temperature ends draw the same 200 seeds, so
the 400 samples are 200 dice, each measured at -40 C and at 105 C, and 200 passing dice bound the failure rate
below 1.5% at 95% confidence, no tighter. The fit's prediction for the largest of 200 samples (about 0.37 to 0.38
LSB) agrees with the two worst samples seen.

The model leaves out the residue of settling at the strobe (budget 0.02 LSB) and the latch's own offset, which the
two searches cancel with the preamplifier's.
