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
dump buses, and the ladder row. The ladder row carries its node tracks above it and the ladder return bus over
it, and a substrate tap ring surrounds it. The MIM capacitor stands to the right of the row, and the star point
lies at the middle of the row. The Magic bounding box is 717 by 211.9 um (0.152 mm2), and LVS reports
152,022 um2.

The unit sources share one n-well on vdd, which reaches 4 um past the diffusion of the top and bottom rows so that
no unit sits at a well edge. The dummy units at the row ends keep the real units clear of the left and right
edges. Each row has a vdd rail in metal2 and metal3 under its sources, fed from metal4 spines at both ends of the
array, and a vb line in metal1 along its gates. Above each row, a channel carries one metal3 track for each current
source net in that row, and each unit's drain rises to its track in metal2. A track runs only from its net's
outermost unit in that row to the net's trunk. A metal4 trunk per segment, LSB cell and dummy cell comes down from
the channels to the cascode's source in the strip, where the segment's trunk is labelled cs1 to cs15 for the
correction sources. Every channel also holds an n-tap strip, so no p-diffusion lies more than 15 um from a tap.

Each cascode and its switches share an n-well on their own cs net, tied by a tap to the cascode's source, as in
the leaf schematics. The segment cells sit at both ends of the strip at a 9 um pitch. LSB cell j sits above the
ladder nodes m<j> and r<j>, and the dummy cell above r0, so their outputs drop almost straight down to the ladder.

======== ============================================================================
layer    use
======== ============================================================================
metal1   gate bars, vb and vc lines, tap straps, joins of the shunt resistors' lower heads, substrate ring
metal2   source and drain bars inside each unit, drain risers, head stubs and straps of the ladder
metal3   channel tracks, vdd rails, vout and dump buses, ladder node tracks, output taps, return bus
metal4   cs trunks, vdd spines, drops to the ladder, return bus, dump link to the star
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

The script prints every cell's centroid and rms distance before it draws anything, and it stops without writing
the GDS if any centroid is off zero. A unit wired to the wrong segment in ``rows`` therefore fails the build.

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

The 42 ladder resistors (res_high_po_5p73, 5.73 by 25.16 um) stand in one row of 45 slots at a 7 um pitch, from
x = -154 to +154 um. Both ladders take their 21 resistors in the same order (E0B, E0A, S0A, S0B, RR0, S1A, S1B,
RR1 and so on to E5A and E5B), and the two resistors of each position stand side by side, main first at the even
positions and replica first at the odd ones. The row therefore reads main, replica, replica, main, main and so
on (ABBA). A dummy resistor closes the row at each end.

At one pitch, 21 resistors a ladder cannot give both ladders the same centroid. Their slot numbers would have to
add up to the same value, and those of 42 neighbouring slots add up to an odd number. A third dummy therefore splits the pair of S2B (replica at x = -21,
main at x = -7 um), which puts both centroids at x = +0.333 um. The script prints both centroids and stops if
they differ. The ABBA order also alternates which ladder's shunt straddles the other's. The lower heads of the
pair that stands together are joined on a metal1 bar just below the row, and those of the pair that straddles it
on a second bar further down. Each ladder straddles four of its eight shunts.

Every resistor head has a via array. A top head on the return takes a stack of via1, via2 and via3 arrays (64, 52
and 39 cuts) straight into the return bus. A top head on a node takes a 2 um metal2 stub (24 via1 cuts) up to its
node track, on the right half of the head. The lower head of a series resistor (RR) is strapped up to its node
track by a 2 um metal2 strap over the left half of its own body. Both ladders use the same stubs, straps, via
arrays and track widths.

The node tracks are 2 um of metal3 above the row, the main ladder's at 17.8 um above the row's centre line and
the replica's 2.5 um higher, so the replica's stubs and straps are 2.5 um longer. Each ladder's six nodes share
its track. A node's track segment ends at the strap of its upper series resistor, and the next node's segment
begins at the stub on the other half of that resistor's top head, 1.2 um further on.

