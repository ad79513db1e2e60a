Serial readout on transistors
=============================

The readout bench (tb/readout.spice) runs the trim logic in d_cosim through a full trim and reads trim_sdo after
its kit buffer in the middle of each bit. The real comparator (preamplifier, latch and the bias mirror)
decides between two bench current DACs of kit devices into 1 kOhm and 2 pF. Segment 1's six trial bits steer
one of them, and the other sits 85 units high, so segment 1 balances half a step above code 42 at every corner
and every later segment, which sees code 42 held below the reference, stores 63. The start bit and segment 1's
six bits (101010) are compared with the expected ones, and the run stops after the last of them, at 21.8 us.

The stored code rests on the comparator's decisions, so the deck was checked once at slow with the maximum step
halved to 0.5 ns and reltol at 1e-4, before the latch's equalizer became an lvt device; with the new equalizer the
deck read no wrong bit at tt, slow and fast at the kept settings, and the check was not repeated. The trial codes of segment 1 (32, 48, 40, 44, 42, 43 in both searches),
the stored code and the readout were the same as with the kept settings (default reltol, 1 ns). The comparator
output differed only in the first cycle after enable, which the logic discards. The check took 331 s of
analysis against about 160 s for the kept deck.

With the reference two units higher (balance at 43.5) the deck read code 43 and one wrong bit, so a wrong bit
reaches the figure.
