Liltrim decoder and driver check

* supply
vsupply vdd 0 {vdd}

* decoder inputs, 12 ns steps
* Stagger the inputs by 50 ps each, because coincident pulse edges stall the time step.
vc0 src_c0 0 pulse(0 {vdd} 12n 150p 150p 23.85n 36n)
vc1 src_c1 0 pulse(0 {vdd} 24.05n 150p 150p 11.85n 60n)
vc2 src_c2 0 pulse(0 {vdd} 0.1n 150p 150p 35.85n 84n)
vc3 src_c3 0 pulse(0 {vdd} 36.15n 150p 150p 11.85n 36n)
vc4 src_c4 0 pulse(0 {vdd} 60.2n 150p 150p 47.85n 72n)
vc5 src_c5 0 pulse(0 {vdd} 12.25n 150p 150p 59.85n 96n)
vc6 src_c6 0 pulse(0 {vdd} 12.3n 150p 150p 11.85n 24n)
vc7 src_c7 0 pulse(0 {vdd} 24.35n 150p 150p 23.85n 48n)
vc8 src_c8 0 pulse(0 {vdd} 48.4n 150p 150p 47.85n 96n)
vc9 src_c9 0 pulse(0 {vdd} 96.45n 150p 150p 95.85n 192n)
vtrim src_trim 0 pwl(0 0 192.5n 0 192.65n {vdd} 384.5n {vdd} 384.65n 0)
vs0 src_s0 0 pulse(0 {vdd} 204.55n 150p 150p 11.85n 24n)
vs1 src_s1 0 pulse(0 {vdd} 216.6n 150p 150p 23.85n 48n)
vs2 src_s2 0 pulse(0 {vdd} 240.65n 150p 150p 47.85n 96n)
vs3 src_s3 0 pulse(0 {vdd} 288.7n 150p 150p 95.85n 192n)
rc0 src_c0 c0 300
rc1 src_c1 c1 300
rc2 src_c2 c2 300
rc3 src_c3 c3 300
rc4 src_c4 c4 300
rc5 src_c5 c5 300
rc6 src_c6 c6 300
rc7 src_c7 c7 300
rc8 src_c8 c8 300
rc9 src_c9 c9 300
rtrim src_trim trim 300
rs0 src_s0 s0 300
rs1 src_s1 s1 300
rs2 src_s2 s2 300
rs3 src_s3 s3 300

xdecoder c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 trim s0 s1 s2 s3
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 rep_n dump_n vdd 0
+ liltrim_decoder

* decoder loads
* Each output drives an inv_1, a little heavier than the driver's flip-flop input.
* Each route gate drives seven switch gates with wire.
xload1 t1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 t2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 t3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
xload4 t4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
xload5 t5 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
xload6 t6 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1
xload7 t7 0 0 vdd vdd load7 sky130_fd_sc_hd__inv_1
xload8 t8 0 0 vdd vdd load8 sky130_fd_sc_hd__inv_1
xload9 t9 0 0 vdd vdd load9 sky130_fd_sc_hd__inv_1
xload10 t10 0 0 vdd vdd load10 sky130_fd_sc_hd__inv_1
xload11 t11 0 0 vdd vdd load11 sky130_fd_sc_hd__inv_1
xload12 t12 0 0 vdd vdd load12 sky130_fd_sc_hd__inv_1
xload13 t13 0 0 vdd vdd load13 sky130_fd_sc_hd__inv_1
xload14 t14 0 0 vdd vdd load14 sky130_fd_sc_hd__inv_1
xload15 t15 0 0 vdd vdd load15 sky130_fd_sc_hd__inv_1
xload16 b0 0 0 vdd vdd load16 sky130_fd_sc_hd__inv_1
xload17 b1 0 0 vdd vdd load17 sky130_fd_sc_hd__inv_1
xload18 b2 0 0 vdd vdd load18 sky130_fd_sc_hd__inv_1
xload19 b3 0 0 vdd vdd load19 sky130_fd_sc_hd__inv_1
xload20 b4 0 0 vdd vdd load20 sky130_fd_sc_hd__inv_1
xload21 b5 0 0 vdd vdd load21 sky130_fd_sc_hd__inv_1
crep rep_n 0 250f
cdump dump_n 0 250f

* driver at 20 MHz on a segment cell in conversion
* Each gate has 15 fF of route as in the analog top and 1.7 fF inside the drawn core.
vclk src_clk 0 pulse(0 {vdd} 26n 150p 150p 24.85n 50n)
rclk src_clk clk 300
vd src_d 0 pwl(0 0 50.5n 0 50.65n {vdd} 100.5n {vdd} 100.65n 0 150.5n 0 150.65n {vdd}
+ 250.5n {vdd} 250.65n 0 300.5n 0 300.65n {vdd} 350.5n {vdd} 350.65n 0)
rd src_d d 300
xdriver d clk gate_on gate_off vdd 0 liltrim_driver
iibias ibias 0 25u
xbias ibias vb vc vbc vdd 0 liltrim_bias
.nodeset v(vb)={vdd-1.2} v(vbc)={vdd-1.2} v(vc)={vdd-0.85} v(xbias.nd)=0.6
vseg_out seg_out 0 0.4
xsegment seg_out 0 gate_on gate_off seg_cs vb vc vdd liltrim_segment
cwire_on gate_on 0 16.7f
cwire_off gate_off 0 16.7f

