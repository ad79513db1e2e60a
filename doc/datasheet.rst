Liltrim datasheet
=================

Liltrim is a 10-bit segmented voltage-output DAC hard macro on SKY130 for the laser-driver loop of an optical
transceiver, where it sets the driver's bias and modulation levels. Four MSB bits steer fifteen thermometer
segments of 64 LSB, and six LSB bits steer unit current sources into an R-2R ladder of res_high_po whose top node
is the output (1 kOhm source resistance, 0.8 V full scale at typical, 781 uV LSB). Each segment is built about
8 LSB low and carries a 6-bit correction source of 0.25 LSB steps. In test mode the macro trims every segment
against the LSB section plus one LSB, using a replica ladder and a calibration comparator, and shifts the
correction codes out so that the tester can write them back to static pins.

The bench bias current is fixed, so full scale follows the ladder resistance over corners. Measure the LSB as the
measured full scale divided by 1023.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - code[9:0]
     - in
     - sampled on the rising edge of clk; the output follows one cycle later
   * - clk
     - in
     - 20 MHz update clock, also the trim logic's clock
   * - test_mode
     - in
     - 1 selects trim mode; 0 is normal operation and holds the trim logic in reset
   * - trim_start
     - in
     - a level start: a high level seen while the logic is idle and armed starts a trim three clk edges after
       the later of trim_start and test_mode rises, and code[9:6] is read then (0 trims all segments, k trims
       segment k); see the tester procedure for what is ignored
   * - trim_sdo
     - out
     - serial readout after a full trim: a start bit of 1, then 90 code bits, segment 1 first, MSB first
   * - trim_code[89:0]
     - in
     - static correction codes used in normal mode; segment k takes trim_code[6k-1:6k-6], MSB at 6k-1
   * - ibias
     - in
     - 25 uA drawn out of the pin by the bench bias current sink. The pin sits at 0.333 V at slow, 0.616 V at tt
       and 0.919 V at fast. 0.333 V is also its lowest with each corner's process and passives taken at both ends
       of -40 to 105 C and of 1.62 to 1.98 V, so the sink must hold 25 uA down to 0.33 V; one that needs more,
       such as a cascoded mirror, takes less at slow and lowers full scale (operating points of the bias
       schematic with the bench sink, a run of commit 4ec1977 outside CI)
   * - vout
     - out
     - 0 to 0.8 V at typical, 1 kOhm source resistance, 2 pF load
   * - vdd, vss
     - supply
     - 1.8 V (1.62 to 1.98 V); vss is the single return of both ladders and the dump current

Normal operation
----------------

With test_mode low the decoder steers the segments from code[9:6] and the LSB cells from code[5:0], the
correction sources take trim_code, and the comparator and replica ladder are idle. test_mode alone selects
trim_code, so normal mode never depends on the state of the trim logic. After power-up the output reads low, by up
to 8 LSB for each segment that is on (64 LSB at code 512), until 20 us after vdd reaches 1.62 V, while the gate of
the correction legs comes up (run at 27 C and 1.8 V only).

Trim
----

In test mode a trim compares one segment, alone on the main ladder, with the six LSB cells and a 4.25-unit dummy
on the replica ladder. The reference is 64.0625 LSB, a quarter step above 64 LSB, so each search lands near the
crossing rather than below it. The correction code is preset to 32 and searched from its MSB, six comparisons of
two clk cycles each. Each segment is searched twice, the second time with the comparator inputs exchanged, and the
stored code is the mean of the two with every half rounded up, so the comparator's offset cancels. A segment takes
28 clk cycles and all fifteen take 420.

The correction legs take their gate from a diode of legs of the same geometry, fed from the bias that sets the
unit sources, so a correction step stays a fixed fraction of a unit and a code found at 27 C and 1.8 V holds
over the temperature and supply range.

Tester procedure
----------------

1. Hold the part at 27 C and vdd at 1.8 V. Power up with clk running at 20 MHz and with test_mode and trim_start
   low, and keep both low for at least 20 us (400 clk cycles) after vdd reaches 1.62 V, for any supply ramp from
   10 ns to 100 us; the fastest ramp needs the longest wait. Until then the output reads low (see Normal
   operation) and a trim stores 63 for the segments that it searches first. The wait also gives the three clk
   cycles with test_mode and trim_start low after which the logic's state is known.
