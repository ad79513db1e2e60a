Liltrim correction step of one segment at its own cs potential

* bias from the bench current, 10 MOhm source resistance
vsupply vdd 0 {vdd}
iibias ibias 0 25u
ribias ibias 0 10meg
xbias ibias vb vc vbc vdd 0 liltrim_bias

* one segment alone on the main ladder, as in trim
vgate_out gate_out 0 0
vgate_dump gate_dump 0 {vdd}
xseg vout 0 gate_out gate_dump cs vb vc vdd liltrim_segment
xcorr cs 0 k0 k1 k2 k3 k4 k5 vbc vdd 0 liltrim_corr
xmain m0 m1 m2 m3 m4 vout 0 liltrim_ladder
cload vout 0 2p

* correction code, one source a bit
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 0
vk5 k5 0 0

* Start the operating point near the bias; without it the first op falls back to gmin stepping
.nodeset v(vb)={vdd-1.2} v(vbc)={vdd-1.2} v(vc)={vdd-0.85} v(xbias.nd)=0.6

.control
set num_threads=1
save vout vdd
op
let tmp = v(vdd)
set vv = $&tmp

* Read the output at codes 0 and 63 and at 28 to 40
* code 0
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = 0
op
let tmp = v(vout)
set level0 = $&tmp
* code 28
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = $vv
alter vk3 dc = $vv
alter vk4 dc = $vv
alter vk5 dc = 0
op
let tmp = v(vout)
set level28 = $&tmp
* code 29
alter vk0 dc = $vv
alter vk1 dc = 0
alter vk2 dc = $vv
alter vk3 dc = $vv
alter vk4 dc = $vv
alter vk5 dc = 0
op
let tmp = v(vout)
set level29 = $&tmp
* code 30
alter vk0 dc = 0
alter vk1 dc = $vv
alter vk2 dc = $vv
alter vk3 dc = $vv
alter vk4 dc = $vv
alter vk5 dc = 0
op
let tmp = v(vout)
set level30 = $&tmp
* code 31
alter vk0 dc = $vv
alter vk1 dc = $vv
alter vk2 dc = $vv
alter vk3 dc = $vv
alter vk4 dc = $vv
alter vk5 dc = 0
op
let tmp = v(vout)
set level31 = $&tmp
* code 32
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level32 = $&tmp
* code 33
alter vk0 dc = $vv
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level33 = $&tmp
* code 34
alter vk0 dc = 0
alter vk1 dc = $vv
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level34 = $&tmp
* code 35
alter vk0 dc = $vv
alter vk1 dc = $vv
alter vk2 dc = 0
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level35 = $&tmp
* code 36
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = $vv
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level36 = $&tmp
* code 37
alter vk0 dc = $vv
alter vk1 dc = 0
alter vk2 dc = $vv
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level37 = $&tmp
* code 38
alter vk0 dc = 0
alter vk1 dc = $vv
alter vk2 dc = $vv
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level38 = $&tmp
* code 39
alter vk0 dc = $vv
alter vk1 dc = $vv
alter vk2 dc = $vv
alter vk3 dc = 0
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level39 = $&tmp
* code 40
alter vk0 dc = 0
alter vk1 dc = 0
alter vk2 dc = 0
alter vk3 dc = $vv
alter vk4 dc = 0
alter vk5 dc = $vv
op
let tmp = v(vout)
set level40 = $&tmp
* code 63
alter vk0 dc = $vv
alter vk1 dc = $vv
alter vk2 dc = $vv
alter vk3 dc = $vv
alter vk4 dc = $vv
alter vk5 dc = $vv
op
let tmp = v(vout)
set level63 = $&tmp

* Take each step in mean steps over the whole code range
let mean = ($level63 - $level0) / 63
let steps = vector(12)
let steps[0] = ($level29 - $level28) / mean
let steps[1] = ($level30 - $level29) / mean
let steps[2] = ($level31 - $level30) / mean
let steps[3] = ($level32 - $level31) / mean
let steps[4] = ($level33 - $level32) / mean
let steps[5] = ($level34 - $level33) / mean
let steps[6] = ($level35 - $level34) / mean
let steps[7] = ($level36 - $level35) / mean
let steps[8] = ($level37 - $level36) / mean
let steps[9] = ($level38 - $level37) / mean
let steps[10] = ($level39 - $level38) / mean
let steps[11] = ($level40 - $level39) / mean
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let mean_uv = mean * 1e6
echo "corr_mean_step_uv = $&mean_uv"
echo "corr_step_min_steps = $&step_min"
echo "corr_step_max_steps = $&step_max"
.endc
.end