Every source current lands on its node's track at the stub of that node's shunt resistor (SjA) through a metal4
drop and 16 via3 cuts. The LSB outputs come down in metal2 past the buses, then jog in metal4 to their landing.
The two outputs of an LSB cell jog on two levels 1 um apart, so that neither crosses the other. The dummy cell
lands on the replica's node r0 straight below its switch. The vout bus, which carries the segments and the top
LSB cell's main output, comes down in metal4 at x = 110 um and lands on the main ladder's top node at x = 106.6
um. The top LSB cell's replica output lands on the replica's top node at x = 99.6 um.

=========== =================== =====================
ladder      top node landing    tap
=========== =================== =====================
main        x = 106.6 um        vout, metal3 stub 0.9 um below the track
replica     x = 99.6 um         vref, metal3 stub 0.9 um above the track, on to the MIM top plate
=========== =================== =====================

Each output is sensed through a tap, a 1.6 by 0.9 um metal3 stub that leaves its node track at the landing and
carries no current. The port label sits on the tap, because with resistive extraction the port is where the
label is. The vref tap runs on as a metal3 link above the replica track to x = 171 um, where it rises to metal4 and
comes down onto the MIM capacitor's top plate. The MIM (31.6 by 31.6 um) stands at x = 180 um, level with the row.

Return bus and star point
-------------------------

The ladder return is one bus of metal3 and metal4 stacked, 29.5 um wide and 315 um long, over the whole row, upper and
lower heads included. Every return head's via stack joins both layers, and a via3 array of 639 cuts joins them at
the star. The star point is at the middle of the row (x = 0), at the top edge of
the bus. There a 4 um metal4 link comes down from the dump bus, and a metal3 tab reaches the substrate ring through
a via stack. The vss label sits on the star's metal4.

The substrate ring is a psubdiff strip 0.8 um wide with contacts up to metal1 around the whole row, at least
0.6 um from the resistors. The MIM's bottom plate is tied to the ring's right side. The ring meets the return bus
only at the star, so the dump current, the ring and the MIM's bottom plate join the ladders there and nowhere else. The core
has no other vss connection, so the lead from the star carries the array's whole current at every code.

Ports
-----

Every port is labelled on metal in the top cell.

=================== ======== =============================================
port                layer    where
=================== ======== =============================================
vout                metal3   tap on the main ladder's top node track
vref                metal3   tap on the replica's top node track
go<k>, gd<k>        metal1   gate bars of segment k's switches
gm<j>, ga<j>        metal1   gates of LSB cell j's main and alternate switches
rep_n, dump_n       metal3   trim route lines over the LSB cells
cs1 to cs15         metal4   segment trunks above the strip
vb                  metal2   spine at the array's left end
vc                  metal1   cascode gate line, left end
vdd                 metal4   both vdd spines
vss                 metal4   star point at the middle of the ladder row
=================== ======== =============================================

Wire drops
----------

A drop moves the major carries only if it changes with the code in conversion in a way that the trim comparison
does not see. At each major carry the ladders' current falls by 100 uA (six LSB cells off, one segment on), so
every ohm shared by that current and the output costs 0.13 LSB (1 LSB = 0.781 mV at typical). A drop is static if
it is the same at every code, and trimmed out if trim sees it alike in the segment and the reference. The values
below use metal1 and metal2 at 0.125 ohm/sq, metal3 and metal4 at 0.047 ohm/sq, via1 at 4.5 ohm, and via2 and
via3 at 3.41 ohm a cut, and in the kit's high-resistance variant 0.145, 0.056, 15 and 8 ohm.

