Comparator noise
================

In trim the comparator sees vout and vref, each through the ladder's 1 kOhm output resistance and loaded by 2 pF
(the output load on vout, the MIM capacitor on vref). The noise that moves a decision is the noise of the
preamplifier with that source at its inputs, referred to the input. The comparator_noise row takes this decision
noise from the first copy of the preamplifier testbench, at tt, slow and fast, each at -40 C and 105 C, against
50 uV. The trim budget takes 50 uV as 0.045 LSB after two searches (architecture, Budgets).

The testbench prints three noise figures. Each is the output noise from 100 kHz to 10 GHz divided by the gain
at 100 kHz, an estimate from .noise, because ngspice has no periodic noise analysis.

================ ===============================================================================
figure           meaning
================ ===============================================================================
noise_uv         decision noise, with the ladders' 1 kOhm and 2 pF at each input (the row's figure)
own_noise_uv     the comparator's own noise, with its inputs driven from noiseless sources
ladder_noise_uv  the root of the difference of their squares
================ ===============================================================================

The model benches read the comparator through the same source, so the noise that the model gives every decision
is the decision noise.

Where the noise comes from
--------------------------

The ladder's thermal noise on its capacitance is kT/C at each input, 54 uV rms at fast and 105 C (925 Ohm,
1.78 pF). The preamplifier passes the part of it inside its own bandwidth. For a source pole RC and one
preamplifier pole tau, each input contributes

   sigma^2 = kT/C * RC / (RC + tau)

and the two inputs add. The pair's gate capacitance (0.8 pF, now 1.0 pF) sits in parallel with the 2 pF, so C is
their sum. This lowers the term, since kT/C * RC / (RC + tau) = kT R / (RC + tau). A longer time constant is the
only lever inside the comparator, because the ladder and its load are fixed.

+------------------+----------+---------------+---------------------+-------------------+-----------------------+
| case             | tau (ns) | kT/C, MIM     | hand, MIM only (uV) | hand, MIM and     | ladder resistors in   |
|                  |          | only (uV)     |                     | gate (uV)         | .noise (uV)           |
+==================+==========+===============+=====================+===================+=======================+
| fast, 105 C,     | 3.92     | 54.1          | 41.6                | 39.2              | 37.3                  |
| before           |          |               |                     |                   |                       |
+------------------+----------+---------------+---------------------+-------------------+-----------------------+
| fast, 105 C, now | 5.13     | 54.1          | 37.7                | 35.4              | 33.9                  |
+------------------+----------+---------------+---------------------+-------------------+-----------------------+
| slow, 105 C, now | 6.28     | 48.1          | 37.6                | 35.3              | 33.3                  |
+------------------+----------+---------------+---------------------+-------------------+-----------------------+

The hand figures run about 5% high, because the preamplifier's response falls faster than one pole above its
corner. At 105 C the source alone takes about 34 uV of the 50 uV at every corner, so the preamplifier's own noise
must stay under about 36 uV there.

.noise splits the rest by device. At fast and 105 C, referred to the input with the real source (uV squared, both
sides):

==================== ================ ================
contributor          before           now
==================== ================ ================
ladder resistors     1390             1147
input swap switches  761              79
input pair           722              425
output sinks         469              281
load resistors       110              65
total                3454 (58.8 uV)   1999 (44.7 uV)
==================== ================ ================

The swap switches were the largest own term. Their thermal noise reaches the gates filtered only by the pair's
gate capacitance, while the ladder's passes the 2 pF first. The 2 um switches gave 22% of the total at fast and
105 C and 27% at slow and 105 C.

Changes
-------

================= ================================== ====================================================
device            before                             now
================= ================================== ====================================================
M5 to M8          nfet 2/0.15 um                     nfet 16/0.15 um, 4 fingers (40 to 55 Ohm)
C1, C2            MIM 5.2 by 5.2 um across outputs   removed
M26, M27          none                               pfet_01v8_lvt 58/1 um, 29 fingers, gate on each output, source, drain and body on vdd
M10 (tail)        32 bias units, 200 uA              40 bias units, 250 uA
M22, M23 (pair)   hvt 400/0.5 um                     hvt 500/0.5 um, 50 fingers
R1, R2 (loads)    res_high_po 2.85 by 100.9 um       res_high_po 2.85 by 80.7 um (9.2 kOhm at typical)
M32, M33 (sinks)  24/8 um, 37.5 uA                   30/8 um, 47 uA
================= ================================== ====================================================