2. Set code[9:6] to 0, then raise test_mode and trim_start in either order, in the same cycle or apart. Hold
   code[9:6] until the trim begins, on edge 3 of the count below.
3. Watch trim_sdo, which stays low during the trim. It sends a start bit of 1 on edge 423.
4. Read the 90 code bits on the next 90 clk cycles, one a cycle, segment 1 first and MSB first. trim_sdo
   changes on the rising edge of clk, so sample it on the falling edge. It returns low on edge 514.
5. With test_mode still high, the DAC converts code with the trimmed codes, so the part can be measured trimmed.
6. Write the 90 bits back to trim_code in the order read (segment k at trim_code[6k-1:6k-6], MSB at 6k-1) and
   lower test_mode. From then on the part converts with trim_code, whatever the state of the logic.

The codes found at 27 C and 1.8 V hold over the whole temperature and supply range. In the CI run of commit
e38c1c1, codes found by the model at 27 C and 1.8 V and held left the major carries within 0.217 LSB at tt, slow
and fast at -40 and 105 C and at 1.62 and 1.98 V (held_carry_dnl, extracted core), and every one of 200 model
samples with mismatch trimmed so stayed within 0.5 LSB at slow and 1.62 V at both temperature ends, the worst at
0.441 LSB (held_trim_yield). A trim at another temperature or supply was not run.

