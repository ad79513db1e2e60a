Crossings
=========

The specification's ranges allow process, supply, temperature and the passives to meet in ways that the three
sign-off corners do not cover. The shortest bench of each block was run once, outside CI, at four crossings.

=========================== ======= ====== ======= =================
crossing                    process supply temp    res and cap
=========================== ======= ====== ======= =================
slow_cold_high_supply       ss      1.98 V -40 C   low
fast_hot_low_supply         ff      1.62 V 105 C   high
slow_res_low                ss      1.62 V -40 C   low
fast_res_high               ff      1.98 V 105 C   high
=========================== ======= ====== ======= =================

The crossings are corners of tb/crossings.toml, which includes the sign-off configuration, so every row is
judged with its own limit. You run them with ``make crossings``, which calls

``signoff sim tb/crossings.toml comparator preamp headroom step corr_step --corner slow_cold_high_supply,fast_hot_low_supply,slow_res_low,fast_res_high --samples 0 -j 2 --out build/crossings``

The core is the extracted layout and every other block its schematic. The headroom bench runs at -40 C and
105 C at each crossing, as its row asks. The comparator runs without mismatch, since the offset row is a sigma
over seeds at slow.

Results
-------

======================= =========== ============ ============ ============ ============ =========
row                     limit       slow cold    fast hot     slow         fast         status
                                    high supply  low supply   res low      res high
======================= =========== ============ ============ ============ ============ =========
preamp_gain             >= 12       14.12        16.97        13.92        17.84        met
preamp_tau (ns)         <= 7        5.22         6.27         5.16         6.48         met
comparator_noise (uV)   <= 50       44.7         42.1         45.2         41.6         met
comparator_memory (mV)  <= 0.02     0.0032       0.0054       0.0020       0.0089       met
top_segment_current     <= 0.15     0.016        0.085        0.014        0.124        met
(LSB, worst of two
temperatures)
corr_step_min (step)    >= 0.8      0.9992       0.9998       0.9988       0.9997       met
corr_step_max (step)    <= 1.2      1.0005       1.0002       1.0008       1.0001       met
held_carry_dnl (LSB,    <= 0.5      0.186        0.229        0.187        0.229        met
worst of four)
full_fall_settling (ns) <= 40       17.8         25.4         18.8         25.0         met
full_rise_settling (ns) <= 40       17.4         57.4         18.9         40.9         missed
settling (ns)           <= 40       1.8          5.5          2.9          4.1          met
======================= =========== ============ ============ ============ ============ =========

The headroom, corr_step, step and held_carry_dnl rows were run again after the correction legs took their gate from
vbc (doc/notes/held_trim.rst). held_carry_dnl (``signoff sim tb/crossings.toml hold --at temp=-40,105 --at vdd=1.62,1.98 --samples 0``) holds a
trim at 27 C and 1.8 V, so its runs take each crossing's
process and passives at -40 and 105 C and at 1.62 and 1.98 V and give the worst of the four, and the two pairs of
crossings with the same process and passives read alike. The other rows were not run again after that change.

The preamplifier rows come from the preamplifier as redesigned for its decision noise, run at -40 C and 105 C at
each crossing, and give the worse of the two. The noise is the decision noise with the ladders' 1 kOhm and 2 pF
at the inputs (doc/notes/comparator_noise.rst). The comparator's memory at the crossings was not run again after
that change.

The step bench figures in this table come from the bench as it runs in CI, at reltol 1e-4. At ngspice's
default reltol the 511 to 512 step at slow_cold_high_supply read 60.8 ns, because the retiming flip-flop of
segment 8's driver lost its state at the falling clock edge after the step. The flip-flop alone at that crossing
works at either tolerance, so the failure was integration error, not the circuit
(doc/notes/step_convergence.rst).

One row misses at two crossings and is listed in signoff/pending with its figures: the full-scale rise takes
57.4 ns at ff, 1.62 V, 105 C and 40.9 ns at ff, 1.98 V, 105 C, both with the passives high. It meets 40 ns at the
three sign-off corners. The comparator's memory read 0.0248 mV at the first of these crossings until the latch's
equalizer became an lvt device; the table gives the comparator and preamplifier rows as run again with it
(doc/notes/comparator_memory.rst).

Model, yield and readout benches
--------------------------------

The linearity, yield and readout benches were run once at the same crossings without mismatch
(``signoff sim tb/crossings.toml linearity yield --samples 0`` and the same for readout, outside CI), with the
model's trim codes applied to the extracted core:

======================= =========== ============ ============ ============ ============ =========
row                     limit       slow cold    fast hot     slow         fast         status
                                    high supply  low supply   res low      res high
======================= =========== ============ ============ ============ ============ =========
carry_dnl (LSB)         <= 0.5      0.246        0.131        0.204        0.149        met
model_agreement (LSB)   <= 0.15     0.025        0.028        0.028        0.027        met
untrimmed_dnl (LSB)     reported    0.264        0.370        0.310        0.384        reported
sfdr (dB)               >= 66       76.7         70.9         67.6         69.1         met
worst carry DNL of one  <= 0.5      0.230        0.167        0.186        0.143        met
yield sample (LSB)
serial_readout (bits)   0           0            0            0            0            met
======================= =========== ============ ============ ============ ============ =========

Every row of these benches holds at the four crossings. The yield bench ran one sample at each crossing's own
temperature. The comparator's noise estimate, with the 1 kOhm ladder resistance at its inputs, reads 44.7 to
54.0 uV there, and the model takes it as the noise of every decision. These benches ran before the comparator's
noise redesign and before the model gained the ladders' cross terms, and were not run again at the crossings.
