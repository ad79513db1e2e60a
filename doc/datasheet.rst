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
     - a rising edge starts a trim; code[9:6] is latched with it (0 trims all segments, k trims segment k)
   * - trim_sdo
     - out
     - serial readout of the trimmed codes
   * - trim_code[89:0]
     - in
     - static correction codes used in normal mode; segment k takes trim_code[6k-1:6k-6], MSB at 6k-1
   * - ibias
     - in
     - 25 uA drawn out of the pin by the bench bias current sink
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
trim_code, so normal mode never depends on the state of the trim logic.

Trim
----

In test mode a trim compares one segment, alone on the main ladder, with the six LSB cells and a 4.25-unit dummy
on the replica ladder. The reference is 64.0625 LSB, a quarter step above 64 LSB, so each search lands near the
crossing rather than below it. The correction code is preset to 32 and searched from its MSB, six comparisons of
two clk cycles each. Each segment is searched twice, the second time with the comparator inputs exchanged, and the
stored code is the mean of the two with every half rounded up, so the comparator's offset cancels. A segment takes
28 clk cycles and all fifteen take 420.

Tester procedure
----------------

1. Power up vdd with clk running and hold test_mode low for at least three clk cycles, because a part powered up
   in test mode starts with unknown state.
2. Raise test_mode. Set code[9:6] to 0 and give trim_start a rising edge.
3. Watch trim_sdo, which stays low during the trim. About 423 clk cycles after the trim_start edge (three to
   synchronise it and 420 for the fifteen segments) it sends a start bit of 1.
4. Read the 90 code bits on the next 90 rising edges of clk, segment 1 first and MSB first.
5. With test_mode still high, the DAC converts code with the trimmed codes, so the part can be measured trimmed.
6. Write the 90 bits back to trim_code in the order read (segment k at trim_code[6k-1:6k-6], MSB at 6k-1) and
   lower test_mode.

To trim one segment, latch k on code[9:6] with trim_start. The segment is trimmed in 28 cycles and the part
returns to conversion with its new code, without a readout.

Layout
------

The core (unit sources, cascodes and switches of the fifteen segments, the six LSB cells and the dummy, and both
ladders) is drawn by layout/liltrim_core.tcl and measures 717 by 207 um. The LSB row lies in the middle with two
rows of segment units above and two below, and every segment's units are spread about the array's centre so
that a linear gradient cancels in each segment. The main and replica ladder resistors alternate in one row below
the switches, with the replica's 2 pF MIM capacitor and the single vss return at its right end. The picture is
made from the built GDS by layout/plot_core.py (`make layout-image`).

.. image:: images/liltrim_core.png
