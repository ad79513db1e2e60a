* Pin fixture for benches of the analog top: supply, bias sink, clock and code pins
* The bench supplies the code sources c0_src to c9_src and instantiates the analog top on node supply;
* a node named vdd there would be read as the supply parameter.

.include $ROOT/spice/liltrim_analog.spice
.nodeset v(xdut.vb)={vdd-1.2} v(xdut.vbc)={vdd-1.2} v(xdut.vc)={vdd-0.85} v(xdut.xbias.nd)=0.6

* supply and bench bias sink
vsupply supply 0 {vdd}
iibias ibias 0 25u
ribias ibias 0 10meg

* update clock, 20 MHz, 200 ps edges, 50 Ohm source
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50

* code pins through 50 Ohm
rc0 c0_src c0 50
rc1 c1_src c1 50
rc2 c2_src c2 50
rc3 c3_src c3 50
rc4 c4_src c4 50
rc5 c5_src c5 50
rc6 c6_src c6 50
rc7 c7_src c7 50
rc8 c8_src c8 50
rc9 c9_src c9 50

* KLU: about twice as fast as Sparse 1.3 on this circuit
.options klu
