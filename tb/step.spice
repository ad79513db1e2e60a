Liltrim full-scale and 511 to 512 steps through the clocked path into 2 pF
.include $ROOT/tb/analog_fixture.spice

* codes change at falling clock edges: 0, 1023 from 75 ns, 0 from 175 ns, 511 from 275 ns, 512 from 375 ns
.param t1=75n t2=175n t3=275n t4=375n e=0.2n
vc9 c9_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t4 0 't4+e' {vdd})
vc0 c0_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)
vc1 c1_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)
vc2 c2_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)
vc3 c3_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)
vc4 c4_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)
vc5 c5_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)
vc6 c6_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)
vc7 c7_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)
vc8 c8_src 0 pwl(0 0 t1 0 't1+e' {vdd} t2 {vdd} 't2+e' 0 t3 0 't3+e' {vdd} t4 {vdd} 't4+e' 0)

* reltol 1e-4: at the default 1e-3 a driver's flip-flop lost its state at a falling clock edge in the
* crossing ss, 1.98 V, -40 C (integration error; doc/notes/step_convergence.rst)
.option num_threads=1 reltol=1e-4

.control
save vout clk supply
tran 0.1n 500n 0 1n
* the first clock edge can latch a stale state at slow; the zero level is read after the second
meas tran vout_zero find v(vout) at=95n
meas tran vout_full find v(vout) at=195n
meas tran vout_below find v(vout) at=395n
meas tran vout_final find v(vout) at=500n
* clock edges at half the supply, whatever the corner's supply
let half = 0.5 * v(supply)[0]
let level = v(supply)[0]
set vv = $&level
meas tran edge_fall when v(clk)=half rise=5
meas tran edge_half when v(clk)=half rise=7
meas tran edge_time when v(clk)=half rise=9
linearize vout
wrdata step_vout.txt vout

* Repeat the rise and hold 1023 for 8 us, so the rise is judged against its settled level
* The clock stops after eight edges, so the long hold costs few time points.
alter @vclk[pulse] = [ 0 $vv 0 0.2n 0.2n 24.8n 50n 8 ]
alter @vc0[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc1[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc2[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc3[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc4[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc5[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc6[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc7[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc8[pwl] = [ 0 0 75n 0 75.2n $vv ]
alter @vc9[pwl] = [ 0 0 75n 0 75.2n $vv ]
tran 0.5n 8u 0 2n
let half = 0.5 * v(supply)[0]
meas tran hold_edge when v(clk)=half rise=3
meas tran vout_held find v(vout) at=6u
meas tran vout_settled find v(vout) at=8u
linearize vout
wrdata hold_vout.txt vout
.endc
.end
