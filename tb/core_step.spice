Liltrim extracted core: 511 to 512 step from the switch drivers into 2 pF
.option num_threads=1
.include $ROOT/build/xschem/liltrim_driver.spice
.include $ROOT/build/xschem/liltrim_driver_lsb.spice
.include $ROOT/build/xschem/liltrim_bias.spice
.include $ROOT/build/xschem/liltrim_corr.spice

* supply and bench bias sink
vsupply supply 0 {vdd}
iibias ibias 0 25u
ribias ibias 0 10meg
xbias ibias vb vc vbc supply 0 liltrim_bias

* update clock, 20 MHz, 200 ps edges, 50 Ohm source, buffered as in the analog top
vclk clk_src 0 pulse(0 {vdd} 0 0.2n 0.2n 24.8n 50n)
rclk clk_src clk 50
xinclk clk 0 0 supply supply clkb sky130_fd_sc_hd__clkbuf_4
cw_clkb clkb 0 200f

* decoded code at falling clock edges: 0, 1023 from 75 ns, 511 from 225 ns, 512 from 375 ns
.param tf=75n tb=225n ta=375n e=0.2n
vlow low_src 0 pwl(0 0 tf 0 'tf+e' {vdd})
vmid mid_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0 ta 0 'ta+e' {vdd})
vhigh high_src 0 pwl(0 0 tf 0 'tf+e' {vdd} tb {vdd} 'tb+e' 0)
vlsb lsb_src 0 pwl(0 0 tf 0 'tf+e' {vdd} ta {vdd} 'ta+e' 0)
rt1 low_src t1 50
rt2 low_src t2 50
rt3 low_src t3 50
rt4 low_src t4 50
rt5 low_src t5 50
rt6 low_src t6 50
rt7 low_src t7 50
rt8 mid_src t8 50
rt9 high_src t9 50
rt10 high_src t10 50
rt11 high_src t11 50
rt12 high_src t12 50
rt13 high_src t13 50
rt14 high_src t14 50
rt15 high_src t15 50
rb0 lsb_src b0 50
rb1 lsb_src b1 50
rb2 lsb_src b2 50
rb3 lsb_src b3 50
rb4 lsb_src b4 50
rb5 lsb_src b5 50

* switch drivers, one per switch group
xdrv1 t1 clkb go1 gd1 supply 0 liltrim_driver
xdrv2 t2 clkb go2 gd2 supply 0 liltrim_driver
xdrv3 t3 clkb go3 gd3 supply 0 liltrim_driver
xdrv4 t4 clkb go4 gd4 supply 0 liltrim_driver
xdrv5 t5 clkb go5 gd5 supply 0 liltrim_driver
xdrv6 t6 clkb go6 gd6 supply 0 liltrim_driver
xdrv7 t7 clkb go7 gd7 supply 0 liltrim_driver
xdrv8 t8 clkb go8 gd8 supply 0 liltrim_driver
xdrv9 t9 clkb go9 gd9 supply 0 liltrim_driver
xdrv10 t10 clkb go10 gd10 supply 0 liltrim_driver
xdrv11 t11 clkb go11 gd11 supply 0 liltrim_driver
xdrv12 t12 clkb go12 gd12 supply 0 liltrim_driver
xdrv13 t13 clkb go13 gd13 supply 0 liltrim_driver
xdrv14 t14 clkb go14 gd14 supply 0 liltrim_driver
xdrv15 t15 clkb go15 gd15 supply 0 liltrim_driver
xdrvl0 b0 clkb gm0 ga0 supply 0 liltrim_driver_lsb
xdrvl1 b1 clkb gm1 ga1 supply 0 liltrim_driver_lsb
xdrvl2 b2 clkb gm2 ga2 supply 0 liltrim_driver_lsb
xdrvl3 b3 clkb gm3 ga3 supply 0 liltrim_driver_lsb
xdrvl4 b4 clkb gm4 ga4 supply 0 liltrim_driver_lsb
xdrvl5 b5 clkb gm5 ga5 supply 0 liltrim_driver_lsb

* gate wires between the drivers and the core, estimates as in the analog top
cw_go1 go1 0 15f
cw_gd1 gd1 0 15f
cw_go2 go2 0 15f
cw_gd2 gd2 0 15f
cw_go3 go3 0 15f
cw_gd3 gd3 0 15f
cw_go4 go4 0 15f
cw_gd4 gd4 0 15f
cw_go5 go5 0 15f
cw_gd5 gd5 0 15f
cw_go6 go6 0 15f
cw_gd6 gd6 0 15f
cw_go7 go7 0 15f
cw_gd7 gd7 0 15f
cw_go8 go8 0 15f
cw_gd8 gd8 0 15f
cw_go9 go9 0 15f
cw_gd9 gd9 0 15f
cw_go10 go10 0 15f
cw_gd10 gd10 0 15f
cw_go11 go11 0 15f
cw_gd11 gd11 0 15f
cw_go12 go12 0 15f
cw_gd12 gd12 0 15f
cw_go13 go13 0 15f
cw_gd13 gd13 0 15f
cw_go14 go14 0 15f
cw_gd14 gd14 0 15f
cw_go15 go15 0 15f
cw_gd15 gd15 0 15f
cw_gm0 gm0 0 10f
cw_ga0 ga0 0 10f
cw_gm1 gm1 0 10f
cw_ga1 ga1 0 10f
cw_gm2 gm2 0 10f
cw_ga2 ga2 0 10f
cw_gm3 gm3 0 10f
cw_ga3 ga3 0 10f
cw_gm4 gm4 0 10f
cw_ga4 ga4 0 10f
cw_gm5 gm5 0 10f
cw_ga5 ga5 0 10f

* normal mode: the trim route held to dump through 1 kOhm pins
rlow lo_pin 0 1k
rhigh supply hi_pin 1k

* extracted core into the 2 pF load
xcore vout vref go1 gd1 go2 gd2 go3 gd3 go4 gd4 go5 gd5 go6 gd6 go7 gd7 go8 gd8 go9 gd9 go10 gd10 go11 gd11 go12 gd12 go13 gd13 go14 gd14 go15 gd15
+ gm0 ga0 gm1 ga1 gm2 ga2 gm3 ga3 gm4 ga4 gm5 ga5
+ hi_pin lo_pin cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vb vc supply 0 liltrim_core
cload vout 0 2p

* correction sources at code 32
xcorr1 cs1 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr2 cs2 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr3 cs3 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr4 cs4 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr5 cs5 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr6 cs6 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr7 cs7 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr8 cs8 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr9 cs9 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr10 cs10 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr11 cs11 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr12 cs12 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr13 cs13 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr14 cs14 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr
xcorr15 cs15 0 lo_pin lo_pin lo_pin lo_pin lo_pin hi_pin vbc supply 0 liltrim_corr

* Start the operating point near the bias; without it the op falls back to gmin stepping
.nodeset v(vb)={vdd-1.2} v(vbc)={vdd-1.2} v(vc)={vdd-0.85} v(xbias.nd)=0.6

* reltol 1e-5: at 1e-3 and 1e-4 the carry glitch, and with it the settling time, still moved with the tolerance
.options klu reltol=1e-5

.control
save vout clk supply
tran 0.1n 520n 0 1n
meas tran vout_zero find v(vout) at=70n
meas tran vout_full find v(vout) at=220n
meas tran vout_below find v(vout) at=370n
meas tran vout_final find v(vout) at=520n
* the clock edge at half the supply, whatever the corner's supply
let half = 0.5 * v(supply)[0]
meas tran edge_time when v(clk)=half rise=9
linearize vout
wrdata step_vout.txt vout
.endc
.end
