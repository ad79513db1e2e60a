Comparator enable and vb
========================

The first whole-circuit run that trimmed segment 8 found the right code (45, where the narrowed unit puts the
crossing near 44.6) but read a 511 to 512 step of 2.5 LSB, and a full scale 13 mV low. The preamplifier gated its
tail by passing vb to the tail units' gates only while enabled and pulling those gates to vdd otherwise. Enabling
the comparator for the trim therefore shared about 5 pC from 4.6 pF of tail gates with vb's 450 pF of unit
gates, pulled vb down about 12 mV, and every unit current in the array recovered with vb's time constant of about
1 us. The trim, which is ratiometric, was unaffected, but the conversion that followed read levels on a slope.

The tail units now keep their gates on vb. A first fix with a series switch alone still moved vb by 1 mV,
because the units went from triode to saturation and their channel charge moved. The tail current is now steered
to vss while the comparator is idle, so the units stay in saturation. With the 200 uA tail of the present
preamplifier and the sink feed, this costs 206 uA in normal mode.
