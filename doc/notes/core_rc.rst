Major carries on the resistive extraction
========================================

The capacitance-only extraction holds no wire resistance, so it cannot see a drop on a wire that carries a
code-dependent current. Trim removes every drop that the segment and the reference see alike, and every drop
that is the same at every code, but not one that changes between trim and conversion. At each major carry the
ladders' current falls by 100 uA in conversion, while in trim the main ladder carries one segment and the replica
the LSB section and the dummy at the same time. signoff/liltrim_core_rc.toml therefore extracts the core with
parasitics "rc" and holds the major-carry row there at tt, slow and fast.

The row comes from the linearity bench in its carry mode (``tclsh tb/linearity.tcl carry``). The configuration
lists only the core, so the bench includes the schematics of the bias block, the correction sources, the
preamplifier and the latch, and the kit's standard cells, in its own decks.

What the bench reads
--------------------

The model trims with parameters read from operating points of the same resistive netlist, then the bench applies
the model's codes to the netlist and reads the carries.

=============================== ============================================================================
reading                         use in the model
=============================== ============================================================================
vout and vref, all in dump      base levels
vout and vref, 50 uA at ports   output resistance, which sets the LSB cells' currents
correction bits, 6 points       bit currents at the cs ports, every segment at once
segment k, codes 0 and 63       segment level, and its correction transfer from the two readings
vref with segment k on          segment_cross: what segment k's current puts under the replica in trim
LSB cells, main and replica     LSB currents and replica transfers
reference, vout with it         replica_cross: what the loaded replica puts under vout in trim
=============================== ============================================================================

The model adds segment_cross times the segment's current to vref and replica_cross times the replica's current to
vout in trim (model/liltrim_model.sv). A drop that one ladder's current puts under the other is then seen by the
model's comparator as the real comparator sees it, and the carries read on the transistors show what is left.

The correction transfer is taken from each segment's own readings at codes 0 and 63 because the test current that
gives the output resistance enters at the vout port. Once vout is sensed through a tap that carries no current,
that resistance includes the tap, which no source current passes in use.

Every ``op`` resets the circuit, and ngspice's reset deletes each device-internal node by walking the whole node
list. On the default extraction's 10,000 nodes that costs a second or two an operating point, but on the high-
resistance extraction's 117,000 it costs about two minutes. For that extraction the bench reads its array as one DC
sweep of a state source (``carry sweep``), whose points share one set-up and start each from the one before. The
sign-off keeps separate operating points, because at slow and cold a sweep across large steps between states can
need gmin stepping at many points, which on the first drawing cost more than the resets. The carries keep an
operating point each in both cases. The lean modes read no slopes of the sources' currents against vout, because a
trim sits at the level where the currents were read and no model transfer is taken.

The first drawing
-----------------

Before the ladder row was redrawn, the bench read the first drawing on its resistive extraction at tt
(``signoff sim signoff/liltrim_core_rc.toml linearity --corner tt --samples 0`` on a clone of commit 3be66bd with
this bench, outside CI). The loaded replica lifted vout by 1.074 mV (1.40 LSB) and segment 8 lifted vref by
0.212 mV, and the row read -1.59 LSB.

=========== ====================== ==========================
carries     trimmed DNL (LSB)      model's code
=========== ====================== ==========================
1 to 8      -1.59 to -1.30         25 and 26
9 to 15     -1.48 to -1.44         28
=========== ====================== ==========================

The output resistance read 1047.9 Ohm and the correction transfers 1026.4 to 1039.7 Ohm, so the transfer through
the vout port's link was 8 to 21 Ohm above the one that the corrections see. That drawing's ladder row is the
planted fault of the configuration (tests/faults/first_ladder_row.patch).

The redrawn row
---------------

The redrawn row returns both ladders through a stacked metal3 and metal4 bus to a star at the middle of the row,
and senses vout and vref through taps that carry no current (doc/notes/core_layout.rst). On its resistive
extraction the loaded replica lifts vout by 0.006 mV and segment 8 lifts vref by 0.003 mV, two hundred times less
than on the first drawing. The figures below come from ``signoff run signoff/liltrim_core_rc.toml`` on the working
tree of commit 883d6f4, whose bench read the array as one sweep (core extracted with parasitics "rc" in Magic's
default style, every other block a schematic, no mismatch).

====== ==================== ================== ======================= =====================
corner carry_dnl (LSB)      replica lift (LSB) output resistance (Ohm) model's codes
====== ==================== ================== ======================= =====================
tt     0.048                0.008              1002.8                  32
slow   0.171                0.007              1107.3                  30 and 31
fast   0.159                0.009              896.4                   33 and 34
====== ==================== ================== ======================= =====================

What is left is the quantization of the trim (a quarter step is 0.25 LSB, and the worst error after the mean is
0.19 LSB), and the model's carries agree with the transistors' to within 0.035 LSB. The CI run's
figures are in the README.

The high-resistance style
-------------------------

signoff extracts with Magic's default style at every corner, and its res "high" setting changes only the ngspice
resistor models. ``make core-rc-high`` extracts the core with the kit's high-resistance style (ngspice(hrhc):
metal3 and metal4 +19%, via1 x3.3, via2 and via3 x2.35) by layout/extract_high.tcl, and runs the row at slow
through tb/core_rc_high.toml. It is not part of CI.

The extraction takes about 6 minutes and gives 180,166 resistors on 117,000 nodes, against 21,327 in the default
style. Its result at slow is not recorded yet. A first run, on the first drawing with separate operating points,
was stopped by hand after 16 minutes, because every ``op`` restart costs about 2 minutes on that netlist. With the
array read as one sweep, a run on the finished drawing read the whole array in about 5.5 minutes, but its carries
still took an operating point each and it stopped at the bench's 30-minute limit. The bench now reads the carries
as a sweep too, in rising order of code, with a limit of 150 minutes, and its last run had read 13 of the array's
54 states after 11 CPU minutes, with dynamic gmin stepping at 10 of them, when the session's time ran out. The
sweep of both decks was checked on the first drawing's default-style extraction at tt, outside CI: it read the row
as 1.5885 LSB, against 1.5884 LSB with separate operating points, and took 8 CPU minutes against 5. Until it is
recorded, the high-resistance case rests on the arithmetic of doc/notes/core_layout.rst: the return bus costs at
most 0.018 LSB with the kit's high-resistance metal, and a nodal model of every lead gives -0.003 LSB.