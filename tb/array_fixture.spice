* Static array fixture: correction sources, bias and static switch gates around an array
* Gate sources are named after the node they drive, so benches alter them (0 = switch on). The bench
* instantiates the array as xcore, with every segment and LSB cell in dump at first.

* bench bias sink, 10 MOhm source resistance
iibias ibias 0 25u
ribias ibias 0 10meg
xbias ibias vb vc vbc vdd 0 liltrim_bias

cload vout 0 2p

vgo1 go1 0 {vdd}
vgd1 gd1 0 0
vgo2 go2 0 {vdd}
vgd2 gd2 0 0
vgo3 go3 0 {vdd}
vgd3 gd3 0 0
vgo4 go4 0 {vdd}
vgd4 gd4 0 0
vgo5 go5 0 {vdd}
vgd5 gd5 0 0
vgo6 go6 0 {vdd}
vgd6 gd6 0 0
vgo7 go7 0 {vdd}
vgd7 gd7 0 0
vgo8 go8 0 {vdd}
vgd8 gd8 0 0
vgo9 go9 0 {vdd}
vgd9 gd9 0 0
vgo10 go10 0 {vdd}
vgd10 gd10 0 0
vgo11 go11 0 {vdd}
vgd11 gd11 0 0
vgo12 go12 0 {vdd}
vgd12 gd12 0 0
vgo13 go13 0 {vdd}
vgd13 gd13 0 0
vgo14 go14 0 {vdd}
vgd14 gd14 0 0
vgo15 go15 0 {vdd}
vgd15 gd15 0 0
vgm0 gm0 0 {vdd}
vga0 ga0 0 0
vgm1 gm1 0 {vdd}
vga1 ga1 0 0
vgm2 gm2 0 {vdd}
vga2 ga2 0 0
vgm3 gm3 0 {vdd}
vga3 ga3 0 0
vgm4 gm4 0 {vdd}
vga4 ga4 0 0
vgm5 gm5 0 {vdd}
vga5 ga5 0 0
vrep_n rep_n 0 {vdd}
vdump_n dump_n 0 0

* correction sources at code 32
xcorr1 cs1 0 k0 k1 k2 k3 k4 k5 vbc vdd 0 liltrim_corr
xcorr2 cs2 0 k6 k7 k8 k9 k10 k11 vbc vdd 0 liltrim_corr
xcorr3 cs3 0 k12 k13 k14 k15 k16 k17 vbc vdd 0 liltrim_corr
xcorr4 cs4 0 k18 k19 k20 k21 k22 k23 vbc vdd 0 liltrim_corr
xcorr5 cs5 0 k24 k25 k26 k27 k28 k29 vbc vdd 0 liltrim_corr
xcorr6 cs6 0 k30 k31 k32 k33 k34 k35 vbc vdd 0 liltrim_corr
xcorr7 cs7 0 k36 k37 k38 k39 k40 k41 vbc vdd 0 liltrim_corr
xcorr8 cs8 0 k42 k43 k44 k45 k46 k47 vbc vdd 0 liltrim_corr
xcorr9 cs9 0 k48 k49 k50 k51 k52 k53 vbc vdd 0 liltrim_corr
xcorr10 cs10 0 k54 k55 k56 k57 k58 k59 vbc vdd 0 liltrim_corr
xcorr11 cs11 0 k60 k61 k62 k63 k64 k65 vbc vdd 0 liltrim_corr
xcorr12 cs12 0 k66 k67 k68 k69 k70 k71 vbc vdd 0 liltrim_corr
xcorr13 cs13 0 k72 k73 k74 k75 k76 k77 vbc vdd 0 liltrim_corr
xcorr14 cs14 0 k78 k79 k80 k81 k82 k83 vbc vdd 0 liltrim_corr
xcorr15 cs15 0 k84 k85 k86 k87 k88 k89 vbc vdd 0 liltrim_corr
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vk3 k3 0 0
vk4 k4 0 0
vk5 k5 0 {vdd}
vk6 k6 0 0
vk7 k7 0 0
vk8 k8 0 0
vk9 k9 0 0
vk10 k10 0 0
vk11 k11 0 {vdd}
vk12 k12 0 0
vk13 k13 0 0
vk14 k14 0 0
vk15 k15 0 0
vk16 k16 0 0
vk17 k17 0 {vdd}
vk18 k18 0 0
vk19 k19 0 0
vk20 k20 0 0
vk21 k21 0 0
vk22 k22 0 0
vk23 k23 0 {vdd}
vk24 k24 0 0
vk25 k25 0 0
vk26 k26 0 0
vk27 k27 0 0
vk28 k28 0 0
vk29 k29 0 {vdd}
vk30 k30 0 0
vk31 k31 0 0
vk32 k32 0 0
vk33 k33 0 0
vk34 k34 0 0
vk35 k35 0 {vdd}
vk36 k36 0 0
vk37 k37 0 0
vk38 k38 0 0
vk39 k39 0 0
vk40 k40 0 0
vk41 k41 0 {vdd}
vk42 k42 0 0
vk43 k43 0 0
vk44 k44 0 0
vk45 k45 0 0
vk46 k46 0 0
vk47 k47 0 {vdd}
vk48 k48 0 0
vk49 k49 0 0
vk50 k50 0 0
vk51 k51 0 0
vk52 k52 0 0
vk53 k53 0 {vdd}
vk54 k54 0 0
vk55 k55 0 0
vk56 k56 0 0
vk57 k57 0 0
vk58 k58 0 0
vk59 k59 0 {vdd}
vk60 k60 0 0
vk61 k61 0 0
vk62 k62 0 0
vk63 k63 0 0
vk64 k64 0 0
vk65 k65 0 {vdd}
vk66 k66 0 0
vk67 k67 0 0
vk68 k68 0 0
vk69 k69 0 0
vk70 k70 0 0
vk71 k71 0 {vdd}
vk72 k72 0 0
vk73 k73 0 0
vk74 k74 0 0
vk75 k75 0 0
vk76 k76 0 0
vk77 k77 0 {vdd}
vk78 k78 0 0
vk79 k79 0 0
vk80 k80 0 0
vk81 k81 0 0
vk82 k82 0 0
vk83 k83 0 {vdd}
vk84 k84 0 0
vk85 k85 0 0
vk86 k86 0 0
vk87 k87 0 0
vk88 k88 0 0
vk89 k89 0 {vdd}

* Start the operating point near the bias; without it every op falls back to gmin stepping
.nodeset v(vb)={vdd-1.2} v(vbc)={vdd-1.2} v(vc)={vdd-0.85} v(xbias.nd)=0.6

* KLU: about twice as fast as Sparse 1.3 on this circuit
.options klu
