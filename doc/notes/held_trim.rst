Trim held over temperature and supply
=====================================

A part is trimmed once, at the tester, and then converts with the stored codes at any temperature and supply in
range. Every trim in the benches of the first design ran at the same corner and temperature as the DNL that it
judged, so no bench held a code across temperature, and a drift of the correction current against the unit
sources went unseen.

The benches
-----------

Two rows now hold the codes of a trim at 27 C and 1.8 V. The linearity bench's hold mode
(``tclsh tb/linearity.tcl hold``, bench hold) reads the model's parameters from operating points of the extracted
core at 27 C and 1.8 V with the run's process and passives, lets the model trim, and applies those codes to the
carries on transistors at the run's temperature and supply. held_carry_dnl runs it at tt, slow and fast, each at
-40 and 105 C and at 1.62 and 1.98 V. The yield bench runs each sample's leaf-cell deck and comparator twice with
the same seed, once at the row's conditions and once at 27 C and 1.8 V. The model trims with the second set and
converts with those codes under the first, and held_trim_yield counts the samples within 0.5 LSB at slow, 1.62 V
and each temperature end. The two decks are alike apart from the header, so a sample's mismatch is drawn alike.
The segment currents of one sample spread by the same pattern at -40 C and at 27 C (seed 1, slow: each segment's
relative deviation from the mean agrees within 0.0009 at the two conditions), which was checked once.

The fault
---------

On the first design (commit 7340ad2, runs of ``signoff sim`` outside CI, core extracted, other blocks schematic):

+---------------------------------+--------------------------------------------+-----------------------------+
| row                             | first design                               | limit                       |
+=================================+============================================+=============================+
| held_carry_dnl                  | tt 0.354 to 0.461, slow 0.517 to 0.565,    | 0.5 LSB                     |
|                                 | fast 0.362 to 0.489 LSB; 4 of 12 missed    |                             |
+---------------------------------+--------------------------------------------+-----------------------------+
| held_trim_yield, model          | 10 of 200 at -40 C (worst 0.842 LSB),      | 0.95                        |
|                                 | 137 of 200 at 105 C (worst 0.713 LSB)      |                             |
+---------------------------------+--------------------------------------------+-----------------------------+
| trim_yield, same-temperature    | 200 of 200 at both ends (worst 0.396 and   | 0.95                        |
| trim, model                     | 0.380 LSB)                                 |                             |
+---------------------------------+--------------------------------------------+-----------------------------+

Every carry moved together, so the segments gained against the LSB section. About 8 of each segment's 64 LSB come
from its correction source, whose 2.5/13.5 um legs mirrored vb from unit sources of 40/5 um at another geometry
and current density. The ratio of leg to unit current then has a temperature coefficient of its own. One
correction source at code 32 against one LSB cell (tt, 1.8 V, bias schematic, scratch deck) gave 8.41, 7.93 and
7.57 LSB at -40, 27 and 105 C, about 0.45 LSB of drift from 27 C to -40 C.

The fix
-------

The correction legs take their gate from vbc, the gate of a diode of 64 legs of their own geometry in the bias
block (MDCA to MDCD, four groups of sixteen). MNC feeds that diode 12.5 uA from the NMOS mirror gate nd that also
feeds the vb copy through MN3. Each leg then carries a 32nd of a unit whatever the temperature, supply and corner,
and because MNC and MN3 are drawn alike and their drains sit within 10 mV of each other (vbc against vb), the
mirror's output conductance cancels in the ratio. The leg gates (about 32,000 um2) no longer load vb. The branch
costs 12.5 uA.

vbc's noise reaches the comparator through the legs of the segment under trim. A .noise of one segment at
correction code 32 into a 1 kOhm kit resistor with the 2 pF MIM (fast corner, schematic, scratch deck, output noise
from 100 Hz to 10 GHz) gave 59.5 and 70.1 uV at -40 and 105 C with the legs on vbc, against 60.8 and 71.1 uV with
them on vb, so the branch adds no decision noise. The comparator_noise row's bench has no correction source and was
not changed.

The same scratch deck, with one segment at the trim level and one LSB cell as the unit reference, gave the
correction current at code 32 in LSB at 1.62 V, and its largest change between 1.62 and 1.98 V:

+-----------------------------------------+----------------+----------------+----------------+--------------+
| design                                  | -40 C          | 27 C           | 105 C          | 1.62 against |
|                                         |                |                |                | 1.98 V       |
+=========================================+================+================+================+==============+
| legs on vb (first design), tt           | 8.39           | 7.91           | 7.56           | 0.02 to 0.04 |
+-----------------------------------------+----------------+----------------+----------------+--------------+
| leg diode fed from a separate unit copy | 7.81           | 7.88           | 7.94           | 0.08 to 0.13 |
| through an NMOS fold (16/8 um), tt      |                |                |                |              |
+-----------------------------------------+----------------+----------------+----------------+--------------+
| leg diode fed from nd (built), tt; slow | 8.12           | 8.08           | 8.05           | under 0.002  |
| and fast alike within 0.001             |                |                |                |              |
+-----------------------------------------+----------------+----------------+----------------+--------------+

The separate copy was tried first. Its NMOS fold saw its diode's gate voltage at one drain and vbc at the other,
and vbc follows the supply, so the fold's output conductance moved the ratio by 1 to 2% over the supply range.
A longer fold (4/20 um) did no better. Feeding the diode from nd, as the vb copy is fed, removes the difference.

On the built design (runs of ``signoff sim`` outside CI, before the CI run):

+---------------------------------+---------------------------------------------------------------------------+
| row                             | built design                                                              |
+=================================+===========================================================================+
| held_carry_dnl                  | tt 0.138 to 0.203, slow 0.134 to 0.196, fast 0.153 to 0.217 LSB           |
+---------------------------------+---------------------------------------------------------------------------+
| held_carry_dnl at the crossings | 0.134 to 0.229 LSB (the crossings' process and passives, each at both     |
| (tb/crossings.toml)             | temperature ends and both supply ends)                                    |
+---------------------------------+---------------------------------------------------------------------------+
| held_trim_yield, model          | 200 of 200 at -40 C (worst 0.394 LSB) and at 105 C (worst 0.441 LSB)      |
+---------------------------------+---------------------------------------------------------------------------+
| trim_yield                      | 200 of 200 at -40 C (worst 0.376 LSB) and at 105 C (worst 0.421 LSB)      |
+---------------------------------+---------------------------------------------------------------------------+

held_carry_dnl runs on the capacitance-only extraction. The wiring's share of a carry is held on the resistive
extraction by liltrim_core_rc's carry_dnl, trimmed at the same temperature; a held trim on that extraction was
not run.

What is left moves segment 8's carry by +0.04 LSB at -40 C and -0.03 LSB at 105 C on transistors (slow). The CI
run of commit 70e9d86 gave the same figures for both rows and for trim_yield.