===================================== ============ ============ ============== =====================
lead                                  typical      high         class          carry error (LSB)
===================================== ============ ============ ============== =====================
return bus, outer head to star        0.117 ohm    0.140 ohm    code-dependent 0.015, 0.018 at most
star via3 array (639 cuts)            0.005 ohm    0.013 ohm    code-dependent 0.002 at most
return head stack, via1 and via2      0.14 ohm     0.39 ohm     trimmed out    0
node head stub, main                  0.66 ohm     1.43 ohm     static         see below
node head stub, replica               0.82 ohm     1.61 ohm     static         see below
series resistor strap, main           2.36 ohm     3.40 ohm     static         see below
series resistor strap, replica        2.52 ohm     3.58 ohm     static         see below
node track, 2 um metal3               0.024 ohm/um 0.028 ohm/um code-dependent see below
landings and drops                    0.2 ohm      0.5 ohm      static         0
vout and vref taps, MIM link          no current   no current   none           0
dump bus and dump link                not shared   not shared   static         0
===================================== ============ ============ ============== =====================

The bus figure is the resistance of 147 um of 29.5 um wide metal3 and metal4 in parallel (5.0 squares), which
bounds the carry error at 0.015 LSB at typical and 0.018 LSB high. The real share is far smaller, because the
star sits between the two halves of the row. The currents of the lower nodes return on the left half, which the
output's return heads on the right half do not see. A nodal model of both ladders with every lead in the table
(resistors ideal, sources ideal) gives a carry error of -0.0012 LSB from the bus and -0.0019 LSB from all the wiring
at typical, and -0.0015 and -0.0029 LSB high. The same model gives -0.99 LSB for the first drawing's 2 um metal2
return, against the -0.97 LSB that the design review of the architecture (review of the built specification)
gives for that track on the resistive extraction.

The resistive extraction confirms the arithmetic. A DC bench on the core extracted with parasitics "rc" (Magic's
default style, tt, with the bias block, ideal gate levels and no correction current) reads codes 511 and
512 in conversion and the trim comparison of segment 8 against the LSB section and the dummy. The carry error is
the change of (v512 - v511) - (vout - vref in trim) from its value on the schematic (0.802 mV). It comes out
+0.015 LSB on this drawing and -1.45 LSB on the first one. The bench runs outside CI.

The stubs and straps are in series with a resistor of 1.5 or 3 kOhm and carry only its branch current. Those of
both ladders are alike except that the replica's stubs and straps are 2.5 um longer (0.16 ohm, 0.18 high). That
difference is a mismatch of about 1e-4 between the ladders, which shows at the carries as at most 0.004 LSB in the
model. The track segments between a landing and its heads differ between the ladders by up to 14 um (0.33 ohm),
which the model also holds. The landings are in series with current sources, and the taps carry no current.

Results
-------

``signoff run signoff/liltrim_core.toml --only drc,lvs,pex`` passes DRC, LVS and extraction on the drawing above.
The other figures below come from the full run on the first drawing and have not been rerun. The settling figures
come from the extracted layout (capacitance only) with the drivers, bias and correction sources as schematics
(tb/core_step.spice).

======================================== ============================================== =================
check                                    result                                         CPU seconds
======================================== ============================================== =================
Magic build (``make layout``)            build/layout/liltrim_core.gds                  3.1
DRC, KLayout deck and Magic full rules   no violation                                   82
LVS and extraction (``--only lvs,pex``)  255 devices and 65 ports match, 18.0 pF wiring  92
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
(tests/faults/core_unit_swap.patch) wires one unit to its neighbour's segment. LVS catches it (segment 3 has
W = 320 um of unit sources against 280 um in the schematic, and segment 7 has 240 um), and the script's centroid
check now stops the build on it first.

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

The first drawing of the ladder row returned both ladders through one 2 um metal2 track to a star at the row's
right end, took vout from the vout bus through single vias, and landed and sensed main and replica at different
places. Its resistive extraction put the major carries near -1.4 LSB at typical. The row was redrawn as described
above.

Moving the array's well edge 4 um past the bottom row's diffusion needed the switch strip 3 um lower, because the
cascode wells on the cs nets must stay 1.27 um from the array's well.

The main and replica outputs of an LSB cell land in the opposite order to their switches for some cells, so their
jogs would cross on one metal4 level. They now jog on two levels, and the script stops if neither order clears.

The first redraw left the lower heads of the series resistors open, because the test for a strapped head looked
at the whole net name (N0 is not upper case as a string). LVS reported them as nets with a single resistor end.
