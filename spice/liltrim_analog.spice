* Liltrim analog top: core, correction sources, bias, drivers, decoder, comparator

.subckt liltrim_analog vout ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 clk trim s0 s1 s2 s3 swap cmp_en cmp
+ k0 k1 k2 k3 k4 k5 k6 k7 k8 k9 k10 k11 k12 k13 k14 k15 k16 k17 k18 k19 k20 k21 k22 k23 k24 k25 k26 k27 k28 k29 k30 k31 k32 k33 k34 k35 k36 k37 k38 k39 k40 k41 k42 k43 k44
+ k45 k46 k47 k48 k49 k50 k51 k52 k53 k54 k55 k56 k57 k58 k59 k60 k61 k62 k63 k64 k65 k66 k67 k68 k69 k70 k71 k72 k73 k74 k75 k76 k77 k78 k79 k80 k81 k82 k83 k84 k85 k86 k87 k88 k89
+ vdd vss

* input path
xin0 c0 vss vss vdd vdd cb0 sky130_fd_sc_hd__buf_1
xin1 c1 vss vss vdd vdd cb1 sky130_fd_sc_hd__buf_1
xin2 c2 vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_1
xin3 c3 vss vss vdd vdd cb3 sky130_fd_sc_hd__buf_1
xin4 c4 vss vss vdd vdd cb4 sky130_fd_sc_hd__buf_1
xin5 c5 vss vss vdd vdd cb5 sky130_fd_sc_hd__buf_1
xin6 c6 vss vss vdd vdd cb6 sky130_fd_sc_hd__buf_1
xin7 c7 vss vss vdd vdd cb7 sky130_fd_sc_hd__buf_1
xin8 c8 vss vss vdd vdd cb8 sky130_fd_sc_hd__buf_1
xin9 c9 vss vss vdd vdd cb9 sky130_fd_sc_hd__buf_1
xinclk clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkbuf_4

* decoder and drivers
xdec cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 trim s0 s1 s2 s3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 b4 b5 rep_n dump_n vdd vss liltrim_decoder
xdrv1 t1 clkb go1 gd1 vdd vss liltrim_driver
xdrv2 t2 clkb go2 gd2 vdd vss liltrim_driver
xdrv3 t3 clkb go3 gd3 vdd vss liltrim_driver
xdrv4 t4 clkb go4 gd4 vdd vss liltrim_driver
xdrv5 t5 clkb go5 gd5 vdd vss liltrim_driver
xdrv6 t6 clkb go6 gd6 vdd vss liltrim_driver
xdrv7 t7 clkb go7 gd7 vdd vss liltrim_driver
xdrv8 t8 clkb go8 gd8 vdd vss liltrim_driver
xdrv9 t9 clkb go9 gd9 vdd vss liltrim_driver
xdrv10 t10 clkb go10 gd10 vdd vss liltrim_driver
xdrv11 t11 clkb go11 gd11 vdd vss liltrim_driver
xdrv12 t12 clkb go12 gd12 vdd vss liltrim_driver
xdrv13 t13 clkb go13 gd13 vdd vss liltrim_driver
xdrv14 t14 clkb go14 gd14 vdd vss liltrim_driver
xdrv15 t15 clkb go15 gd15 vdd vss liltrim_driver
xdrvl0 b0 clkb gm0 ga0 vdd vss liltrim_driver_lsb
xdrvl1 b1 clkb gm1 ga1 vdd vss liltrim_driver_lsb
xdrvl2 b2 clkb gm2 ga2 vdd vss liltrim_driver_lsb
xdrvl3 b3 clkb gm3 ga3 vdd vss liltrim_driver_lsb
xdrvl4 b4 clkb gm4 ga4 vdd vss liltrim_driver_lsb
xdrvl5 b5 clkb gm5 ga5 vdd vss liltrim_driver_lsb

* array and ladders
xcore vout vref go1 gd1 go2 gd2 go3 gd3 go4 gd4 go5 gd5 go6 gd6 go7 gd7 go8 gd8 go9 gd9 go10 gd10 go11 gd11 go12 gd12 go13 gd13 go14 gd14 go15 gd15
+ gm0 ga0 gm1 ga1 gm2 ga2 gm3 ga3 gm4 ga4 gm5 ga5
+ rep_n dump_n cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vb vc vdd vss liltrim_core

