# Liltrim

Liltrim is a 10-bit segmented voltage-output DAC hard macro on SKY130 with production trim of its fifteen MSB
segments. It sets the bias and modulation levels of the laser driver in an optical transceiver's control loop.
The output is 0.8 V full scale at typical into 2 pF, with a 1 kOhm source resistance and a 781 uV LSB. Its main
figure is the major-carry DNL after trim, which must be 0.5 LSB or less at every corner.

Four MSB bits steer fifteen cascoded PMOS segments of 64 LSB onto the top node of a res_high_po R-2R ladder, and
six LSB bits steer cascoded unit sources of 25 uA into its six nodes. Every segment is built about 8 LSB low and
carries a 6-bit correction source of 0.25 LSB steps, built from 63 equal legs of a quarter LSB (bit k is 2^k
legs). The legs take their gate from a diode of the same legs in the bias block, so they track the unit sources
and a trim at the tester holds over temperature and supply. In test mode the trim logic compares each segment, alone on the main ladder, with the LSB section
and a 4.25-unit dummy on an interleaved replica ladder (64.0625 LSB), binary-searches the correction code twice with
the comparator inputs exchanged and keeps the mean, so the comparator's offset cancels. [doc/datasheet.rst](doc/datasheet.rst)
gives the pins, the operation and the tester's procedure.

```
 code[9:0] ─► input buffers ─► decoder ─► 21 drivers (retime, make-before-break)
                                  ▲              │ gates
 trim logic (SystemVerilog) ──────┘              ▼
   ▲ cmp     │ trim, seg, swap, corr[89:0]   ┌──────────────── core ─────────────────┐
   │         └──────────────────────────────►│ 15 segments ─┐        6 LSB cells     │
   │                      corr sources ─────►│ (cs nodes)   ▼        dummy ─┐        │
   │                                         │   main ladder ─► vout  replica ladder │
   │                                         └─────────│──────────────────│─────────┘
   └── latch ◄── preamp (swap) ◄───────────────────── vout ───────── vref (2 pF MIM)
 ibias ─► bias (vb, vc, vbc)
```

## Results

