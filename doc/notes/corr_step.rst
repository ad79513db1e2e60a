Correction step at the landing codes
====================================

The correction source is built from 63 identical legs, each a 2.5/13.5 um PMOS from vdd with a quarter LSB of
current. Their gate vbc comes from a diode of 64 such legs in the bias block, fed from the same NMOS gate as the vb
copy, so the legs track the unit sources over temperature and supply (doc/notes/held_trim.rst). Bit k takes 2^k legs, and bit 5 is four groups of eight (MB5A to MB5D). Each leg has
its own 0.5/0.15 um switch pair to cs or dump, so every leg sees the same switch. Since every bit is made of the
same leg and switch, the ratio between the bits does not depend on the corner.

The earlier source divided one unit into bits 4 to 0 with an M-2M ladder and added bit 5 as two legs like the
ladder's top leg. Its step at the 31 to 32 carry was 0.62 to 1.08 steps over the nine linearity runs. A scratch
deck of one segment at its own cs potential showed the cause. The ladder does not halve exactly in the kit's
model at each inner node, so bits 0 to 2 came out 5 to 12% heavy (more at 105 C) and the 8 and 32 carries came
out short. The smallest step of codes 28 to 40 was 0.76 at typical, 0.87 at slow and 0.67 at fast. Sizing the
series devices down fixed typical and slow but not fast, because the error grows with temperature.

A single unit divided into 63 legs from one inner node fixed the ratios but left a 0.88 step at 32, because the
off legs then shared their current through switches that carried 1 to 32 legs each. The per-leg switches removed
that, but the inner node moved with cs and coupled into vb through the legs' gates. The legs now sit on vdd.

The bench tb/corr_step.spice holds one segment alone on the main ladder, with the bias block and the correction
source, and reads the output at codes 0, 63 and 28 to 40 from operating points. Each step is given in mean steps
over the whole code range, (code 63 - code 0) / 63. Run it with
`signoff sim signoff/liltrim.toml corr_step --corner tt,slow,fast --samples 0`.

+--------+---------------------+---------------------+-----------------+
| corner | smallest step, 28   | largest step, 28    | mean step at    |
|        | to 40 (steps)       | to 40 (steps)       | vout (uV)       |
+========+=====================+=====================+=================+
| tt     | 0.9998              | 1.0003              | 191.9           |
+--------+---------------------+---------------------+-----------------+
| slow   | 0.9996              | 1.0001              | 204.3           |
+--------+---------------------+---------------------+-----------------+
| fast   | 0.9997              | 1.0003              | 175.9           |
+--------+---------------------+---------------------+-----------------+

These figures are from the schematic in the CI run of commit 70e9d86, with vb taken from the bias block's
800 uA copy of the reference diode (doc/notes/vc_kick.rst) and the legs on vbc. With the legs on vb they were
187.9, 208.8 and 166.8 uV, and the steps moved by no more than 0.0001 step with the change to vbc. The copy
moves every current by the same 1 to 4%, so it did not move the steps by more than 0.0004 step. Before the copy, with
reltol tightened from 1e-3 to 1e-5, no figure moved by more than 0.0005 step. With the legs on vb, the mean step in the scratch deck
was 0.99 (tt), 1.03 (slow) and 0.95 (fast) of a quarter of the segment unit's current, because the leg is drawn
in another model bin than the unit, and that ratio drifted with temperature too. From vbc each leg carries a 32nd
of a unit at every corner, 1.01 of a quarter LSB in that deck, so the trim's quantization bound stays at
0.19 LSB. The range of 63 steps stays 15 LSB or more at every corner.

The random step error at 32 is estimated by area from the unit's 0.41% at 200 um2: 1.0% for a 34 um2 leg and
0.02 LSB sigma for the 31 to 32 step, against 0.033 LSB in the trim budget. No Monte Carlo run of the new source
was made.

With mulu0 = 0.6 on MB5A to MB5D, bit 5 carries 0.60 of its current, and the code that matches the nominal code
32 moves to 45 at typical (scratch deck).
