Trim error at slow
==================

At slow (ss, 1.62 V, -40 C) the first whole-circuit bench trimmed segment 8 to code 48, and the 511 to 512 step
then read 0.357 LSB high, against 0.3 LSB for segment_trim (schematic). The static trim search of the linearity
bench at the same corner landed within 0.22 LSB.

A trace of the trim showed vout 0.26 mV above vref during trial code 48, with the preamplifier outputs 4.0 mV
apart and the right sign at the strobe, yet the latch read "below" in both input orders. The cause was numerical.
The bench ran with a 1 ns maximum time step at the default reltol, and ngspice's truncation error control let
the latch's regeneration resolve the wrong way. With a 0.5 ns maximum step and nothing else changed, the same
strobe read "above" and the trim landed on code 46 with the step 0.145 LSB off. A 0.25 ns step, or 1 ns with
reltol 1e-4, gave the same code and 0.145 to 0.146 LSB. The comparator alone at slow, with reltol 1e-5 and a
0.5 ns step, resolves 0.045 mV after a 3.4 mV input of the other sign.

The circuit was never at fault. The top bench now runs with the settings that the convergence record in
top_convergence.rst shows to be converged, and segment_trim is judged only on those.
