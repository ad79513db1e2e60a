Run time of the whole-circuit bench
===================================

The whole-circuit bench took 10 minutes a run alone and up to 19 minutes beside other runs. ngspice's own
accounting (`rusage all`) of a 900 ns run at typical showed where the time goes: 279 s of subcircuit and
parameter expansion, 82 s of netlist parsing and 213 s of transient analysis. The deck expands to about 626,000
lines, because every instance of a kit transistor carries its own copy of the binned models with
instance-dependent parameters. The expansion grows faster than the number of devices: the headroom bench, with
about a third of the lines (187,000), expands in 31 s.

The bench therefore saves devices as well as time points. The correction lines of the fourteen segments that are
not trimmed hold their code for the whole run, so they are driven from the logic's bridges through 1 kOhm
instead of a kit buffer each (about 500 devices fewer), while the six lines of the trimmed segment and the control
lines keep their kit buffers. The conversion codes after the trim are held one or two cycles instead of 300 ns,
which the faster bias lines allow, and the run is 2.3 us instead of 3.3 us.

The transient itself costs about 22 ms an iteration on this circuit, most of it in device evaluation. Halving
the maximum step from 1 ns to 0.5 ns added about 25% to the analysis, and reltol at 1e-4 about 60% more again, so
the convergence record decides which setting the bench keeps.