* keep the nets that the checks read
.save v(vdd) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(trim) v(s0) v(s1) v(s2) v(s3)
.save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(rep_n) v(dump_n) v(clk) v(gate_on) v(gate_off)

.tran 100p 420n

.control
set num_threads=1
run
let half = mean(v(vdd)) / 2
let finished = time[length(time) - 1]
if finished lt 419.9n
  echo "transient stopped at $&finished s"
end

* check every decoder output 10 ns after its inputs settle
let errors = 0
let step = 0
while step < 35
  let sample = step * 12n + 10.85n
  let code = 0
  let bit = 0
  foreach pin c6 c7 c8 c9
    meas tran level find v($pin) at=$&sample > /dev/null
    if level gt half
      let code = code + 2 ^ bit
    end
    let bit = bit + 1
  end
  let select = 0
  let bit = 0
  foreach pin s0 s1 s2 s3
    meas tran level find v($pin) at=$&sample > /dev/null
    if level gt half
      let select = select + 2 ^ bit
    end
    let bit = bit + 1
  end
  meas tran level find v(trim) at=$&sample > /dev/null
  let trimming = level gt half
  let k = 1
  while k < 16
    if trimming
      let expect = select eq k
    else
      let expect = code ge k
    end
    let node = k
    meas tran level find v(t$&node) at=$&sample > /dev/null
    if (level gt half) ne expect
      let errors = errors + 1
      echo "mismatch at $&sample s on t$&node"
    end
    let k = k + 1
  end
  let j = 0
  while j < 6
    meas tran level find v(c$&j) at=$&sample > /dev/null
    let expect = (level gt half) and (not trimming)
    meas tran level find v(b$&j) at=$&sample > /dev/null
    if (level gt half) ne expect
      let errors = errors + 1
      echo "mismatch at $&sample s on b$&j"
    end
    let j = j + 1
  end
  meas tran level find v(rep_n) at=$&sample > /dev/null
  if (level gt half) ne (not trimming)
    let errors = errors + 1
    echo "mismatch at $&sample s on rep_n"
  end
  meas tran level find v(dump_n) at=$&sample > /dev/null
  if (level gt half) ne trimming
    let errors = errors + 1
    echo "mismatch at $&sample s on dump_n"
  end
  let step = step + 1
end
if finished lt 419.9n
  echo "decoder: transient incomplete, no figure"
else
  echo "decoder_errors = $&errors"
end

* measure the driver from the second clock edge on
* Keep meas quiet, because every printed name = value line counts as a figure.
let overlap_min = 1
let overlap_max = -1
let delay_min = 1
let delay_max = -1
let failed = 0
let crossed = 0
let k = 1
while k < 4
  foreach lead gate_on gate_off
    if '$lead' eq 'gate_on'
      set trail = gate_off
    else
      set trail = gate_on
    end
    let falling = -1
    let rising = -1
    let edge = -1
    meas tran falling when v($lead)=half fall=$&k from=40n > /dev/null
    meas tran rising when v($trail)=half rise=$&k from=40n > /dev/null
    let window = falling - 40n
    meas tran edge when v(clk)=half rise=1 from=$&window > /dev/null
    if (falling lt 0) or (rising lt 0) or (edge lt 0)
      let failed = failed + 1
    end
    let overlap = rising - falling
    let delay = falling - edge
    if overlap lt 0
      let crossed = crossed - overlap
    end
    if overlap lt overlap_min
      let overlap_min = overlap
    end
    if overlap gt overlap_max
      let overlap_max = overlap
    end
    if delay lt delay_min
      let delay_min = delay
    end
    if delay gt delay_max
      let delay_max = delay
    end
  end
  let k = k + 1
end
* add up both-high time from the crossings, and from the waveforms for glitches away from an edge
let both = (v(gate_on) gt half) * (v(gate_off) gt half)
let both_high = -1
meas tran both_high integ both from=40n to=420n > /dev/null
if (both_high ge 0) and (crossed gt both_high)
  let both_high = crossed
end
let overlap_min_ps = overlap_min * 1e12
let overlap_max_ps = overlap_max * 1e12
let both_high_ps = both_high * 1e12
let delay_ns = delay_max * 1e9
let spread_ps = (delay_max - delay_min) * 1e12
if (failed gt 0) or (both_high lt 0)
  echo "driver: $&failed edges not found, no figures"
else
  echo "driver_overlap_min_ps = $&overlap_min_ps"
  echo "driver_overlap_max_ps = $&overlap_max_ps"
  echo "driver_both_high_ps = $&both_high_ps"
  echo "driver_delay_ns = $&delay_ns"
  echo "driver_delay_spread_ps = $&spread_ps"
end
.endc

.end
