Liltrim whole circuit: trim of segment 8 in both orders, then conversion
* The logic trims segment 8 alone; codes 0, 1023, 512, 511 and 512 then pass the update clock.

.include $ROOT/tb/pins_fixture.spice

* test mode after three clock cycles in reset; trim start after the synchronised release
vtest test_src 0 pwl(0 0 150n 0 150.2n {vdd})
rtest test_src test_mode 50
vstart start_src 0 pwl(0 0 300n 0 300.2n {vdd} 500n {vdd} 500.2n 0)
rstart start_src trim_start 50

* code pins change at falling clock edges: 512 for the start, then 0 and 1023 for two cycles each, and
* 512, 511, 512 for one cycle each; the step is read against both 512 levels, so a slow drift of the bias
* lines after the large jumps cancels to first order
.param tz=1925n tf=2025n tb=2125n tc=2175n ta=2225n e=0.2n
vc9 c9_src 0 pwl(0 {vdd} tz {vdd} 'tz+e' 0 tf 0 'tf+e' {vdd} tc {vdd} 'tc+e' 0 ta 0 'ta+e' {vdd})
vc0 c0_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)
vc1 c1_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)
vc2 c2_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)
vc3 c3_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)
vc4 c4_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)
vc5 c5_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)
vc6 c6_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)
vc7 c7_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)
vc8 c8_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 tc 0 'tc+e' {vdd} ta {vdd} 'ta+e' 0)

* trim_code pins hold 32 on every segment
rhi supply hi_pin 1k
rlo lo_pin 0 1k

* device under test
xdut vout ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 clk trim s0 s1 s2 s3 swap cmp_en cmp
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k31 k32 k33 k34 k35 k36 k37 k38 k39 k40 k41 k42 k43 k44
+ k45 k46 k47 k48 k49 k50 k51 k52 k53 k54 k55 k56 k57 k58 k59 k60 k61 k62 k63 k64 k65 k66 k67 k68 k69 k70 k71 k72 k73 k74 k75 k76 k77 k78 k79 k80 k81 k82 k83 k84 k85 k86 k87 k88 k89
+ supply 0 liltrim_analog
cload vout 0 2p
csdo trim_sdo 0 1p

