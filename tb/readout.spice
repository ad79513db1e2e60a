Liltrim serial readout after a full trim against a bench DAC

.options num_threads=1 klu

* supply and bench bias sink
vsupply supply 0 {vdd}
ibias vb 0 25u

* bias as on chip
xb1 vb vb supply supply sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb2 vb vb supply supply sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb3 vb vb supply supply sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xb4 vb vb supply supply sky130_fd_pr__pfet_01v8 w=40 l=5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcb vb supply sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mf=1

* update clock, 20 MHz, 200 ps edges, 50 Ohm source
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
xclk clk 0 0 supply supply clkb sky130_fd_sc_hd__clkbuf_4

* test_mode low for three cycles from power-up, then trim_start, both away from the clock edges
vtest test_src 0 pwl(0 0 162n 0 162.2n {vdd})
rtest test_src test_mode 50
vstart start_src 0 pwl(0 0 312n 0 312.2n {vdd} 512n {vdd} 512.2n 0)
rstart start_src trim_start 50

* code[9:6] and trim_code pins held low
rlo lo_pin 0 1k

* trim logic in d_cosim; bridges at 10 ps, kit buffers drive the circuit
* Segment 1's correction bits corr[5:0] are the last six outputs, MSB first.
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model trim_logic d_cosim simulation="$ROOT/build/cosim/liltrim_trim_cosim.so" delay=100p
ain [clk test_mode trim_start cmp lo_pin] [clk_d test_d start_d cmp_d lo] to_digital
alogic [clk_d test_d start_d cmp_d lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo]
+ [trim_d swap_d cmp_en_d sdo_d s3_d s2_d s1_d s0_d
+ c89 c88 c87 c86 c85 c84 c83 c82 c81 c80 c79 c78 c77 c76 c75 c74 c73 c72 c71 c70
+ c69 c68 c67 c66 c65 c64 c63 c62 c61 c60 c59 c58 c57 c56 c55 c54 c53 c52 c51 c50
+ c49 c48 c47 c46 c45 c44 c43 c42 c41 c40 c39 c38 c37 c36 c35 c34 c33 c32 c31 c30
+ c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10
+ c9 c8 c7 c6 k5_d k4_d k3_d k2_d k1_d k0_d] trim_logic
aout [swap_d cmp_en_d sdo_d k5_d k4_d k3_d k2_d k1_d k0_d]
+ [swap_a cmp_en_a sdo_a k5_a k4_a k3_a k2_a k1_a k0_a] to_analog
xbswap swap_a 0 0 supply supply swap sky130_fd_sc_hd__buf_2
xben cmp_en_a 0 0 supply supply cmp_en sky130_fd_sc_hd__buf_2
xbsdo sdo_a 0 0 supply supply trim_sdo sky130_fd_sc_hd__buf_2
xbk5 k5_a 0 0 supply supply k5 sky130_fd_sc_hd__buf_2
xbk4 k4_a 0 0 supply supply k4 sky130_fd_sc_hd__buf_2
xbk3 k3_a 0 0 supply supply k3 sky130_fd_sc_hd__buf_2
xbk2 k2_a 0 0 supply supply k2 sky130_fd_sc_hd__buf_2
xbk1 k1_a 0 0 supply supply k1 sky130_fd_sc_hd__buf_2
xbk0 k0_a 0 0 supply supply k0 sky130_fd_sc_hd__buf_2
csdo trim_sdo 0 1p

* bench DAC: bit k steers 2 * 2^k units into inp, as the correction source steers its legs
* Each unit has its own switch, so every source sees the same drain voltage in both DACs.
xu0 u0 vb supply supply sky130_fd_pr__pfet_01v8 w=4 l=5 mult=2 m=2
xu1 u1 vb supply supply sky130_fd_pr__pfet_01v8 w=4 l=5 mult=4 m=4
xu2 u2 vb supply supply sky130_fd_pr__pfet_01v8 w=4 l=5 mult=8 m=8
xu3 u3 vb supply supply sky130_fd_pr__pfet_01v8 w=4 l=5 mult=16 m=16
xu4 u4 vb supply supply sky130_fd_pr__pfet_01v8 w=4 l=5 mult=32 m=32
xu5 u5 vb supply supply sky130_fd_pr__pfet_01v8 w=4 l=5 mult=64 m=64
xon0 inp kb0 u0 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=2 m=2
xon1 inp kb1 u1 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=4 m=4
xon2 inp kb2 u2 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=8 m=8
xon3 inp kb3 u3 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=16 m=16
xon4 inp kb4 u4 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=32 m=32
xon5 inp kb5 u5 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=64 m=64
xoff0 0 k0 u0 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=2 m=2
xoff1 0 k1 u1 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=4 m=4
xoff2 0 k2 u2 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=8 m=8
xoff3 0 k3 u3 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=16 m=16
xoff4 0 k4 u4 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=32 m=32
xoff5 0 k5 u5 supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=64 m=64
xi0 k0 0 0 supply supply kb0 sky130_fd_sc_hd__inv_1
xi1 k1 0 0 supply supply kb1 sky130_fd_sc_hd__inv_1
xi2 k2 0 0 supply supply kb2 sky130_fd_sc_hd__inv_1
xi3 k3 0 0 supply supply kb3 sky130_fd_sc_hd__inv_1
xi4 k4 0 0 supply supply kb4 sky130_fd_sc_hd__inv_1
xi5 k5 0 0 supply supply kb5 sky130_fd_sc_hd__inv_1

