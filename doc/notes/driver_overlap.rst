Switch driver overlap
=====================

The make-before-break stage is a pair of cross-coupled NOR gates, so a gate can rise only after the other is
below threshold. The first check deck integrated the time both gates were high over the waveform points and read
0 ps on a driver without the cross-feedback, because the short overlap fell between time points. Both-high time
is now taken from the edge crossings as well.

The overlap depends on the load. With 50 fF on each output it is 117 to 264 ps over the corners, but the real
loads are lighter. A switch draws less gate charge than its gate area suggests, because its source sits on the
current source and follows the gate. Driven in the make-before-break order in a biased cell, an LSB switch draws
6.0 to 6.9 fF per swing over the corners, and the drawn core adds 0.9 fF and the analog top's route estimate
10 fF, about 18 fF in all. Into that load the segment driver gave 63 ps at fast.

The LSB drivers now have their own cell, liltrim_driver_lsb, with the NOR stage at 2.7 um PMOS and 0.75 um NMOS
and the inverters of the segment driver, so both kinds leave the clock together (0.455 and 0.464 ns after it at
tt). On a copy of the check deck with a biased LSB cell and 10.9 fF of wire on each gate, its overlap is 150 to
157 ps at tt, 244 to 258 ps at slow, 116 to 119 ps at fast, 155 to 158 ps at ff, 1.62 V, 105 C and 148 to 152 ps
at ss, 1.98 V, -40 C. The aim holds for a route of about 7 to 15 fF, which must be checked once the top is drawn.
The step bench at tt read the same full-scale steps with the new cell, and the 511 to 512 step settled in 2.4 ns
instead of 3.3 ns.

A segment switch draws 11.3 to 13.6 fF of gate charge per swing over the corners. With 1.7 fF of core wire and
the analog top's 15 fF route estimate, that is about 30 fF per gate, and into it the 7 um NOR PMOS of the segment
driver gave 80 to 83 ps at fast. It is now 4 um, with the NMOS left at 2 um so that the falling gate still leads.
tb/digital_check.spice now loads its driver with a biased segment cell and 16.7 fF of wire on each gate, and
reads an overlap of 149 to 156 ps at tt, 235 to 249 ps at slow and 114 to 120 ps at fast, and 152 to 163 ps at
ff, 1.62 V, 105 C and 150 to 154 ps at ss, 1.98 V, -40 C. The lighter NOR gate lets the segment driver leave the
clock slightly earlier, 0.428 ns at tt against the LSB driver's 0.455 ns. At tt the step bench settled the 511 to
512 step in 2.1 ns instead of 2.4 ns, with the same step DNL, and the full-scale steps in 30.4 ns rising and
20.3 ns falling. As for the LSB drivers, the route estimate must be checked once the top is drawn.