* trim logic in d_cosim; bridges at 10 ps, kit buffers drive the circuit
.model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model trim_logic d_cosim simulation="$ROOT/build/cosim/liltrim_trim_cosim.so" delay=100p
ain [clk test_mode trim_start cmp c9 c8 c7 c6 hi_pin lo_pin] [clk_d test_d start_d cmp_d c9_d c8_d c7_d c6_d hi lo] to_digital
alogic [clk_d test_d start_d cmp_d c9_d c8_d c7_d c6_d
+ hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo
+ lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo
+ lo lo lo lo hi lo lo lo lo lo hi lo lo lo lo lo
+ hi lo lo lo lo lo hi lo lo lo lo lo hi lo lo lo
+ lo lo hi lo lo lo lo lo hi lo lo lo lo lo hi lo
+ lo lo lo lo hi lo lo lo lo lo]
+ [trim_d swap_d cmp_en_d sdo_d s3_d s2_d s1_d s0_d
+ k89_d k88_d k87_d k86_d k85_d k84_d k83_d k82_d k81_d k80_d k79_d k78_d k77_d k76_d k75_d k74_d
+ k73_d k72_d k71_d k70_d k69_d k68_d k67_d k66_d k65_d k64_d k63_d k62_d k61_d k60_d k59_d k58_d
+ k57_d k56_d k55_d k54_d k53_d k52_d k51_d k50_d k49_d k48_d k47_d k46_d k45_d k44_d k43_d k42_d
+ k41_d k40_d k39_d k38_d k37_d k36_d k35_d k34_d k33_d k32_d k31_d k30_d k29_d k28_d k27_d k26_d
+ k25_d k24_d k23_d k22_d k21_d k20_d k19_d k18_d k17_d k16_d k15_d k14_d k13_d k12_d k11_d k10_d
+ k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d] trim_logic
aout [trim_d swap_d cmp_en_d sdo_d s3_d s2_d s1_d s0_d
+ k89_d k88_d k87_d k86_d k85_d k84_d k83_d k82_d k81_d k80_d k79_d k78_d k77_d k76_d k75_d k74_d
+ k73_d k72_d k71_d k70_d k69_d k68_d k67_d k66_d k65_d k64_d k63_d k62_d k61_d k60_d k59_d k58_d
+ k57_d k56_d k55_d k54_d k53_d k52_d k51_d k50_d k49_d k48_d k47_d k46_d k45_d k44_d k43_d k42_d
+ k41_d k40_d k39_d k38_d k37_d k36_d k35_d k34_d k33_d k32_d k31_d k30_d k29_d k28_d k27_d k26_d
+ k25_d k24_d k23_d k22_d k21_d k20_d k19_d k18_d k17_d k16_d k15_d k14_d k13_d k12_d k11_d k10_d
+ k9_d k8_d k7_d k6_d k5_d k4_d k3_d k2_d k1_d k0_d]
+ [trim_a swap_a cmp_en_a sdo_a s3_a s2_a s1_a s0_a
+ k89_a k88_a k87_a k86_a k85_a k84_a k83_a k82_a k81_a k80_a k79_a k78_a k77_a k76_a k75_a k74_a
+ k73_a k72_a k71_a k70_a k69_a k68_a k67_a k66_a k65_a k64_a k63_a k62_a k61_a k60_a k59_a k58_a
+ k57_a k56_a k55_a k54_a k53_a k52_a k51_a k50_a k49_a k48_a k47_a k46_a k45_a k44_a k43_a k42_a
+ k41_a k40_a k39_a k38_a k37_a k36_a k35_a k34_a k33_a k32_a k31_a k30_a k29_a k28_a k27_a k26_a
+ k25_a k24_a k23_a k22_a k21_a k20_a k19_a k18_a k17_a k16_a k15_a k14_a k13_a k12_a k11_a k10_a
+ k9_a k8_a k7_a k6_a k5_a k4_a k3_a k2_a k1_a k0_a] to_analog
xbtrim trim_a 0 0 supply supply trim sky130_fd_sc_hd__buf_2
xbswap swap_a 0 0 supply supply swap sky130_fd_sc_hd__buf_2
xben cmp_en_a 0 0 supply supply cmp_en sky130_fd_sc_hd__buf_2
xbsdo sdo_a 0 0 supply supply trim_sdo sky130_fd_sc_hd__buf_2
xbs0 s0_a 0 0 supply supply s0 sky130_fd_sc_hd__buf_2
xbs1 s1_a 0 0 supply supply s1 sky130_fd_sc_hd__buf_2
xbs2 s2_a 0 0 supply supply s2 sky130_fd_sc_hd__buf_2
xbs3 s3_a 0 0 supply supply s3 sky130_fd_sc_hd__buf_2
* the other segments' correction lines hold their code through the whole run, so 1 kOhm
* from the bridge stands in for their output cells
rbk0 k0_a k0 1k
rbk1 k1_a k1 1k
rbk2 k2_a k2 1k
rbk3 k3_a k3 1k
rbk4 k4_a k4 1k
rbk5 k5_a k5 1k
rbk6 k6_a k6 1k
rbk7 k7_a k7 1k
rbk8 k8_a k8 1k
rbk9 k9_a k9 1k
rbk10 k10_a k10 1k
rbk11 k11_a k11 1k
rbk12 k12_a k12 1k
rbk13 k13_a k13 1k
rbk14 k14_a k14 1k
rbk15 k15_a k15 1k
rbk16 k16_a k16 1k
rbk17 k17_a k17 1k
rbk18 k18_a k18 1k
rbk19 k19_a k19 1k
rbk20 k20_a k20 1k
rbk21 k21_a k21 1k
rbk22 k22_a k22 1k
rbk23 k23_a k23 1k
rbk24 k24_a k24 1k
rbk25 k25_a k25 1k
rbk26 k26_a k26 1k
rbk27 k27_a k27 1k
rbk28 k28_a k28 1k
rbk29 k29_a k29 1k
rbk30 k30_a k30 1k
rbk31 k31_a k31 1k
rbk32 k32_a k32 1k
rbk33 k33_a k33 1k
rbk34 k34_a k34 1k
rbk35 k35_a k35 1k
rbk36 k36_a k36 1k
rbk37 k37_a k37 1k
rbk38 k38_a k38 1k
rbk39 k39_a k39 1k
rbk40 k40_a k40 1k
rbk41 k41_a k41 1k
xbk42 k42_a 0 0 supply supply k42 sky130_fd_sc_hd__buf_2
xbk43 k43_a 0 0 supply supply k43 sky130_fd_sc_hd__buf_2
xbk44 k44_a 0 0 supply supply k44 sky130_fd_sc_hd__buf_2
xbk45 k45_a 0 0 supply supply k45 sky130_fd_sc_hd__buf_2
xbk46 k46_a 0 0 supply supply k46 sky130_fd_sc_hd__buf_2
xbk47 k47_a 0 0 supply supply k47 sky130_fd_sc_hd__buf_2
rbk48 k48_a k48 1k
rbk49 k49_a k49 1k
rbk50 k50_a k50 1k
rbk51 k51_a k51 1k
rbk52 k52_a k52 1k
rbk53 k53_a k53 1k
rbk54 k54_a k54 1k
rbk55 k55_a k55 1k
rbk56 k56_a k56 1k
rbk57 k57_a k57 1k
rbk58 k58_a k58 1k
rbk59 k59_a k59 1k
rbk60 k60_a k60 1k
rbk61 k61_a k61 1k
rbk62 k62_a k62 1k
rbk63 k63_a k63 1k
rbk64 k64_a k64 1k
rbk65 k65_a k65 1k
rbk66 k66_a k66 1k
rbk67 k67_a k67 1k
rbk68 k68_a k68 1k
rbk69 k69_a k69 1k
rbk70 k70_a k70 1k
rbk71 k71_a k71 1k
rbk72 k72_a k72 1k
rbk73 k73_a k73 1k
rbk74 k74_a k74 1k
rbk75 k75_a k75 1k
rbk76 k76_a k76 1k
rbk77 k77_a k77 1k
rbk78 k78_a k78 1k
rbk79 k79_a k79 1k
rbk80 k80_a k80 1k
rbk81 k81_a k81 1k
rbk82 k82_a k82 1k
rbk83 k83_a k83 1k
rbk84 k84_a k84 1k
rbk85 k85_a k85 1k
rbk86 k86_a k86 1k
rbk87 k87_a k87 1k
rbk88 k88_a k88 1k
rbk89 k89_a k89 1k

