preamplifier gain, time constant and noise
* KLU breaks .noise, so this deck keeps the sparse solver.
.option num_threads=1 sparse

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias as on chip
xb1 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb2 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb3 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb4 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
ibias vb 0 25u
xcb vb vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1

* comparator fed by the trim currents through the ladders' 1 kOhm and 2 pF
ip 0 inp 50u ac 0.5m
in 0 inn 50u ac -0.5m
xrp inp 0 0 sky130_fd_pr__res_high_po w=5.73 l=17
xrn inn 0 0 sky130_fd_pr__res_high_po w=5.73 l=17
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1
xpre inp inn 0 vdd vb outp outn vdd vss liltrim_preamp
xlat outp outn 0 vdd out vdd vss liltrim_latch
xload out vss vss vdd vdd out_load sky130_fd_sc_hd__inv_1

* A second copy takes its inputs from noiseless sources at the same level, so its
* output noise is the comparator's own. The first copy adds the ladders' noise.
vqp quiet_p 0 50m ac 0.5
vqn quiet_n 0 50m ac -0.5
xquiet quiet_p quiet_n 0 vdd vb quiet_outp quiet_outn vdd vss liltrim_preamp
xquiet_latch quiet_outp quiet_outn 0 vdd quiet_out vdd vss liltrim_latch
xquiet_load quiet_out vss vss vdd vdd quiet_load sky130_fd_sc_hd__inv_1

.control
* set the quiet inputs to the trim level of this corner
op
let level = (v(inp) + v(inn)) / 2
alter vqp dc = $&level
alter vqn dc = $&level

* gain and time constant of the quiet copy, both copies against their own inputs
ac dec 50 100k 10g
let response = abs(v(quiet_outp) - v(quiet_outn))
let gain = response[0]
let corner_level = gain / sqrt(2)
meas ac corner_hz when response=$&corner_level fall=1
let tau_ns = 1e9 / (2 * pi * corner_hz)
let ladder_gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
let ladder_gain = ladder_gain[0]

* Output noise integrated over frequency and referred to the input by the gain at 100 kHz.
* For a single pole this is the input density over the noise bandwidth 1/(4 tau). Noise
* below 100 kHz moves slower than the two searches of a segment and cancels with the offset.
* It is an estimate from .noise: ngspice has no periodic noise analysis, and its devices
* are silent in transient.
noise v(quiet_outp, quiet_outn) vqp dec 50 100k 10g
let own_noise_uv = noise2.onoise_total / ac1.gain * 1e6

* The decision noise is the first copy's, whose inputs carry the ladders' kT/C
noise v(outp, outn) ip dec 50 100k 10g
let noise_uv = noise4.onoise_total / ac1.ladder_gain * 1e6
let ladder_noise_uv = sqrt(abs(noise_uv^2 - noise2.own_noise_uv^2))
let own_noise_uv = noise2.own_noise_uv
let gain = ac1.gain
let tau_ns = ac1.tau_ns

echo "gain = $&gain"
echo "tau_ns = $&tau_ns"
echo "noise_uv = $&noise_uv"
echo "own_noise_uv = $&own_noise_uv"
echo "ladder_noise_uv = $&ladder_noise_uv"
.endc
.end