The wider switches take the switch term from 761 to 79 uV squared. The tail, pair, loads and sinks were scaled
together by 1.25, so I times R, the current density of the pair and the gain stay, and at the same time constant
the pair, sink and load terms fall by a fifth in uV squared.

The load capacitance sets the time constant. The kit pairs res and cap corners (high with high at slow, low with
low at fast), so a MIM load moved with the load resistors, and the time constant at fast was 62% of that at slow
and 105 C. Moving the MIM up to put slow at 6.7 ns would have left fast at 4.2 ns. A gate capacitor in inversion
moves about 4% with the oxide instead of 12%, which lets fast run at 4.7 to 5.1 ns while slow stays at 6.3 ns.
The lvt device stays inverted with the outputs at 0.86 V on 1.62 V. The spread left comes from the load resistors
(1.43 from fast and cold to slow and hot) and the junction and latch capacitance that they drive.

The tail draws 50 uA more in both modes, 0.09 mW at 1.8 V. The power bench at typical
(``signoff sim signoff/liltrim.toml power --corner tt --samples 0``) reads 3.88 mW against 4.5 mW.

Results
-------

Schematic, ``signoff sim signoff/liltrim.toml preamp --corner tt,slow,fast --samples 0 --at temp=-40,105``:

+--------+--------+-------+----------+------------------+----------------+-------------------+
| corner | temp   | gain  | tau (ns) | noise_uv (limit  | own_noise_uv   | noise_uv before   |
|        |        |       |          | 50)              |                |                   |
+========+========+=======+==========+==================+================+===================+
| tt     | -40 C  | 19.95 | 5.50     | 31.9             | 19.8           | 39.4              |
+--------+--------+-------+----------+------------------+----------------+-------------------+
| tt     | 105 C  | 16.14 | 5.90     | 43.2             | 28.7           | 54.8              |
+--------+--------+-------+----------+------------------+----------------+-------------------+
| slow   | -40 C  | 21.71 | 5.42     | 32.7             | 20.5           | 37.5              |
+--------+--------+-------+----------+------------------+----------------+-------------------+
| slow   | 105 C  | 17.41 | 6.28     | 42.7             | 28.3           | 51.9              |
+--------+--------+-------+----------+------------------+----------------+-------------------+
| fast   | -40 C  | 17.66 | 4.74     | 32.9             | 20.8           | 41.9              |
+--------+--------+-------+----------+------------------+----------------+-------------------+
| fast   | 105 C  | 14.30 | 5.13     | 44.7             | 30.5           | 58.8              |
+--------+--------+-------+----------+------------------+----------------+-------------------+

At the four crossings (``signoff sim tb/crossings.toml preamp`` with the same options) the gain is 13.9 to 22.6,
the time constant 4.75 to 6.49 ns (ff, 1.98 V, 105 C, res high) and the decision noise 30.9 to 45.2 uV
(ss, 1.62 V, 105 C, res low).

The comparator bench (``signoff sim signoff/liltrim.toml comparator --corner tt,slow,fast --samples 0``) reads a
memory of 0.0045 mV at tt, 0.0041 mV at slow and 0.0156 mV at fast, against 0.02 mV. The same deck was run again
with reltol=1e-6 and a 0.25 ns maximum step. At slow all 200 decisions and the figures came out the same. At fast
the coarse, up and both after-large ramps gave the same decisions, and the memory read 0.0142 mV. Only the down
ramp differs, inside the band of 0.012 mV in which decisions alternate at fast (comparator memory note), and that
moves the offset from which the memory is taken by 0.0014 mV. The fast figure is therefore good to about
0.0015 mV, well inside the row.

The offset over 20 mismatch samples at slow
(``signoff sim signoff/liltrim.toml comparator --corner slow --samples 20 --seed 1``) has a sigma of 0.400 mV
against 1.2 mV, and the memory of those samples reads 0.0040 to 0.0096 mV.
