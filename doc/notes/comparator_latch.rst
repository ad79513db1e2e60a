Comparator latch and simulator tolerance
========================================

The SR latch first hung on the StrongARM outputs directly. Its load then depended on the state it held, and the
offset moved by about 1 mV between strobes. Each side now drives its own kit inverter ahead of the NAND latch.

At ngspice's default reltol, integration error on the latch nodes made the decisions chatter over about 0.4 mV
around the crossing. The comparator bench sets reltol=1e-5, and the offset measurement places the change by
counting the zeros where a record chatters and then settles.

Input pair and offset
---------------------

The latch's lvt input pair was 4/0.5 um (2 um2). A latch-only Monte Carlo at slow (20 seeds, inputs from ideal
sources at 0.85 V) gave 7 mV sigma, which the preamplifier's gain of 16 turned into 0.42 mV at the input, about
as much as the preamplifier's own 0.55 mV. Doubling the preamplifier pair had therefore moved the total only from
1.05 to 1.01 mV. A standard-Vt pair of 8/0.5 um gave 3 mV sigma with its inputs at 0.55 V, but did not regenerate at slow with
its inputs at 0.65 V. The pair is now lvt, 12/1 um (12 um2), and the whole comparator reads 0.67 mV sigma at slow (20 samples,
schematic, `signoff sim signoff/liltrim.toml comparator --corner slow --samples 20`) and 0.76 mV with
`--seed 2`. A DC Monte Carlo of the preamplifier alone gives 0.59 mV, most of it from the input pair.

The latch also shorts its inputs, the preamplifier outputs, from its decision to the end of the strobe (M12,
see the comparator memory note). The NAND that drives M12 hangs on the inverted sides, not on the side nodes, so
it does not load the regenerating nodes.
