Preamplifier headroom, gain and noise
=====================================

The preamplifier is a PMOS pair (pfet_01v8_hvt, 400/0.5 um each) on a tail of 32 bias units (200 uA), loaded by
11.5 kOhm of res_high_po on each side. An NMOS sink on each output (24/8 um, mirrored six to one from one bias unit)
takes 37.5 uA of the 100 uA per side, so the loads drop about 0.7 V while the gain is set by the full pair current.
A MIM capacitor of 5.2 by 5.2 um across the outputs, mirrored, sets with the pair and the latch the time constant
and the noise bandwidth.

These are the sizes that this note was written for. The preamplifier was later scaled by 1.25 at the same current
times resistance (40 bias units, 500/0.5 um pair, 9.2 kOhm loads, 30/8 um sinks), with wider swap switches and
gate capacitors in place of the MIM, to bring its decision noise under 50 uV (doc/notes/comparator_noise.rst). The
load drop and the pair's headroom are unchanged by that scaling; the figures below were not run again.

Cause
-----

The first preamplifier ran 12.5 uA per side into 62 kOhm. Its outputs sat at 0.79 V at typical and 0.96 V at
ff, 1.62 V, 105 C with res high, where the pair kept only 0.15 V from source to drain and the gain fell to 8.1.
Its noise estimate was 58 to 113 uV against the 50 uV that the yield budget takes. The pair runs in weak
inversion, where the kit's PMOS reaches a gm/Id of only 14 to 20 per volt, so a gain of 12 needs about 0.8 V
across the loads at the fast corner, and the same loads at res high and low supply leave the pair no headroom.
The noise of such a stage, referred to the input over its own bandwidth, is about 2kT times (1 + gamma A) over
A squared times the output capacitance, which is close to 2kT gamma / (gm tau). At 7 ns it takes a gm near
1 mS, so the current had to rise about eightfold whatever the load.

Fix
---

The sinks decouple the gain from the drop across the loads, and the hvt pair raises the source by about 0.07 V.
The 200 uA tail gives the gm, and the smaller loads keep the time constant under 7 ns. A wider pair (800 um)
reached more gain but put 2.8 pF on each input, and the input then settled too slowly after a large trial
(see the comparator memory note). The tail and the sink feed stay on in normal mode, so the comparator now takes
206 uA there instead of 25 uA, about 0.33 mW more at 1.8 V.

Results
-------

Schematic, `signoff sim signoff/liltrim.toml preamp --corner tt,slow,fast --samples 0` for the corners, and the
same deck through a scratch header for the crossings (the kit's corner files with the process, supply,
temperature and res/cap set as listed). Noise is the output noise from 100 kHz to 10 GHz referred by the gain,
an estimate from .noise. ngspice has no periodic noise analysis and its devices are silent in transient.

+------------------------------+------+----------+-------------+
| corner                       | gain | tau (ns) | noise (uV)  |
+==============================+======+==========+=============+
| tt, 1.8 V, 27 C              | 17.3 | 4.7      | 37.7        |
+------------------------------+------+----------+-------------+
| slow (ss, 1.62 V, -40 C, h)  | 21.7 | 5.8      | 28.8        |
+------------------------------+------+----------+-------------+
| fast (ff, 1.98 V, 105 C, l)  | 14.3 | 3.9      | 48.8        |
+------------------------------+------+----------+-------------+
| ss, 1.98 V, -40 C, res low   | 17.5 | 3.8      | 33.1        |
+------------------------------+------+----------+-------------+
| ff, 1.62 V, 105 C, res high  | 17.0 | 6.2      | 40.8        |
+------------------------------+------+----------+-------------+
| ss, 1.62 V, -40 C, res low   | 17.0 | 4.0      | 34.9        |
+------------------------------+------+----------+-------------+
| ff, 1.98 V, 105 C, res high  | 17.7 | 6.0      | 39.4        |
+------------------------------+------+----------+-------------+
| ss, 1.62 V, 105 C, res high  | 17.6 | 6.5      | 41.8        |
+------------------------------+------+----------+-------------+

The pair keeps 0.25 V from source to drain at ff, 1.62 V, 105 C with res high, its worst case.

The same deck prints the noise that the ladders' own 1 kOhm adds within the preamplifier's bandwidth
(ladder_noise_uv): 24 uV at slow, 28 uV at typical and 33 uV at fast, differential. It is not the comparator's,
but the trim sees it on every strobe, and the yield budget has no line for it.
