Design review
=============

The plan was reviewed against the requirements and the plan alone, by working concrete cases through it. A second
reading of the plan added cases 10 to 13. Nothing was simulated in either review. Cases 14 to 21 come from the
review of the first cut, which read its netlists, benches and pending list, a CI run of it and a trace of the trim
at slow. Cases 28 to 43 come from the review of the built specification, which extracted the drawn core with its
wiring's resistance, ran DC carries and trims on it, solved that network against the linearity bench's method and
ran tester sequences against the logic in Icarus. Case 44 comes from a trim held over temperature, case 45 from runs
of the circuit as built, and case 46 from a power-up from zero. The table keeps each failing case, its severity, the
fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Segment 8 balanced at code 31.96 with no mismatch. A binary search lands on the code below the crossing, so
       both searches give 31 and the segment is left 0.24 LSB low; with the 0.05 LSB step error at the 31 to 32
       carry and 0.02 LSB of settling it misses the 0.3 LSB segment_trim limit.
     - blocks segment_trim
     - The dummy puts the reference above 64 LSB so that each search lands near the crossing. Case 12 changed the
       amount from half a step to a quarter step.
     - segment_trim at every corner; logic test case balance_0p95_step
   * - 2
     - A trim of all fifteen segments with readout before conversion takes about 520 cycles of the whole circuit,
       far past a bench's run time.
     - blocks three rows
     - trim_start latches code[9:6]; 0 trims every segment, k trims segment k alone and returns to conversion.
       The top bench trims segment 8 alone.
     - top bench; logic test case single_segment_8
   * - 3
     - The CPU table of the plan undercounted the runs and left out the planted faults.
     - costs margin
     - Each bench's CPU time is measured and recorded in the README.
     - CI wall time in the README
   * - 4
     - With a fixed bench bias current the full scale follows the ladder resistance (0.71 to 0.95 V), so a fixed
       781 uV LSB reads DNL up to 19% high, and the trim common mode leaves the comparator's tested range.
     - minor
     - Every bench takes its LSB from the measured full scale. The comparator bench drives its inputs through kit
       resistors from the trim currents.
     - tests of dac::lsb; comparator bench at slow
   * - 5
     - Fast, res low, 105 C, code 959: a switch n-well on the switch's common node would forward-bias the off
       switch's drain by 0.45 V and leak about 0.15 LSB from vout.
     - costs margin
     - Switch n-wells sit on the cascode source; the switch is sized for its drop with the body effect, cold.
     - headroom bench (segment current at full scale); crossing run fast and hot, not yet made
   * - 6
     - Every nominal segment lands at the correction source's own 31 to 32 carry, where small units give a large
       random and corner-dependent step error.
     - costs margin
     - Unit sources of 200 um2; bits 4 to 0 divided from one unit by an M-2M ladder. The ladder does not split
       exactly in the kit's model, and a single unit for bit 5 left the 31 to 32 step at 1.5 to 2.1 steps, so
       bit 5 is built as two of the ladder's top legs (see the note on the correction step).
     - linearity bench prints corr_step32_steps
   * - 7
     - The yield budget was a per-carry sum, but a die passes only if all fifteen carries pass and the ladder
       mismatch is shared by them.
     - blocks trim_yield
     - The budget is a die-level sum with the recomputed terms.
     - trim_yield, not built yet (pending)
   * - 8
     - The first trial of a search steps the correction by 8 LSB; with a slow preamplifier the residue at the
       strobe is over the settling allowance.
     - costs margin
     - The code is preset to 32 in the overhead cycles and the preamplifier's time constant is at most 7 ns.
     - segment_trim at slow; comparator time constant 6.4 ns at slow (schematic)
   * - 9
     - A part powered up in test mode starts with unknown state, which the Icarus reset test from reset cannot see.
     - minor
     - The datasheet procedure holds test_mode low for three clk cycles after power-up; normal mode uses trim_code
       selected by test_mode alone.
     - logic test case unknown_start
   * - 10
     - A dead comparator (output stuck) gives codes 63 and 0, whose mean rounds to 32, exactly the nominal answer,
       so segment_trim and both function rows would pass without any trim.
     - blocks segment_trim
     - The top bench weakens bit 5 of segment 8's correction source so that its correct code lies about 12 steps
       from 32. It first narrowed a unit source of segment 8, which names no device once the core is extracted
       (case 18).
     - top bench (segment8_code printed)
   * - 11
     - The array's ground lead carries the ladders' current, which falls by 100 uA at each carry while the dump
       current rises. Each ohm of lead outside the macro moves every carry by 0.13 LSB, common to both comparator
       inputs, so trim cannot remove it.
     - costs margin
     - The dump current returns at the same point as both ladders (the core's vss), so the shared lead carries
       the same current at every code.
     - core netlist; extracted core, not drawn yet
   * - 12
     - With the half-step reference and a comparator offset near an odd multiple of half a step, the mean of the
       two searches can land 0.96 step (0.24 LSB) away, which breaks the 0.3 LSB segment_trim budget.
     - blocks segment_trim
     - The dummy is 4.25 units (reference 64.0625 LSB) and every half rounds up. A sweep of need and offset gives a
       worst error of 0.75 step, against 1.0 step before.
     - logic test tie cases; segment_trim
   * - 13
     - No rule tied the segment order on trim_code to the readout, so a tester writing back in arrival order could
       reverse the segments in normal mode while segment 8 still read back correctly.
     - minor
     - Segment k uses trim_code[6k-1:6k-6], MSB at 6k-1, in the logic and the analog top alike.
     - logic test case full_trim_readout (read out, write back, compare every segment)
   * - 14
     - Trim at slow on the whole circuit with a 1 ns maximum step: trial 48 puts vout 0.26 mV above vref and the
       preamplifier outputs 4.0 mV apart with the right sign, yet the latch reads "below" in both input orders, and
       segment_trim reads 0.357 LSB. A 0.5 ns step with nothing else changed reads "above" and lands within
       0.145 LSB. A sign-off figure rested on integration error.
     - blocks segment_trim
     - The top bench's settings are kept only after a run with half the maximum step and a tenth of reltol has
       changed no decision, trimmed code or figure by more than a tenth of its margin. The deliberate offset of
       segment 8 leaves every crossing at least 0.19 step from a trial code, and the bench prints the trace of
       every trial. The comparator bench and the step benches carry their own records.
     - top bench at every corner; doc/notes/top_convergence.rst; doc/notes/comparator_convergence.rst
   * - 15
     - The cascode bias vc is a 10 kOhm node and recovers over a few hundred ns; after seven segments switch
       together the output is 0.45 LSB off from 50 to 400 ns, and vb recovers over about 1 us. Only the 511 to
       512 carry was held to 40 ns.
     - costs margin
     - vc is a 2.5 kOhm node with 20 pF, and vb is driven by a low-impedance copy of the reference diode at
       800 uA, which recovers in about 60 ns. The step bench holds 0 to 1023 and 1023 to 0 to 0.5 LSB in 40 ns,
       judged against the level settled after an 8 us hold. The rise still misses at slow (58.4 ns) after three
       recorded attempts and stays pending.
     - step bench rows full_rise_settling and full_fall_settling; doc/notes/vc_kick.rst
   * - 16
     - Preamplifier at ff, 1.62 V, 105 C, res high: the input pair keeps 0.15 V from source to drain and the gain
       falls to 8.1; the noise estimate is 58 to 113 uV against the 50 uV of the yield budget, and the offset sigma
       of 1.01 mV from one set of 20 seeds is close to the 1.2 mV row.
     - blocks trim_yield
     - An hvt pair on a 200 uA tail with 11.5 kOhm loads and an NMOS sink on each output, and a latch pair of
       12/1 um. Gain 14.3 to 21.7, time constant 3.9 to 5.8 ns and a noise estimate of 29 to 49 uV over the
       corners, gain of at least 17 at the crossings, and an offset sigma of 0.67 and 0.76 mV at slow from two
       sets of 20 seeds.
     - preamp bench rows preamp_gain, preamp_tau and comparator_noise; comparator_offset; doc/crossings.rst
   * - 17
     - The comparator bench ramped one way only, so a memory of the last decision was folded into each sample's
       offset and never seen. A memory of 0.065 mV at slow reads a trial 0.3 step below the crossing wrongly in
       both orders.
     - costs margin
     - The bench ramps up and down and applies small inputs after 50 mV of the other sign. A switch shorts the
       preamplifier outputs from the decision to the end of the strobe, which cut the memory after a 50 mV input
       from 0.33 to 0.011 mV at slow.
     - comparator bench row comparator_memory (0.02 mV) at every corner; doc/notes/comparator_memory.rst
   * - 18
     - The correction step at the landing code was 0.62 to 1.08 steps over the corners against a 0.2 step
       allowance, because the M-2M ladder does not halve exactly in the kit's model.
     - costs margin
     - The correction source is 63 identical legs of a quarter LSB, bit k being 2^k legs, so every step of codes
       28 to 40 lies within 0.9996 to 1.0005 steps at every corner.
     - corr_step bench rows corr_step_min and corr_step_max; doc/notes/corr_step.rst
   * - 19
     - One CI run took 31 to 35 minutes (214 CPU minutes) before any layout, and the whole-circuit bench took 10
       to 19 minutes a run. Of a run of the whole circuit, about six minutes go to ngspice's expansion of the
       kit's device subcircuits, which grows faster than the number of devices.
     - costs margin
     - The top bench reads its levels after one or two cycles instead of 300 ns, and drives the correction
       lines that hold their code through 1 kOhm instead of kit buffers, about 500 devices fewer. The CPU time
       of every bench is recorded in the README.
     - CI run time in the README
   * - 20
     - Once the core is drawn, its devices are renumbered, so the top bench's narrowed unit and the headroom
       bench's probe of segment 15's switch current name nothing: the run is voided, or a dead comparator passes
       again.
     - blocks four rows
     - The deliberate offset moved to bit 5 of segment 8's correction source, which stays a schematic, and the
       headroom bench builds its array from the leaf cells.
     - top bench (segment8_code printed); top_segment_current; fault vc_diode_wide
   * - 21
     - The README's set-up asked for an apt-get line before make test.
     - minor
     - The set-up is make and make test; .ci/run installs the packages.
     - README
   * - 22
     - A yield sample built like the linearity bench, from operating points of the whole array, costs 15 to 30
       CPU seconds, so the 400 samples of trim_yield would take 100 to 200 CPU minutes and CI about 380.
     - costs margin
     - Each sample reads every leaf cell into its own bench source in one DC sweep, reads the comparator in a
       small deck of its own, and trims with the model: 7.0 to 8.9 CPU seconds a sample.
     - yield bench, 400 samples at 8 s each in the CI run of commit b0b9b91 (CPU table in the README);
       doc/notes/yield_sample.rst
   * - 23
     - carry_dnl on the model's codes is judged on nine dice, and every one must pass. At a die yield of 98% a
       fixed set of seeds fails about one time in six, and a yield bench that prints only pass or fail may show
       no sign of mismatch where all 200 samples pass.
     - blocks carry_dnl
     - The comparator was redesigned for its noise target (case 16), and the yield bench takes the comparator's
       noise with the 1 kOhm of each ladder at its inputs. Every sample prints its worst trimmed carry |DNL|,
       so the spread of the 400 samples shows the margin to 0.5 LSB.
     - trim_yield and its worst_carry_dnl_lsb spread (at most 0.430 LSB of 400 samples) and carry_dnl (nine
       dice, 0.128 to 0.293 LSB) in the CI run of commit b0b9b91; doc/notes/die_yield.rst
   * - 24
     - The tester raises test_mode and gives trim_start its edge in the same clock cycle, as the procedure read.
       The start synchroniser was held at ones until the synchronised reset released, two edges later, so the
       edge was taken for a pin already high and no trim started.
     - blocks the procedure
     - The synchroniser has no reset and follows the pin while test_mode is low, so that edge is taken and a pin
       held high through the reset still is not.
     - logic bench cases start_with_mode_rise, drop_in_search and drop_in_readout; Icarus reset test;
       doc/notes/start_sync.rst
   * - 25
     - With the core extracted, only the products of a source's current and its ladder transfer reach the
       ports, so a model that took the ladder's inner resistors at their design values would read every LSB cell
       and the dummy wrongly on the replica by the main and replica ladders' mismatch.
     - costs margin
     - The linearity bench takes the main ladder's inner transfers at their design ratio to its measured output
       resistance, so an inner resistor error shows in the LSB current, and derives the replica's transfers
       from the same cells' readings on it. The model then reproduces every reading it was given.
     - model_agreement at every corner and sample, 0.024 to 0.039 LSB in the CI run of commit b0b9b91
   * - 26
     - ff, 1.62 V, 105 C with the passives high: the preamplifier outputs sit at 0.86 V and the latch's 4 um
       equalizer is at threshold (5.2 kOhm, 13 kOhm at slow), so the preamplifier keeps a gain of 3 to 8 while
       shorted and carries 0.021 mV of a large trial into the next strobe. comparator_memory reads 0.0248 mV.
     - costs margin
     - The equalizer is an lvt NMOS of 8/0.15 um: 0.0054 mV at that crossing, 0.0042 mV at slow.
     - comparator_memory at every corner; crossings run outside CI (doc/crossings.rst);
       doc/notes/comparator_memory.rst
   * - 27
     - A switch's gate charge is lighter than its area suggests, because its source follows the gate: with wire an
       LSB switch gate is about 18 fF and a segment switch gate about 30 fF, not the 50 fF of the check deck. Into
       18 fF the driver's make-before-break overlap was 63 ps at fast, and into 30 fF 80 ps, under the 100 ps aim.
     - minor
     - The LSB cells have their own driver, sized for 18 fF (116 to 258 ps), and the segment driver's NOR stage
       is sized for 30 fF (114 to 249 ps).
     - tb/digital_check.spice with a biased segment cell as the load, and a copy with an LSB cell, run outside
       CI; doc/notes/driver_overlap.rst
   * - 28
     - The core's ladder heads returned through one 2 um metal2 track to a star at the row's end, 5 to 7 Ohm for
       each head. In conversion the ladders' current falls by 100 uA at every major carry, while in trim both
       ladders return on the same track and the drop cancels at the comparator. On Magic's resistive extraction
       the carry step read -0.30 mV where the capacitance-only netlist reads +0.80 mV, a carry DNL near -1.4 LSB.
     - blocks carry_dnl on silicon
     - The return is a stacked metal3 and metal4 bus with the star at the middle of the row, via arrays alike in
       both ladders under every head, and the dump bus and the MIM's bottom plate meet it at the star alone.
     - carry_dnl on liltrim_core_rc.toml at tt, slow and fast (CI run of commit b1e7265); its planted fault first_ladder_row;
       doc/notes/core_layout.rst
   * - 29
     - vout was tapped through single vias and 11 um of 0.6 um metal4 that only the top LSB cell's 25 uA used in
       conversion, while in trim that cell lands on the replica: 0.28 mV, -0.36 LSB at typical.
     - blocks carry_dnl on silicon
     - vout and vref are sensed through taps that carry no current, and every source lands on its node's track.
     - carry_dnl on liltrim_core_rc.toml (CI run of commit b1e7265)
   * - 30
     - Main and replica node tracks were 0.5 um metal2 with landings and sense points at different places, and the
       replica's stubs were longer: about -0.15 LSB between the ladders.
     - costs margin
     - The ladders are interleaved in an ABBA order with 2 um node tracks, the same landings, taps and stubs, and
       via arrays at every head.
     - carry_dnl on liltrim_core_rc.toml (CI run of commit b1e7265); doc/notes/core_layout.rst
   * - 31
     - The sign-off extracted the core with capacitance only, so no drop on a wire that carries a code-dependent
       current reached a figure.
     - blocks the sign-off's meaning
     - liltrim_core_rc.toml extracts the core with parasitics "rc" and holds carry_dnl there at three corners. The
       transient benches keep the capacitance-only extraction, because the resistive one makes them far too slow.
     - liltrim_core_rc.toml (CI run of commit b1e7265)
   * - 32
     - The linearity bench read every segment with the replica idle and the reference with the main ladder idle, so
       the model had no term for one ladder's current lifting the other's output. On the first drawing the loaded
       replica lifts vout by 1.07 mV and segment 8 lifts vref by 0.21 mV, and the bench's method read -0.3 to -0.4
       LSB where the logic's trim on the same netlist gives -1.4.
     - blocks carry_dnl on silicon
     - The bench reads vref in every segment's operating point and vout with the reference loaded, and the model
       carries both cross terms. The row reads -1.59 LSB on the first drawing at tt (doc/notes/core_rc.rst), and
       that drawing's ladder row is the planted fault of the configuration.
     - carry_dnl and the fault first_ladder_row on liltrim_core_rc.toml (CI run of commit b1e7265); tests/model.test
   * - 33
     - The test current that gives the ladder's output resistance enters at the vout port, so once the port is a
       current-free tap it reads the tap too, and the model multiplied every correction bit by it.
     - costs margin
     - Each segment's correction transfer comes from its own readings at codes 0 and 63.
     - carry_dnl on both extractions; model_agreement (CI run of commit b1e7265)
   * - 34
     - In a configuration that lists only the core, the bench's decks held no bias, correction source or comparator,
       and as written a corner cost two sessions of about 135 operating points.
     - costs CI margin
     - The carry mode includes those schematics itself, leaves out the untrimmed carries and the slopes, and spends
       54 operating points and 33 for the carries a corner, against 117 and 33 in the macro's configuration.
     - CPU table in the README
   * - 35
     - The sign-off extracts with Magic's default style at every corner, so the slow corner never sees the kit's
       high-resistance metal and vias (metal3 and metal4 +19%, via1 x3.3, via2 and via3 x2.35).
     - costs margin
     - The layout note gives the wire arithmetic at the high values, and make core-rc-high extracts with the kit's
       high-resistance style and reruns the row at slow.
     - doc/notes/core_layout.rst; the make target's result is not recorded yet and stands on the pending list
       (doc/notes/core_rc.rst)
   * - 36
     - trim_start raised with test_mode and skewed across a clk edge was lost in the synchroniser while the logic
       was still in reset, and a pulse shorter than one clk period was never seen.
     - blocks the tester's procedure
     - trim_start is a level: a high level seen while the logic is idle and armed starts a trim. The datasheet
       states a minimum pulse of one clk period plus 5 ns.
     - logic bench cases start_skew_pin_first, start_skew_mode_first, start_in_reset and short_pulse
   * - 37
     - A trim_start edge given in the last cycles of a single-segment trim or of the readout was still in the
       synchroniser when the logic went idle and started another trim.
     - blocks the tester's procedure
     - Every start disarms the logic, which re-arms only on a low level sampled after the trim or readout ended.
     - logic bench cases start_late_in_trim_1 to 3, start_late_in_readout_1 to 3 and start_after_end
   * - 38
     - At slow the top bench's settings (1 ns, reltol 1e-3) read the swapped search's trial 44, about 37 uV above
       the balance point, wrongly and stored 44 where finer settings store 43.
     - blocks segment_trim
     - The bench runs at 0.5 ns and reltol 1e-4, which a further halving and a tenfold tighter reltol leave
       unchanged in every decision and code at tt, slow and fast.
     - segment_trim and function (CI run of commit b1e7265); doc/notes/top_convergence.rst
   * - 39
     - With the ladders' 1 kOhm and 2 pF at its inputs the comparator's decision noise was 52 to 59 uV at 105 C,
       while the noise row took quiet inputs at -40 C only.
     - costs margin
     - The row takes the decision noise with the source at both temperature ends. The swap switches are wider, the
       band-limiting capacitors are gate capacitors that track the corners less, and the preamplifier is scaled by
       1.25 at the same I times R.
     - comparator_noise at every corner and both temperature ends (CI run of commit b1e7265); doc/notes/comparator_noise.rst
   * - 40
     - Both temperature ends of the yield row draw the same seeds, so its 400 samples are 200 dice measured twice,
       and the failure bound of 0.75% was stated for 400.
     - minor
     - The note states the bound for 200 dice, 1.5% at 95% confidence.
     - doc/notes/die_yield.rst
   * - 41
     - No run compared the codes that the model stores with those that the logic stores on transistors.
     - costs margin
     - The top bench's post reads the model's parameters from operating points of its own netlist and corner,
       deliberate offset included, and prints the difference of segment 8's codes.
     - model_codes at tt, slow and fast (CI run of commit b1e7265)
   * - 42
     - The model accepted a parameter file that lacked a scalar, its output block did not see the arrays that its
       functions read, and the yield bench wrote segment 1's slope as zero.
     - minor
     - A missing scalar is fatal, the output block is always_comb, and segments 1 to 3 read their slope over the
       span to segment 4's carry.
     - tests/model.test; trim_yield
   * - 43
     - The analog top's wire estimates still said that the core was not drawn.
     - minor
     - Only the estimates for routes outside the drawn core are kept, and their comment says so.
     - spice/liltrim_analog.spice
   * - 44
     - Trimmed at 27 C and 1.8 V and held, carries reach 0.565 LSB at slow and -40 C and 10 of 200 model samples
       pass. The correction legs drift against the units.
     - blocks trim_yield
     - Leg gates from a diode of leg geometry.
     - held_carry_dnl, held_trim_yield
   * - 45
     - The datasheet gave segment 8's codes and trim errors from the top bench, which weakens bit 5 of its
       correction source, as the circuit's.
     - minor
     - Each row names the weakening and the codes as built.
     - top bench without the weakening
   * - 46
     - A trim three clk cycles after a fast power-up, before the correction legs' gate is up (14 us), stores
       63 for the first segments.
     - blocks the tester's procedure
     - Wait 20 us after vdd reaches 1.62 V.
     - power-up runs outside CI
