Trim start synchroniser
=======================

trim_start passes through a two-stage synchroniser without reset, and the sequencer takes a start three clk
edges after an edge first finds the pin high. The logic first took a start on the rising edge of the
synchronised pin, and the chain followed the pin while test_mode was low, so that an edge given in the same
cycle as the test_mode rise was still seen. Two faults remained with that rule.

The first fault appears when both pins rise in the same cycle but skewed across a clk edge, with trim_start found
at edge N and test_mode at N+1. The synchronised edge then passes while the reset release is still being
synchronised, so the sequencer is in reset when the edge is there and never sees it, and the tester waits for a
start bit that never comes. A pulse shorter than one clk period can also fall between two edges and is then
never seen, and no minimum width was stated.

The second fault appears when trim_start rises in the last one or two cycles of a single-segment trim or of the
readout. The edge is still in the synchroniser when the sequencer goes idle, so it starts another trim. The
logic bench showed a single-segment trim with code 9 on code[9:6] retrimming segment 9 from 32 to 31, and a full
trim starting after the last readout bit, so the codes written back differed from the ones measured.

The start is now a level. The logic starts a trim when the synchronised pin is high, the logic is idle and a
start is armed. A start is armed when the synchronised pin is low and the sample was taken while the logic was
idle, and it is cleared on every cycle of a trim or readout. The arming flip-flop has no reset, so the rules are
as follows.

.. list-table::
   :header-rows: 1

   * - trim_start
     - Result
   * - low at an edge while test_mode is low, then raised before, with or after test_mode
     - taken on the third edge after the later of the two rises
   * - low at the edge that ends a trim or readout, or later, then raised
     - taken on the third edge after the rise
   * - raised during a trim or readout, up to its last cycle, then held or released
     - ignored
   * - held high through test_mode low
     - ignored until the pin has been low at an edge

A flag registered from the idle state marks whether the sample now at the end of the chain was taken while idle.
Without it, the sample taken one edge before a trim ends reaches the end of the chain in the first idle cycle,
and a pin raised in the last cycle would arm and start a trim. With the flag, the sample taken at the edge that
ends the trim is the first that can arm a start. The reset release and the start each still take their own
three edges, so the trim begins on the third edge after the later of the two rises.

The pin must be high for one clk period and 5 ns (55 ns) to be taken, and low for as long to arm the next start.
The margin covers the first flip-flop's setup and hold and the skew between the paths of trim_start and clk.
Taking a shorter pulse would need trim_start as a clock of its own, with its own constraints in the flow, which a
tester that drives the pin for several cycles does not need. The arming flip-flop starts unknown and is set by
the three cycles of test_mode low with trim_start low that the tester's procedure asks for after power-up, so
the Icarus reset test of the synthesised netlist still finds no unknown output. The logic has one flip-flop more
than before (144).

Covered by the logic bench cases start_skew_pin_first, start_skew_mode_first (2 ns either side of one edge),
start_in_reset, short_pulse (55 ns at five phases of the clock), start_late_in_trim_1 to 3 and
start_late_in_readout_1 to 3 (a rise in each of the last three cycles, held and pulsed), start_after_end (a rise
in the first idle cycle is taken), restart_in_search, restart_in_readout, drop_in_search and drop_in_readout, and
by the Icarus reset test. With the edge rule, six of the new cases fail.
