Comparator memory
=================

The trim reaches its landing code from the same side in both input orders, so a comparator that still leans
towards its last decision reads a trial just past the crossing wrongly in both orders, and the swap cannot cancel
it. A memory of 0.065 mV at slow would read a trial 0.3 step below the crossing wrongly. The comparator's memory
is therefore held under a tenth of a correction step, 0.02 mV, by its own row (comparator_memory).

Measurement
-----------

The comparator bench (tb/comparator.spice) feeds both inputs from the trim currents through the ladders'
1 kOhm and 2 pF and strobes at 20 MHz. Each run holds its input for two strobes and then ramps it over 40
strobes, one strobe every 50 ns. The runs are:

+-------------------+------------------------------------------------------------+----------------+
| run               | input                                                      | step (mV)      |
+===================+============================================================+================+
| coarse            | -4 to 4 mV, to find the crossing                           | 0.2            |
+-------------------+------------------------------------------------------------+----------------+
| up                | 0.3 mV about the coarse crossing, rising                   | 0.0075         |
+-------------------+------------------------------------------------------------+----------------+
| down              | 0.12 mV about the up crossing, falling                     | 0.003          |
+-------------------+------------------------------------------------------------+----------------+
| up after low      | as down but rising, with 50 mV below at every other strobe | 0.006          |
+-------------------+------------------------------------------------------------+----------------+
| down after high   | falling, with 50 mV above at every other strobe            | 0.006          |
+-------------------+------------------------------------------------------------+----------------+

meas/offset.tcl takes the offset as the mean of the up and down crossings (offset_mv) and the memory (memory_mv)
as the largest of half their difference, half the band in which a ramp's decisions alternate, and the distance
of each after-large crossing from the offset. A small input after a large one is taken at its settled value,
calibrated against the source on the slow up ramp, so a residue that the comparator leaves on its own inputs
counts as memory. Every large input must be read with its own sign, or the run fails.

Cause
-----

With the first wide pair (800 um) and no reset of the preamplifier, a small input after 50 mV of the other sign
was read with the old decision up to 0.33 mV away from the crossing at slow. The pair's gate-drain capacitance,
multiplied by the gain, put 2.8 pF on each input, and after a large trial the input node, the gate and the
output settled together with roughly the sum of their time constants, near 10 ns.

Fix
---

The latch now shorts the preamplifier outputs from its decision until the end of the strobe (M12, driven by a
kit NAND of its two inverted sides). During that 24 ns the pair has no Miller gain, so the inputs settle on
1 kOhm with about 3.5 pF, and the outputs start the next trial from equal levels. They then have 25 ns to reach
the new input, against a time constant of at most 6.5 ns. The pair went back to 400 um to halve the input
capacitance. Together these brought the memory after a large input from 0.33 to 0.011 mV at slow.

At fast the last decision pushes the next one the other way: near the crossing a ramp alternates over about
0.025 mV, and after a large input the crossing moves 0.014 mV towards the large input. The cause is not yet
known.

Equalizer at low supply
-----------------------

At ff, 1.62 V, 105 C with the passives high the memory read 0.0248 mV. The preamplifier outputs sit at 0.86 V
there (0.77 V at slow), and M12, then a standard 4/0.15 um NMOS with its gate at 1.62 V, ran at threshold: 5.2
kOhm, and 13 kOhm at slow. While it was meant to short the outputs, the preamplifier kept a gain of 3.2 (8.0 at
slow), so the pair's Miller capacitance stayed on the inputs and the outputs were released with millivolts of
residue. After a 62 mV trial the input still held 0.52 mV when the equalizer let go, and the gates 0.61 mV. With
its 6 ns time constant the preamplifier carried that tail into the next strobe as 0.35 mV at its output, 0.021 mV
at the input. The input itself had settled to within 0.3 uV of its calibrated value, so the bench read it right.

M12 is now an lvt NMOS of 8/0.15 um, still one finger. The gain left during equalization is at most 0.76 over the
corners and crossings, and the memory fell to 0.0054 mV at that crossing and 0.0042 mV at slow, and to 0.004 to
0.0094 mV over the 20 mismatch samples at slow. Gain, time constant and noise moved by less than 0.5%. The runs
were rechecked at reltol 1e-6 with a 0.25 ns maximum step at the crossing, slow and fast: all 200 decisions of
each run were the same. An lvt NMOS of 4 um left 0.0102 mV, and an lvt transmission gate read the same as the
8 um device. The alternation at fast (a band of 0.0123 mV, 0.0133 mV after a high input) is unchanged, because the
equalizer already shorts well there; its cause lies elsewhere.

Results
-------

Schematic, ``signoff sim signoff/liltrim.toml comparator --corner tt,slow,fast --samples 0``, no mismatch, with
the lvt equalizer:

+--------+-------------+-----------------------+
| corner | memory (mV) | memory before (mV)    |
+========+=============+=======================+
| tt     | 0.0038      | 0.0045                |
+--------+-------------+-----------------------+
| slow   | 0.0042      | 0.0110                |
+--------+-------------+-----------------------+
| fast   | 0.0133      | 0.0143                |
+--------+-------------+-----------------------+

With the standard equalizer the memory over the 20 mismatch samples at slow ranged from 0.008 to 0.021 mV with the
default seed, so one sample missed 0.02 mV, and from 0.008 to 0.018 mV with ``--seed 2``. The row is held at each
corner without mismatch.