Figures from the CI run of commit e38c1c1 (`bash .ci/run` on a clean clone with the sign-off's three configurations
run at once, 19.8 minutes on eight cores); every figure in the tables below equals that of the CI run of commit
3e69267, on the same circuit. In the macro's configuration the core is the extracted layout (capacitance
only) in every bench that includes it, and every other block is its schematic; the headroom and yield benches build
their arrays from the leaf schematics. The model's parameters come from transistor benches of the same run, at the
same corner and seed. `signoff run signoff/liltrim.toml` ended SIGNOFF PASS with every spec item met and every
planted fault caught. `signoff run signoff/liltrim_core.toml` ended SIGNOFF PASS (zero DRC errors in KLayout's deck
and Magic's full rules, an LVS match, 0.152 mm2), and so did `signoff run signoff/liltrim_core_rc.toml`, which
holds the major carries on the core extracted with its wiring's resistance. Each corner runs at its own temperature
(tt 27 C, slow -40 C, fast 105 C) unless the row names others. doc/datasheet.rst has the same table with the
curves.

| row | limit | corners | source | value | status |
|---|---|---|---|---|---|
| carry_dnl (liltrim_core_rc) | at most 0.5 LSB | tt, slow, fast | core extracted with wire resistance, trim codes from the model on the same netlist | tt 0.134, slow 0.082, fast 0.165 LSB | met |
| carry_dnl | at most 0.5 LSB | tt, slow, fast, 3 seeds each | core extracted (capacitance only), trim codes from the model | tt 0.137 to 0.219, slow 0.130 to 0.280, fast 0.124 to 0.155 LSB | met |
| model_agreement | at most 0.15 LSB | tt, slow, fast, 3 seeds each | model against the extracted core | 0.002 to 0.058 LSB | met |
| untrimmed_dnl | reported | tt, slow, fast, 3 seeds each | core extracted | 0.282 to 0.699 LSB | reported |
| sfdr (stretch) | at least 66 dB | tt, slow, fast, 3 seeds each | trimmed model, static transfer | 72.9 to 76.9 dB | met |
| segment_trim | at most 0.3 LSB | tt, slow, fast | whole circuit, core extracted, with bit 5 of segment 8's correction source weakened to 0.605 of its mobility so that its code lies about 12 steps above 32 | tt 0.046, slow 0.004, fast 0.085 LSB (code 44 at each); as built, segment 8 trims near 32: codes 32, 31 and 32, 0.113, 0.097 and 0.072 LSB (the bench without the weakening, a run of commit 4ec1977 outside CI) | met |
| function_typical | at most 0.5 LSB | tt, 3 seeds | whole circuit, core extracted, segment 8 weakened as in segment_trim | 0.051 to 0.081 LSB; as built, codes 32, 30 and 32 and 0.024 to 0.106 LSB (the run of segment_trim) | met |
| function | at most 0.5 LSB | tt, slow, fast | whole circuit, core extracted, segment 8 weakened as in segment_trim | 0.004 to 0.085 LSB; as built, 0.072 to 0.113 LSB (the run of segment_trim) | met |
| comparator_offset | sigma at most 1.2 mV | slow, 20 seeds | schematic | 0.531 mV | met |
| trim_yield | at least 0.95 | slow at -40 C and 105 C, 200 samples each | model, mismatch and noise from leaf schematics | 1.00 at both (worst carry DNL of any sample 0.376 LSB at -40 C and 0.421 LSB at 105 C) | met |
| settling | at most 40 ns | tt, slow, fast | analog top, core extracted | tt 1.9, slow 2.8, fast 2.4 ns | met |
| settling (liltrim_core) | at most 40 ns | tt, slow, fast | core extracted alone with drivers and bias | tt 4.5, slow 7.7, fast 1.8 ns | met |
| top_segment_current | at most 0.15 LSB | slow at -40 C and 105 C | leaf-cell array | 0.016 and 0.038 LSB | met |
| power | at most 4.5 mW | tt | analog top without the logic, core extracted | 3.91 mW, and 0.29 mW of trim logic from the routed design | met |
| logic_bench | 0 failures | none | trim logic RTL around the model, Icarus | 0 of 29 cases | met |
| logic_reset | 0 unknown outputs | none | synthesised netlist of kit cells, Icarus | 0 | met |
| flow_route, flow_setup, flow_hold, flow_derate | 0, at least 0 ns, at least 0 ns, 5% | slow and fast timing | routed trim logic, stock OpenROAD flow | 0 violations, 13.595 ns, 0.144 ns, 5% | met |

The project's own rows, from the same run:

| row | limit | corners | source | value | status |
|---|---|---|---|---|---|
| held_carry_dnl | at most 0.5 LSB | tt, slow, fast, each at -40 C and 105 C and at 1.62 V and 1.98 V | trimmed at 27 C and 1.8 V by the model on the same netlist and process, carries on transistors with those codes, core extracted | tt 0.138 to 0.203, slow 0.134 to 0.196, fast 0.153 to 0.217 LSB | met |
| held_trim_yield | at least 0.95 | slow at -40 C and 105 C, 200 samples each | model trimmed at 27 C and 1.8 V and converting at the row's conditions, parameters of both from leaf schematics at the same seed | 1.00 at both (worst 0.394 LSB at -40 C and 0.441 LSB at 105 C) | met |
| full_rise_settling | at most 40 ns | tt, slow, fast | analog top, core extracted | tt 29.9, slow 38.4, fast 26.9 ns | met (missed at two crossings, pending) |
| full_fall_settling | at most 40 ns | tt, slow, fast | analog top, core extracted | tt 21.3, slow 24.6, fast 18.8 ns | met |
| model_codes | at most 1 step | tt, slow, fast | segment 8's code stored by the logic on transistors against the model's on the same circuit, segment 8 weakened as in segment_trim | 0 at every corner (code 44 at each); as built, the logic stores 32, 31 and 32 and the model 31, 31 and 32 (the run of segment_trim) | met |
| comparator_memory | at most 0.02 mV | tt, slow, fast | schematic | tt 0.0045, slow 0.0041, fast 0.0156 mV | met |
| preamp_gain | at least 12 | tt, slow, fast at -40 C and 105 C | schematic | 14.3 to 21.7 | met |
| preamp_tau | at most 7 ns | tt, slow, fast at -40 C and 105 C | schematic | 4.74 to 6.28 ns | met |
| comparator_noise | at most 50 uV | tt, slow, fast at -40 C and 105 C | schematic, decision noise with the ladders' 1 kOhm and 2 pF at the inputs, estimate from .noise | 31.9 to 44.7 uV | met |
| corr_step_min, corr_step_max | 0.8 to 1.2 steps | tt, slow, fast | schematic | 0.9996 to 1.0003 steps | met |
| serial_readout | 0 wrong bits | tt, slow, fast | logic in d_cosim, comparator schematic, trim_sdo after its kit buffer | 0 | met |

The planted faults were all caught: vc_diode_wide (the cascode bias diode drawn at the cascode's own size) by
top_segment_current, preamp_tail_half (the preamplifier's tail drawn with 20 of its 40 bias units, which moves the
gain and the noise that the model takes) by preamp_gain, mean_round_down (the mean of the two searches rounding a
half down) by logic_bench, core_unit_swap (a unit of segment 7 given to segment 3 in the layout script's
placement) by the script's own centroid check, which stops the build, and first_ladder_row (the first drawing's
ladder row, with its metal2 return to a star at the row's end and its vout tap on the current-carrying bus) by
carry_dnl on the resistive extraction, which reads 1.50 to 1.77 LSB on it. The crossings of the ranges, run
outside CI, are in doc/crossings.rst. signoff/pending lists what stays open, with the reasons.

## Set-up

On a machine with the tools listed below, two commands do everything:

```
make
make test
```

`make` builds the xschem netlists, the d_cosim library of the trim logic and the drawn core (Magic), then runs the
whole circuit at typical through `signoff sim` and prints its figures (the trimmed code of segment 8, 44 with the
bench's weakening of its correction bit 5, the trim error and the 511 to 512 DNL). It takes about 12 minutes. `make
test` runs the unit tests of the measurement code (`tests: N passed, 0 failed`), the logic bench around the model
and the reset test of the synthesised logic in Icarus, `signoff run` on every configuration in signoff/ at once
(each log is printed whole afterwards, and its last line is its verdict), draws the datasheet's curves from that
run into build/plots, and prints the open items of signoff/pending. `bash .ci/run` installs the Debian packages
that the project uses (make, tcl, gnuplot-nox), checks that the tools are there and runs `make test` with an empty
home folder. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges
(doc/crossings.rst), and `make core-rc-high` extracts the core with the kit's high-resistance wiring and runs its
major-carry row at slow (doc/notes/core_rc.rst); neither is part of CI.

### CPU time

Each run uses one ngspice thread. The times are minutes of one run in the CI run of commit 70e9d86, from the first
to the last file written in each run folder, with the machine loaded at eight jobs or more on eight cores, so they
stand for CPU minutes. That machine ran the whole of CI in 24.5 minutes, where an earlier one took 39 minutes for a
run of about the same work, so absolute times compare only on one machine.

| bench | what it runs | runs in `signoff run` | CPU per run |
|---|---|---|---|
| top | whole circuit with the trim logic in d_cosim: trim of segment 8, with bit 5 of its correction source weakened to 0.605 of its mobility so that its code lies about 12 steps above 32 (the circuit as built trims it near 32), then codes 0, 1023, 512, 511, 512 (2.3 us); 0.5 ns and reltol 1e-4 at slow, 1 ns and 1e-3 elsewhere; the model's trim on the same netlist afterwards | 6 | 9.2 to 10.1 min at 1 ns (tt, fast and the seeds), 17.1 min at 0.5 ns (slow) |
| step | analog top through the clocked path: 0 to 1023, 1023 to 0, 511 to 512, and an 8 us hold of 1023 | 3 | 4.6 min |
| linearity | model parameters from operating points of the extracted core, the comparator deck, the model's trim, carries on the core | 9 | 1.3 to 1.6 min, 3.5 at slow |
| hold | model parameters and trim at 27 C and 1.8 V on the extracted core, carries at the run's temperature and supply | 12 | 0.5 to 1.5 min |
| linearity (liltrim_core_rc) | the same on the resistive extraction, without the untrimmed carries and the slopes | 3, and 3 for the fault | 3.3 min at tt and fast, 7.4 at slow |
| yield | one model sample at the row's conditions and at 27 C and 1.8 V: leaf cells in one DC sweep and the comparator deck at each, the model's trim at each, and the conversion with the held codes | 400 | 7.7 s (18 s at most) |
| comparator | preamplifier and latch, ramps up and down and small inputs after large ones, through kit resistors | 20 at slow, 1 at tt and fast | 0.6 min |
| readout | full trim in d_cosim against a bench current DAC, real comparator, readout of segment 1 | 3 | 1.1 min |
| power | analog top at 20 MHz with a changing code | 1 | 1.6 min |
| flow | stock OpenROAD flow on the trim logic, two threads, and timing of each corner | 1 | 3.2 min on two threads |
| preamp | gain, time constant and .noise of the preamplifier | 6 | under 0.1 min |
| corr_step | one segment's correction codes 28 to 40 on operating points | 3 | under 0.1 min |
| headroom | array of leaf cells, segment 15 alone and at full scale | 2 | under 0.1 min |
| logic | logic bench around the model and the Icarus reset test | 1 | 0.1 min |
| core_step | extracted core alone with drivers, bias and correction sources, 511 to 512 | 3 | 2.8 to 3.3 min |

A large part of each top run goes to ngspice's expansion of the kit's device subcircuits, which grows faster
than the number of devices (doc/notes/top_bench_time.rst). Building, DRC, LVS and extraction of the core take
about 3 CPU minutes, and its resistive extraction about 6 more, once for the configuration and once for its
fault. The other faults rerun the preamp, logic and headroom benches, and core_unit_swap only the layout script.

## Tools

The project needs ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys with
read_slang, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, tclsh, gnuplot, and `signoff`, the project's
sign-off command. `signoff run signoff/liltrim.toml` judges every row of the specification over the corners. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list in signoff/pending, which `make test` prints.

The real-number model runs in Icarus. Verilator builds it, but its $sscanf reads nothing from the packed line
buffer that the model reads its parameter file into, so Verilator only lints the logic and runs it in d_cosim.

ngspice's Verilator wrapper carries no port wider than 32 bits, so the d_cosim wrapper of the trim logic has four
input and four output vectors (an 8-bit control or status vector and three 30-bit code vectors) instead of one of
each. The `cosim` target checks the port order that the wrapper generates.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics |
| spice/ | the core (the drawn block, and the reference for LVS) and the analog top, hand-written SPICE |
| layout/ | the Magic script that draws the core, the one that extracts it in the kit's high-resistance style, and the script that renders its picture |
| rtl/ | the trim logic and its d_cosim wrapper |
| model/ | the real-number model of the macro around the trim logic |
| flow/ | the OpenROAD flow script, settings and constraints of the trim logic |
| tb/ | ngspice benches, the linearity and yield command benches, the model driver, fixtures, post scripts, and the configurations of the crossings and of the high-resistance extraction |
| meas/ | measurement code (LSB, DNL, settling, comparator offset, spectrum and SFDR) |
| tests/ | unit tests, logic tests, test cases and planted faults |
| signoff/ | the sign-off configurations (the macro, the drawn core alone, and the core with its wiring's resistance), the locked limits and the pending list |
| doc/ | datasheet, design review, crossings, design notes and the script that draws the datasheet's curves |

Two decks are kept for design work and are not sign-off benches: tb/digital_check.spice checks the decoder and a
driver (`signoff sim` with a configuration that lists it), and tb/logic_cosim.spice runs the trim logic in d_cosim
with a behavioural comparator (`ngspice -b tb/logic_cosim.spice` from the project root after `make cosim`).