The wait of step 1 rests on a power-up from zero at code 512 with tt, ss and ff transistors at 27 C and 1.8 V and
ramps of 10 ns, 10 us, 30 us and 100 us: the output stayed within 0.5 LSB of its level from at most 14.4 us after
vdd reached 1.62 V, with the 10 ns ramp at ss (extracted core, a run of commit a89beca outside CI; note "Power-up
wait before a trim").

Edges are the rising edges of clk, and edge 1 is the first edge that finds test_mode and trim_start both high. An
edge finds a pin high when the pin rose at least 5 ns before it. A rise closer to the edge can be found one edge
later, which delays every event below by one cycle.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 3
     - code[9:6] is read and the trim begins
   * - 31
     - a single-segment trim ends, and the part converts with the segment's new code
   * - 423
     - a full trim ends, and trim_sdo sends its start bit
   * - 424 to 513
     - trim_sdo sends the 90 code bits
   * - 514
     - trim_sdo returns low and the readout ends

A full trim with readout takes 514 clk cycles, 25.7 us. To trim one segment, set k on code[9:6] instead of 0. The
segment is trimmed in 28 cycles and the part returns to conversion with its new code, without a readout. A code
of 0 or 63 in the readout means that the segment's search ran to the end of the correction range, and the part
should be rejected.

trim_start is a level input, sampled on every edge through a two-stage synchroniser. The logic starts a trim when
it finds the pin high while it is idle and a start is armed. A start is armed when an edge finds trim_start low
while test_mode is low or while the logic is idle, and it is disarmed when the trim begins. The logic is idle
from the edge that ends a trim or a readout (edge 31 or 514) until the next trim begins, and while test_mode is
low. One rise of the pin therefore gives at most one trim, however long the pin is held high.

.. list-table::
   :header-rows: 1

   * - trim_start
     - Result
   * - low while test_mode is low, then raised before test_mode, with it or after it
     - A trim begins on edge 3.
   * - low at edge 31 (single segment) or 514 (full trim) or later, then raised
     - A new trim begins on edge 3, counted from the first edge that finds the pin high again.
   * - raised while a trim or readout runs, up to its last cycle
     - Ignored, whether the pin is released or held high past the end.
   * - held high from before test_mode fell until after it rose again
     - Ignored. Lower the pin for at least 55 ns and raise it again.
   * - high for less than 55 ns, or low for less than 55 ns between two trims
     - Can be missed. A pulse that spans no edge is never seen.

The pin must be high for at least 55 ns (one clk period and 5 ns) to be taken, and low for at least as long to arm
the next start. The 5 ns cover the setup and hold time of the synchroniser's first flip-flop and the skew between
the paths of trim_start and clk to it. If trim_start is held high from power-up, against step 1, whether a trim
starts when test_mode rises is unknown.

The logic bench (tests/logic) runs each of the following cases around the model, and the Icarus reset test
runs the synthesised netlist from power-up:

.. list-table::
   :header-rows: 1

   * - Misuse
     - What the tester sees
   * - trim_start raised again during a trim
     - The rise is ignored and not kept for later. The trim and its readout run to the end unchanged, and no trim
       follows while the pin stays high.
   * - trim_start raised in one of the last three cycles of a single-segment trim, held high or pulsed for 55 ns
     - The rise is ignored. No second trim starts, the stored codes do not change and trim_sdo stays low.
   * - trim_start raised again during the readout, including its last three cycles
     - The rise is ignored and the readout is intact. No trim starts after it, and a later rise with the pin low
       at edge 514 or after starts a new trim.
   * - test_mode dropped during a trim
     - trim, swap and trim_sdo fall at once and the correction sources take trim_code. Every stored code returns
       to 32. A trim_start held high through the reset starts nothing when test_mode rises again.
   * - test_mode dropped during the readout
     - trim_sdo falls at once and the readout stops; the codes are lost and the trim must be run again.
   * - trim_start and test_mode raised 2 ns either side of one edge, in either order
     - The trim begins on the third edge after the later of the two rises.
   * - a segment so far off that its search runs out of range
     - The search stops at 0 or 63 and never wraps. The readout shows 0 or 63 for that segment.
   * - power-up with test_mode already high
     - The state is unknown until test_mode has been low for three clk cycles with trim_start low, after which
       every output is known and the logic runs a trim normally. A trim started before the wait of step 1 has
       passed stores wrong codes.

Performance
-----------

Every figure below comes from the CI run of commit e38c1c1 (``bash .ci/run`` on a clean clone, 19.8 minutes on eight
cores) unless its row names another run. The corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high)
and fast (ff, 1.98 V, 105 C, passives low), and a row that names other temperatures or supplies runs at each of
them. "Extracted" means the drawn core extracted by Magic (capacitance only) with every other block as its
schematic, and "extracted rc" the same core extracted with its wiring's resistance; "model" means the real-number
model with its parameters from that run's transistor benches. Where a row runs with mismatch, the range over its
samples is given.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 14 14 16 12

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
     - Status
   * - carry_dnl, trimmed major-carry \|DNL\|, no mismatch
     - 0.5 LSB
     - 0.134
     - 0.082
     - 0.165
     - extracted rc, model codes
     - met
   * - carry_dnl, trimmed major-carry \|DNL\| (3 seeds)
     - 0.5 LSB
     - 0.137 to 0.219
     - 0.130 to 0.280
     - 0.124 to 0.155
     - extracted, model codes
     - met
   * - held_carry_dnl, trimmed at 27 C and 1.8 V, held at -40 C and 105 C and at 1.62 V and 1.98 V
     - 0.5 LSB
     - 0.138 to 0.203
     - 0.134 to 0.196
     - 0.153 to 0.217
     - extracted, model codes
     - met
   * - model_agreement (3 seeds)
     - 0.15 LSB
     - 0.005 to 0.058
     - 0.002 to 0.006
     - 0.004 to 0.005
     - model against extracted
     - met
   * - untrimmed_dnl (3 seeds)
     - reported
     - 0.371 to 0.558
     - 0.396 to 0.699
     - 0.282 to 0.449
     - extracted
     - reported
   * - sfdr, 605.5 kHz (3 seeds)
     - 66 dB, stretch
     - 74.0 to 76.6
     - 76.4 to 76.7
     - 72.9 to 76.9
     - model, static transfer
     - met
   * - segment_trim; the bench weakens bit 5 of segment 8's correction source to 0.605 of its mobility, so that
       its code lies about 12 steps above 32 (44 at each corner)
     - 0.3 LSB
     - 0.046
     - 0.004
     - 0.085
     - whole circuit, extracted; as built, segment 8 trims near 32: codes 32, 31 and 32, trim error 0.113, 0.097
       and 0.072 LSB (the bench without the weakening, a run of commit 4ec1977 outside CI)
     - met
   * - function_typical (3 seeds), with segment 8 weakened as in segment_trim
     - 0.5 LSB
     - 0.051 to 0.081
     -
     -
     - whole circuit, extracted; as built, codes 32, 30 and 32 and 0.024 to 0.106 LSB (the run of segment_trim)
     - met
   * - function, with segment 8 weakened as in segment_trim
     - 0.5 LSB
     - 0.046
     - 0.004
     - 0.085
     - whole circuit, extracted; as built, 0.113, 0.097 and 0.072 LSB (the run of segment_trim)
     - met
   * - model_codes, stored codes of segment 8, model against logic, with segment 8 weakened as in segment_trim
     - 1 step
     - 0 (44)
     - 0 (44)
     - 0 (44)
     - whole circuit, extracted, and model on the same netlist; as built, the logic stores 32, 31 and 32 and the
       model 31, 31 and 32 (the run of segment_trim)
     - met
   * - comparator_offset, sigma of 20 seeds
     - 1.2 mV
     -
     - 0.531 mV
     -
     - schematic
     - met
   * - trim_yield, 200 samples at -40 C and at 105 C
     - 0.95
     -
     - 1.00 and 1.00
     -
     - model, leaf schematics
     - met
   * - held_trim_yield, trimmed at 27 C and 1.8 V, 200 samples at -40 C and at 105 C
     - 0.95
     -
     - 1.00 and 1.00
     -
     - model, leaf schematics
     - met
   * - settling, 511 to 512
     - 40 ns
     - 1.9
     - 2.8
     - 2.4
     - extracted
     - met
   * - top_segment_current, -40 C and 105 C
     - 0.15 LSB
     -
     - 0.016 and 0.038
     -
     - leaf schematics
     - met
   * - power
     - 4.5 mW
     - 3.91 mW
     -
     -
     - analog top, extracted core
     - met
   * - logic_bench, failed cases
     - 0
     - 0 of 29
     -
     -
     - RTL around the model
     - met
   * - logic_reset, unknown outputs
     - 0
     - 0
     -
     -
     - synthesised netlist, Icarus
     - met
   * - flow_route, flow_setup, flow_hold, flow_derate
     - 0, 0 ns, 0 ns, 5%
     - 0, 13.595 ns, 0.144 ns, 5%
     -
     -
     - routed logic, slow and fast timing
     - met
   * - full_rise_settling, 0 to 1023
     - 40 ns
     - 29.9
     - 38.4
     - 26.9
     - extracted
     - met
   * - full_fall_settling, 1023 to 0
     - 40 ns
     - 21.3
     - 24.6
     - 18.8
     - extracted
     - met
   * - comparator_memory
     - 0.02 mV
     - 0.0045
     - 0.0041
     - 0.0156
     - schematic
     - met
   * - preamp_gain, -40 C and 105 C
     - 12
     - 19.9 and 16.1
     - 21.7 and 17.4
     - 17.7 and 14.3
     - schematic
     - met
   * - preamp_tau, -40 C and 105 C
     - 7 ns
     - 5.50 and 5.90
     - 5.42 and 6.28
     - 4.74 and 5.13
     - schematic
     - met
   * - comparator_noise with the ladders' source, -40 C and 105 C, estimate from .noise
     - 50 uV
     - 31.9 and 43.2
     - 32.7 and 42.7
     - 32.9 and 44.7
     - schematic
     - met
   * - corr_step_min, corr_step_max
     - 0.8 to 1.2 steps
     - 0.9998 to 1.0003
     - 0.9996 to 1.0001
     - 0.9997 to 1.0003
     - schematic
     - met
   * - serial_readout, wrong bits
     - 0
     - 0
     - 0
     - 0
     - logic in d_cosim, comparator schematic
     - met

