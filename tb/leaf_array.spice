* Array of leaf cells for probes
* The same segments, LSB cells, dummy and ladders as liltrim_core, built from the leaf schematics. Once the
* core is drawn, signoff simulates its extracted netlist, whose devices are renumbered; a bench that probes a
* device current inside the array uses this copy instead.

.subckt leaf_array vout vref go1 gd1 go2 gd2 go3 gd3 go4 gd4 go5 gd5 go6 gd6 go7 gd7 go8 gd8 go9 gd9 go10 gd10 go11 gd11 go12 gd12 go13 gd13 go14 gd14 go15 gd15
+ gm0 ga0 gm1 ga1 gm2 ga2 gm3 ga3 gm4 ga4 gm5 ga5
+ rep_n dump_n cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vb vc vdd vss

* segments
xseg1 vout vss go1 gd1 cs1 vb vc vdd liltrim_segment
xseg2 vout vss go2 gd2 cs2 vb vc vdd liltrim_segment
xseg3 vout vss go3 gd3 cs3 vb vc vdd liltrim_segment
xseg4 vout vss go4 gd4 cs4 vb vc vdd liltrim_segment
xseg5 vout vss go5 gd5 cs5 vb vc vdd liltrim_segment
xseg6 vout vss go6 gd6 cs6 vb vc vdd liltrim_segment
xseg7 vout vss go7 gd7 cs7 vb vc vdd liltrim_segment
xseg8 vout vss go8 gd8 cs8 vb vc vdd liltrim_segment
xseg9 vout vss go9 gd9 cs9 vb vc vdd liltrim_segment
xseg10 vout vss go10 gd10 cs10 vb vc vdd liltrim_segment
xseg11 vout vss go11 gd11 cs11 vb vc vdd liltrim_segment
xseg12 vout vss go12 gd12 cs12 vb vc vdd liltrim_segment
xseg13 vout vss go13 gd13 cs13 vb vc vdd liltrim_segment
xseg14 vout vss go14 gd14 cs14 vb vc vdd liltrim_segment
xseg15 vout vss go15 gd15 cs15 vb vc vdd liltrim_segment

* LSB cells and dummy
xlsb0 m0 r0 vss gm0 ga0 rep_n dump_n vb vc vdd liltrim_lsb
xlsb1 m1 r1 vss gm1 ga1 rep_n dump_n vb vc vdd liltrim_lsb
xlsb2 m2 r2 vss gm2 ga2 rep_n dump_n vb vc vdd liltrim_lsb
xlsb3 m3 r3 vss gm3 ga3 rep_n dump_n vb vc vdd liltrim_lsb
xlsb4 m4 r4 vss gm4 ga4 rep_n dump_n vb vc vdd liltrim_lsb
xlsb5 vout vref vss gm5 ga5 rep_n dump_n vb vc vdd liltrim_lsb
xdummy r0 vss rep_n dump_n vb vc vdd liltrim_dummy

* ladders and the replica's load
xmain m0 m1 m2 m3 m4 vout vss liltrim_ladder
xreplica r0 r1 r2 r3 r4 vref vss liltrim_ladder
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 mf=1 m=1
.ends leaf_array
