Core layout
===========

The drawn core (liltrim_core) is built from source by one Magic script, layout/liltrim_core.tcl. It places the
kit's device generators (pfet_01v8, pfet_01v8_lvt, res_high_po_5p73 and cap_mim_m3_1) and draws straight wires
for this core alone. You build it with ``make layout``, which writes build/layout/liltrim_core.gds, and you render
the picture below with ``make layout-image`` (layout/plot_core.py).

.. image:: ../images/liltrim_core.png

Floorplan
---------

From top to bottom the core holds five rows of unit sources, a strip with the cascodes and switches, the vout and
dump buses, and the ladder row with the MIM capacitor and the star point at its right end. The Magic bounding box
is 717 by 206.6 um (0.148 mm2), and LVS reports 148,096 um2.

The unit sources share one n-well on vdd. Each row has a vdd rail in metal2 and metal3 under its sources, fed from
metal4 spines at both ends of the array, and a vb line in metal1 along its gates. Above each row, a channel carries
one metal3 track for each current source net in that row, and each unit's drain rises to its track in metal2. A
metal4 trunk per segment, LSB cell and dummy cell comes down from the channels to the cascode's source in the
strip, where the segment's trunk is labelled cs1 to cs15 for the correction sources. Every channel also holds an
n-tap strip, so no p-diffusion lies more than 15 um from a tap.

Each cascode and its switches share an n-well on their own cs net, tied by a tap to the cascode's source, as in
the leaf schematics. The segment cells sit at both ends of the strip at a 9 um pitch. LSB cell j sits above the
ladder nodes m<j> and r<j>, and the dummy cell above r0, so their outputs drop straight down to the ladder.

======== ============================================================================
layer    use
======== ============================================================================
metal1   gate bars, vb and vc lines, tap straps, stubs from the resistor heads
metal2   source and drain bars inside each unit, drain risers, ladder tracks
metal3   channel tracks, vdd rails, vout and dump buses, rep_n and dump_n lines
metal4   cs trunks, vdd spines, drops to the ladder, vref to the MIM top plate
======== ============================================================================

Unit placement
--------------

