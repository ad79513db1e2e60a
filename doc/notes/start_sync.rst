Trim start lost after test mode rises
=====================================

The logic bench around the model raised test_mode and gave trim_start its rising edge at the same clock, as
the tester's procedure then read. No trim started. The start synchroniser was reset to ones by the
synchronised reset, which releases two clock edges after test_mode rises, so an edge less than three cycles
after the rise looked like a pin already high at release and was ignored. The logic bench reported the first
edge taken three cycles after the rise.

The synchroniser now has no reset and follows trim_start while test_mode is low. An edge given as test_mode
rises is taken, because the chain holds the low level from before, and a pin held high through the reset is
still not taken as a start. The chain is flushed by the three clk cycles of test_mode low that the procedure
asks for after power-up, so the Icarus reset test still finds no unknown output.

The sequencer reads code[9:6] when it takes the edge, three clk cycles after the pin's edge, so the datasheet
asks for code[9:6] to be held from the edge until trim_sdo's trim begins.

Covered by the logic bench cases start_with_mode_rise (edge with the rise, now taken at once), drop_in_search and
drop_in_readout (a held pin does not restart), and the Icarus reset test.