* correction sources; segment k takes k(6k-6) to k(6k-1), MSB last
xcorr1 cs1 vss k0 k1 k2 k3 k4 k5 vbc vdd vss liltrim_corr
xcorr2 cs2 vss k6 k7 k8 k9 k10 k11 vbc vdd vss liltrim_corr
xcorr3 cs3 vss k12 k13 k14 k15 k16 k17 vbc vdd vss liltrim_corr
xcorr4 cs4 vss k18 k19 k20 k21 k22 k23 vbc vdd vss liltrim_corr
xcorr5 cs5 vss k24 k25 k26 k27 k28 k29 vbc vdd vss liltrim_corr
xcorr6 cs6 vss k30 k31 k32 k33 k34 k35 vbc vdd vss liltrim_corr
xcorr7 cs7 vss k36 k37 k38 k39 k40 k41 vbc vdd vss liltrim_corr
xcorr8 cs8 vss k42 k43 k44 k45 k46 k47 vbc vdd vss liltrim_corr
xcorr9 cs9 vss k48 k49 k50 k51 k52 k53 vbc vdd vss liltrim_corr
xcorr10 cs10 vss k54 k55 k56 k57 k58 k59 vbc vdd vss liltrim_corr
xcorr11 cs11 vss k60 k61 k62 k63 k64 k65 vbc vdd vss liltrim_corr
xcorr12 cs12 vss k66 k67 k68 k69 k70 k71 vbc vdd vss liltrim_corr
xcorr13 cs13 vss k72 k73 k74 k75 k76 k77 vbc vdd vss liltrim_corr
xcorr14 cs14 vss k78 k79 k80 k81 k82 k83 vbc vdd vss liltrim_corr
xcorr15 cs15 vss k84 k85 k86 k87 k88 k89 vbc vdd vss liltrim_corr

* bias
xbias ibias vb vc vbc vdd vss liltrim_bias

* calibration comparator
xpre vout vref swap cmp_en vb pre_p pre_n vdd vss liltrim_preamp
xlatch pre_p pre_n clkb cmp_en cmp vdd vss liltrim_latch

* wire estimates for the routes outside the drawn core: the latch's clock spine, the drivers' lines to
* the core's switch and route gates, and vref to the comparator; the core's own gate bars are in its extraction
cw_clkb clkb vss 200f
cw_go1 go1 vss 15f
cw_gd1 gd1 vss 15f
cw_go2 go2 vss 15f
cw_gd2 gd2 vss 15f
cw_go3 go3 vss 15f
cw_gd3 gd3 vss 15f
cw_go4 go4 vss 15f
cw_gd4 gd4 vss 15f
cw_go5 go5 vss 15f
cw_gd5 gd5 vss 15f
cw_go6 go6 vss 15f
cw_gd6 gd6 vss 15f
cw_go7 go7 vss 15f
cw_gd7 gd7 vss 15f
cw_go8 go8 vss 15f
cw_gd8 gd8 vss 15f
cw_go9 go9 vss 15f
cw_gd9 gd9 vss 15f
cw_go10 go10 vss 15f
cw_gd10 gd10 vss 15f
cw_go11 go11 vss 15f
cw_gd11 gd11 vss 15f
cw_go12 go12 vss 15f
cw_gd12 gd12 vss 15f
cw_go13 go13 vss 15f
cw_gd13 gd13 vss 15f
cw_go14 go14 vss 15f
cw_gd14 gd14 vss 15f
cw_go15 go15 vss 15f
cw_gd15 gd15 vss 15f
cw_gm0 gm0 vss 10f
cw_ga0 ga0 vss 10f
cw_gm1 gm1 vss 10f
cw_ga1 ga1 vss 10f
cw_gm2 gm2 vss 10f
cw_ga2 ga2 vss 10f
cw_gm3 gm3 vss 10f
cw_ga3 ga3 vss 10f
cw_gm4 gm4 vss 10f
cw_ga4 ga4 vss 10f
cw_gm5 gm5 vss 10f
cw_ga5 ga5 vss 10f
cw_rep_n rep_n vss 40f
cw_dump_n dump_n vss 40f
cw_vref_cmp vref vss 30f
.ends liltrim_analog
