Die yield of the trim
=====================

The trim budget, a sum of bounds and sigmas, put the die yield near 99.4% with the comparator at its noise
target, short of the 99.5% at which nine dice of carry_dnl all pass nineteen times in twenty. The yield bench now
measures it: each of its 400 samples (slow, 1.62 V, 200 at -40 C and 200 at 105 C) takes its mismatch from the
leaf cells and the comparator at its seed, and its decision noise from .noise of the comparator with the ladders'
1 kOhm and 2 pF at its inputs (32.7 uV at -40 C and 42.7 uV at 105 C). The model then trims all fifteen segments and
prints the worst trimmed carry |DNL| of the sample.

Each sample also trims at 27 C and 1.8 V, the tester's conditions, and converts with those codes at the row's
temperature for held_trim_yield (doc/notes/held_trim.rst). In the CI run of commit 70e9d86 every sample passed
both rows:

+--------+------------------------+---------+--------------+-------------+-------------+----------------------------+
| temp   | trim                   | samples | mean (LSB)   | sigma (LSB) | worst (LSB) | P(worst > 0.5 LSB), fitted |
+========+========================+=========+==============+=============+=============+============================+
| -40 C  | at -40 C               | 200     | 0.202        | 0.052       | 0.376       | 3.6e-4                     |
+--------+------------------------+---------+--------------+-------------+-------------+----------------------------+
| 105 C  | at 105 C               | 200     | 0.200        | 0.052       | 0.421       | 3.4e-4                     |
+--------+------------------------+---------+--------------+-------------+-------------+----------------------------+
| -40 C  | at 27 C and 1.8 V,     | 200     | 0.215        | 0.056       | 0.394       | 8.2e-4                     |
|        | held                   |         |              |             |             |                            |
+--------+------------------------+---------+--------------+-------------+-------------+----------------------------+
| 105 C  | at 27 C and 1.8 V,     | 200     | 0.208        | 0.056       | 0.441       | 7.0e-4                     |
|        | held                   |         |              |             |             |                            |
+--------+------------------------+---------+--------------+-------------+-------------+----------------------------+

The worst of fifteen carries is a maximum, so its upper tail was fitted with a Gumbel distribution of the same
mean and sigma (scale 0.041 LSB, 0.044 LSB held). The fit puts the die yield near 99.96% trimmed at the same
temperature and 99.92% held, and the chance that nine dice all pass near 99.7% and 99.3%. It does not rest on
the samples alone. Both temperature ends draw the same 200 seeds, so the 400 samples are 200 dice, each measured
at -40 C and at 105 C, and 200 passing dice bound the failure rate below 1.5% at 95% confidence, no tighter. The
fit's prediction for the largest of 200 samples (about 0.39 LSB, 0.42 held) lies within 0.03 LSB of the worst
samples seen.

The model leaves out the residue of settling at the strobe (budget 0.02 LSB) and the latch's own offset, which the
two searches cancel with the preamplifier's.