The power row holds the analog macro. The trim logic adds 0.29 mW at typical, read from the routed design
with every input toggling 0.1 times a clock cycle (OpenROAD's report_power), so the macro with its logic takes
about 4.20 mW. In normal mode the logic is held in reset and takes less.

The whole-circuit bench runs at 0.5 ns and reltol 1e-4 at the slow corner and at 1 ns and ngspice's default
reltol elsewhere, the settings that a further halving of the step and a tenfold tighter reltol leave unchanged in
every decision (doc/notes/top_convergence.rst).

The full-scale rise settles within 40 ns at the three corners but not at two crossings outside CI, ff at 105 C
with the passives high, where it takes 57.4 ns at 1.62 V and 40.9 ns at 1.98 V (doc/crossings.rst).

Curves
------

Each curve is drawn by doc/plot_figures.tcl (``make plots``) from the run folders of the CI run of commit e38c1c1.

.. image:: images/carry_dnl.png

Trimmed and untrimmed major-carry DNL at each corner, first seed, extracted core with the model's trim codes.

.. image:: images/yield_histogram.png

Worst trimmed carry \|DNL\| of each of the 400 model samples of trim_yield (doc/notes/die_yield.rst).

.. image:: images/comparator_ramp.png

Comparator decisions on the slow ramps up and down at tt without mismatch, schematic.

.. image:: images/step_carry.png

The 511 to 512 step at each corner through the clocked path into 2 pF, extracted core. At slow the output
overshoots its final level by 0.27 LSB about 5 ns after the clock edge and stays within the 0.5 LSB band from
2.8 ns on; the step bench run alone at slow on commit 4ec1977, outside CI, read the same 2.8 ns and 0.27 LSB.

.. image:: images/step_full.png

The 0 to 1023 step against the level reached after an 8 us hold, extracted core.

.. image:: images/spectrum.png

Spectrum of the trimmed model's static transfer for a full-scale 605.5 kHz sine, 31 cycles in 1024 samples at
20 MS/s, tt first seed.

Model
-----

model/liltrim_model.sv is a real-number SystemVerilog model of the macro for the loop's system simulation. It
holds the trim logic RTL itself, so the codes that it gives are the logic's, both input orders and the rounding
included. Its output is the superposition of the sources on the main ladder: each segment's current with its
correction source's six bit currents, each LSB cell's current through its ladder transfer, and the dummy's on
the replica in trim. Every source current is a straight line in vout, so the output is solved in closed form.
The comparator decides on the difference of the two ladder levels less its offset, plus a Gaussian noise drawn
for every decision. The model has no settling: a level is final one clk cycle after the code changes.

The model reads its parameters from a file named by the plusarg +liltrim_params. The benches write that file
from transistor simulations made in the same run, at the same corner and mismatch seed:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Linearity bench (core extracted)
     - Yield bench (leaf schematics)
   * - segment currents and their slope in vout
     - main-ladder level of each segment alone, then lifted to its carry by a test current
     - each segment into its own source at the trim level and at its carry level
   * - correction bit currents
     - current of each correction source into its cs port, one bit at a time
     - each correction source into a source at its segment's cs potential
   * - LSB and dummy currents, ladder transfers
     - levels of each cell on both ladders; the main ladder's output resistance by a test current, its inner
       transfers at their design ratio to it
     - each cell into its own source; both ladders by a test current into each node
   * - comparator offset
     - input difference at which the preamplifier's outputs balance, at this seed (the latch's own offset is
       left out)
     - the same
   * - comparator noise
     - .noise of the preamplifier and latch with 1 kOhm kit resistors and the 2 pF MIM at the inputs, from
       100 kHz up, referred by the gain; an estimate, because ngspice has no periodic noise analysis
     - the same
   * - correction transfer of each segment
     - the segment's own levels at codes 0 and 63 over its correction current
     - the nominal ladder's top-node transfer
   * - what each ladder's current puts under the other in trim
     - vref with each segment on, and vout with the reference loaded
     - none, since the bench ladders share no wiring

model_agreement holds the model's carry DNL to the extracted core's, with the same trim codes, within 0.15 LSB.
The SFDR row uses the trimmed model's static transfer, so it holds the static nonlinearity only.

Layout
------

The core (unit sources, cascodes and switches of the fifteen segments, the six LSB cells and the dummy, and both
ladders) is drawn by layout/liltrim_core.tcl and measures 717 by 212 um. The LSB row lies in the middle with two
rows of segment units above and two below, and every segment's units are spread about the array's centre so
that a linear gradient cancels in each segment. The main and replica ladder resistors are interleaved in an ABBA
order in one row below the switches. Both ladders return through a stacked metal3 and metal4 bus to a single vss
star at the middle of the row, where the dump bus, the substrate ring and the replica's 2 pF MIM capacitor meet it,
and vout and vref are sensed through taps that carry no current. The picture is
made from the built GDS by layout/plot_core.py (``make layout-image``).

.. image:: images/liltrim_core.png