The four segment rows hold 27 unit slots each, 22.4 um apart, with a dummy unit at both ends. They take the 105
segment units and three spare dummies. The rows lie 27.5 um apart, so in units of that pitch they sit at +2, +1,
-1 and -2 about the LSB row. Every segment takes one of three row patterns, with (1, 3, 1, 2), (2, 1, 3, 1) or
(3, 0, 2, 2) units in those rows, so its y centroid lies on the LSB row. Its slots in x sum to zero. A linear
gradient in x or y therefore cancels in every segment to the drawing grid (5 nm), and the residual first-order
error is zero for every segment in the table below. The slots were also chosen so that every segment's rms
distance from the array centre lies between 174 and 183 um, which keeps a bowl-shaped error (for example the vdd
rail's drop, fed from both ends) nearly the same in every segment. Trim removes what is left of it between the
segments and the reference.

The LSB row holds 31 slots. The quarter unit of the dummy cell sits in the centre slot, and each LSB cell and the
dummy cell take two mirrored pairs of slots, so their first-order error is zero as well. A dummy unit closes the
row at both ends. The placement is the table ``rows`` in the script. Slots are counted from the centre of each
row, and the centroid is taken over the unit centres (the quarter unit counts a quarter).

===== =========== =========== ================== =========== =========== ============= ===========
cell  row +2      row +1      LSB row            row -1      row -2      centroid (um) rms (um)
===== =========== =========== ================== =========== =========== ============= ===========
1     +9          -9 +0 +13                      +1          -8 -6       0, 0          181
2     -8          -5 -1 +1                       -9          +9 +13      0, 0          179
3     +12         -12 -3 +5                      -8          +0 +6       0, 0          179
4     +1          -8 +4 +6                       +12         -12 -3      0, 0          177
5     +3          +2 +8 +11                      -10         -10 -4      0, 0          177
6     +5          -10 +3 +10                     -12         -1 +5       0, 0          175
7     +4          -13 -2 +12                     +3          -7 +3       0, 0          174
8     -6          -7 -6 +7                       -7          +7 +12      0, 0          177
9     -12 +7      -11                            +0 +2 +6    +8          0, 0          178
10    -10 -9      +9                             -6 +5 +9    +2          0, 0          176
11    -13 +6      -4                             -5 +8 +10   -2          0, 0          177
12    -7 +8 +10                                  -3 +4       -13 +1      0, 0          178
13    -4 -2 +11                                  -4 -1       -11 +11     0, 0          176
14    -11 -1 +2                                  -11 +7      +4 +10      0, 0          179
15    -5 -3 +13                                  -2 +11      -9 -5       0, 0          183
lsb0                          -13 -2 +2 +13                              0, 0          208
lsb1                          -12 -3 +3 +12                              0, 0          196
lsb2                          -11 -4 +4 +11                              0, 0          185
lsb3                          -10 -5 +5 +10                              0, 0          177
lsb4                          -9 -6 +6 +9                                0, 0          171
lsb5                          -8 -7 +7 +8                                0, 0          168
dummy                         -14 -1 +0 +1 +14                           0, 0          216
===== =========== =========== ================== =========== =========== ============= ===========

Ladder row
----------

The 42 ladder resistors (res_high_po_5p73, 5.73 by 25.16 um) stand in one row at a 7 um pitch, the main ladder in
the odd slots and the replica in the even slots, with a dummy resistor at each end whose heads both sit on the
ladder return. Both ladders run in the same order: E0B, E0A, S0A, S0B, RR0, S1A, S1B, RR1 and so on to E5A and
E5B. Each 2R shunt is its two resistors joined at their lower heads. The node tracks run above the row in metal2,
with even and odd nodes on separate tracks for each ladder, and the lower head of a series resistor is strapped up
over its own body in metal3. The LSB outputs and vout come down in metal4 between the resistors.

The MIM capacitor (31.6 by 31.6 um) stands to the right of the row, its top plate on the replica's top node vref
and its bottom plate on the star point.

Star point
----------

The ladder return track (metal2, 2 um wide), the dump bus that collects every dump switch, the MIM's bottom plate
and the core's one substrate tie meet at a single pad at the right end of the ladder row, where vss is labelled.
The core has no other vss connection, so the lead from that pad carries the array's whole current at every code.
Note that the extraction is capacitance only, so the resistance of the return track inside the ladder is not
simulated.

Ports
-----

Every port is labelled on metal in the top cell.

=================== ======== =============================================
port                layer    where
=================== ======== =============================================
vout                metal3   vout bus, left end
vref                metal4   link from the replica's top node to the MIM
go<k>, gd<k>        metal1   gate bars of segment k's switches
gm<j>, ga<j>        metal1   gates of LSB cell j's main and alternate switches
rep_n, dump_n       metal3   trim route lines over the LSB cells
cs1 to cs15         metal4   segment trunks above the strip
vb                  metal2   spine at the array's left end
vc                  metal1   cascode gate line, left end
vdd                 metal4   left vdd spine
vss                 metal2   star point
=================== ======== =============================================

Results
-------

``signoff run signoff/liltrim_core.toml`` passes every check, the planted fault included (4.5 minutes on this
machine, 700 CPU seconds). The settling figures below come from the extracted layout (capacitance only) with the
drivers, bias and correction sources as schematics (tb/core_step.spice), from the same run.

======================================== ============================================== =================
check                                    result                                         CPU seconds
======================================== ============================================== =================
Magic build (``make layout``)            build/layout/liltrim_core.gds                  3.1
DRC, KLayout deck and Magic full rules   no violation                                   83
LVS and extraction (``--only lvs,pex``)  255 devices and 65 ports match, 19.9 pF wiring  31
``signoff extract ... liltrim_core``     match and build/extracted/liltrim_core.spice   43
core_step, one corner                    see below                                      265
======================================== ============================================== =================

====== ============== ==================== ===========
corner full scale (V) 511 to 512 DNL (LSB) settle (ns)
====== ============== ==================== ===========
tt     0.787          -0.13                1.7
slow   0.865          +0.20                5.4
fast   0.705          -0.39                2.6
====== ============== ==================== ===========

The step DNL is untrimmed, with every correction code at 32 and no mismatch. The planted fault
(tests/faults/core_unit_swap.patch) wires one unit to its neighbour's segment, and LVS catches it: segment 3 has
W = 320 um of unit sources against 280 um in the schematic, and segment 7 has 240 um.

Convergence of the settling figure
----------------------------------

The settling time rests on a glitch of a few LSB, so it was run again with the maximum time step halved and
reltol tightened by ten (run.sp of a signoff run, edited, run with ``ngspice -b`` and judged with ``tclsh
tb/step_post.tcl carry``). At ngspice's default reltol of 1e-3 the carry glitch at tt came out 7 LSB deep instead
of 2, and the settling time 2 ns too long. At 1e-4 the figure at slow still moved by 0.9 ns. The bench therefore
runs with reltol 1e-5 and a 1 ns maximum step, which the check at 0.5 ns and 1e-6 leaves unchanged to the 0.05 ns
grid of the check.

======= ============ ======= ===========
corner  maximum step reltol  settle (ns)
======= ============ ======= ===========
slow    1 ns         1e-4    6.30
slow    0.5 ns       1e-5    5.45
slow    1 ns         1e-5    5.40
slow    0.5 ns       1e-6    5.45
tt      1 ns         1e-4    1.80
tt      0.5 ns       1e-5    1.75
======= ============ ======= ===========

Problems met while drawing
--------------------------

The first extraction left every switch drain open: the metal2 drops began 20 nm below the via pads on the switch
drains. They now start at the via's centre.

The dummy cell's dump_n gate column ran up beside the cascode and touched its source strip, which shorted dump_n
to the dummy's cs net. The dummy's switches now sit where the LSB cell's replica and dump switches sit, clear of
the cascode.

Magic's full rules flagged the switches' lower gate pads (0.07 um2 of metal1, under the 0.083 um2 minimum) and the
unit sources far from the row-end taps (latch-up rule, 15 um). The lower pads are now joined by a metal1 bar, and
each channel carries an n-tap strip.