.control
save vout clk cmp trim swap supply k42 k43 k44 k45 k46 k47
* bit 5 of segment 8's correction source carries 0.605 of its mobility, so the right code lies about
* 12 steps above 32 and a dead comparator or a logic that never stores a code misses the rows; the
* value leaves the crossing at least 0.19 step from a trial code at every corner (static operating
* points of the extracted core), so that no decision rests on the simulator's tolerance
alter m.xdut.xcorr8.xmb5a.msky130_fd_pr__pfet_01v8 mulu0 = 0.605
alter m.xdut.xcorr8.xmb5b.msky130_fd_pr__pfet_01v8 mulu0 = 0.605
alter m.xdut.xcorr8.xmb5c.msky130_fd_pr__pfet_01v8 mulu0 = 0.605
alter m.xdut.xcorr8.xmb5d.msky130_fd_pr__pfet_01v8 mulu0 = 0.605
* the maximum step and tolerance are those of the convergence record (doc/notes/top_convergence.rst): at
* the low supply of the slow corner a decision of the swapped search needs half the step and a tenth of
* ngspice's default reltol, which the other corners do not
let supply_dc = @vsupply[dc]
if supply_dc < 1.7
  option reltol=1e-4
  tran 0.1n 2300n 0 0.5n
else
  tran 0.1n 2300n 0 1n
end
meas tran vout_zero find v(vout) at=2045n
meas tran vout_full find v(vout) at=2145n
meas tran vout_above_first find v(vout) at=2195n
meas tran vout_below find v(vout) at=2245n
meas tran vout_above find v(vout) at=2295n
let half = 0.5 * v(supply)[0]
meas tran trim_end when v(trim)=half fall=1

* trace the search at every falling clock edge: trial code, input order and decision
set threshold = $&half
linearize k42 k43 k44 k45 k46 k47 swap cmp
set codes = ""
set orders = ""
set decisions = ""
let index = 0
while index < 30
  let sample = (375n + index * 50n) / (time[1] - time[0])
  let trial = 0
  let weight = 1
  foreach bit 42 43 44 45 46 47
    if v(k$bit)[sample] > $threshold
      let trial = trial + weight
    end
    let weight = weight * 2
  end
  let order = v(swap)[sample] gt $threshold
  let decision = v(cmp)[sample] gt $threshold
  set codes = "$codes $&trial"
  set orders = "$orders $&order"
  set decisions = "$decisions $&decision"
  let index = index + 1
end
echo "trace codes:$codes"
echo "trace swap:$orders"
echo "trace cmp:$decisions"

* stored code of segment 8
let code = 0
let weight = 1
foreach bit 42 43 44 45 46 47
  let tmp = v(k$bit)
  if tmp[length(tmp) - 1] > $threshold
    let code = code + weight
  end
  let weight = weight * 2
end
echo "segment8_code = $&code"
.endc
.end