* reference: 85 units, half a step above code 42
* Segment 1 stores 42. Every later segment is compared with segment 1's code 42 held below the
* reference, which keeps every bit in both input orders, so it stores 63.
xuref uref vb supply supply sky130_fd_pr__pfet_01v8 w=4 l=5 mult=85 m=85
xonref inn 0 uref supply sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 mult=85 m=85

* comparator inputs: 1 kOhm and 2 pF, as the ladders present them
xrp inp 0 0 sky130_fd_pr__res_high_po w=5.73 l=17
xrn inn 0 0 sky130_fd_pr__res_high_po w=5.73 l=17
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1

* comparator as in the analog top
xpre inp inn swap cmp_en vb pre_p pre_n supply 0 liltrim_preamp
xlatch pre_p pre_n clkb cmp_en cmp supply 0 liltrim_latch

.control
save trim_sdo supply cmp_en cmp k0 k1 k2 k3 k4 k5 inp inn
let period = 50n
let search_start = 450n
let start_bit_at = search_start + 420 * period + period / 2
let stop = start_bit_at + 6.5 * period
tran 0.1n $&stop 0 1n
let half = 0.5 * v(supply)[0]
set threshold = $&half

* length of the trim
meas tran trim_rise when v(cmp_en)=half rise=1
meas tran trim_fall when v(cmp_en)=half fall=1
let trim_cycles = floor((trim_fall - trim_rise) / period + 0.5)
echo "readout: trim high for $&trim_cycles cycles"

* trace segment 1's search at the falling clock edges
linearize trim_sdo cmp k0 k1 k2 k3 k4 k5 inp inn
let step = time[1] - time[0]
set codes = ""
set decisions = ""
let index = 0
while index < 28
  let sample = floor((search_start + (index + 0.5) * period) / step + 0.5)
  let trial = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5
    if v(k$bit)[sample] > $threshold
      let trial = trial + weight
    end
    let weight = weight * 2
  end
  let decided = v(cmp)[sample] gt $threshold
  set codes = "$codes $&trial"
  set decisions = "$decisions $&decided"
  let index = index + 1
end
echo "readout: segment 1 trial codes$codes"
echo "readout: segment 1 decisions$decisions"

* margin of the stored code, with the step taken between the first two trials (32 and 48)
let first = floor((search_start + 1.5 * period) / step + 0.5)
let second = floor((search_start + 5.5 * period) / step + 0.5)
let stored = floor((search_start + 29.5 * period) / step + 0.5)
let step_mv = (v(inp)[second] - v(inp)[first]) / 16 * 1e3
let margin_steps = (v(inn)[stored] - v(inp)[stored]) / (step_mv * 1e-3)
let inp_mv = v(inp)[stored] * 1e3
let inn_mv = v(inn)[stored] * 1e3
echo "readout: inputs $&inp_mv mV and $&inn_mv mV with the stored code, step $&step_mv mV, reference $&margin_steps step above"

* sample trim_sdo in the middle of the start bit and segment 1's bits, MSB first
let sample = floor(start_bit_at / step + 0.5)
let start_bit = v(trim_sdo)[sample] gt $threshold
let expected = 42
let code = 0
let errors = 1 - start_bit
let weight = 32
let index = 0
set stream = ""
while index < 6
  let sample = floor((start_bit_at + (index + 1) * period) / step + 0.5)
  let value = v(trim_sdo)[sample] gt $threshold
  let wanted = floor(expected / weight) % 2
  let code = code + value * weight
  let errors = errors + (value ne wanted)
  set stream = "$stream$&value"
  let weight = weight / 2
  let index = index + 1
end
echo "readout: segment 1 bits $stream"
echo "readout_start_bit = $&start_bit"
echo "readout_segment1_code = $&code"
echo "readout_errors = $&errors"
rusage time
.endc
.end
