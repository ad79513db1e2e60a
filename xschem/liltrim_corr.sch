v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Correction source: 63 identical quarter-LSB legs from vdd, grouped by bit} -200 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=cs}
C {devices/iopin.sym} -600 -270 0 0 {name=p2 lab=dump}
C {devices/ipin.sym} -600 -240 0 0 {name=p3 lab=k0}
C {devices/ipin.sym} -600 -210 0 0 {name=p4 lab=k1}
C {devices/ipin.sym} -600 -180 0 0 {name=p5 lab=k2}
C {devices/ipin.sym} -600 -150 0 0 {name=p6 lab=k3}
C {devices/ipin.sym} -600 -120 0 0 {name=p7 lab=k4}
C {devices/ipin.sym} -600 -90 0 0 {name=p8 lab=k5}
C {devices/ipin.sym} -600 -60 0 0 {name=p9 lab=vbc}
C {devices/iopin.sym} -600 -30 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -600 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 L=13.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=o0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MB1 L=13.5 W=2.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MB2 L=13.5 W=2.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MB3 L=13.5 W=2.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 30 0 0 {name=l14 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MB4 L=13.5 W=2.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=MB5A L=13.5 W=2.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l22 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l23 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MB5B L=13.5 W=2.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l26 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l27 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MB5C L=13.5 W=2.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1770 30 0 0 {name=l30 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l31 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1770 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MB5D L=13.5 W=2.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l34 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l35 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {legs: every bit is made of the same 2.5/13.5 leg, so the bits keep their ratio at every corner} 0 -120 0 0 0.25 0.25 {}
T {sources on vdd: no inner node couples to vbc when cs moves} 0 -95 0 0 0.25 0.25 {}
T {one leg, 0.25 LSB: its gate comes from a diode of the same legs in the bias, so it tracks the units; 34 um2 for 0.02 LSB sigma at the 31 to 32 step} 60 -25 0 0 0.2 0.2 {}
T {bit 5 in four groups of eight legs} 1310 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MON0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l37 sig_type=std_logic lab=o0}
C {devices/lab_pin.sym} 20 430 0 0 {name=l38 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 sig_type=std_logic lab=kb0}
C {devices/lab_pin.sym} 20 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MOFF0 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=o0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l42 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} -20 600 0 0 {name=l43 sig_type=std_logic lab=k0}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=XI0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 800 0 0 {name=l45 sig_type=std_logic lab=k0}
C {devices/lab_pin.sym} 40 800 0 0 {name=l46 sig_type=std_logic lab=kb0}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=MON1 L=0.15 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 0 {name=l47 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 270 430 0 0 {name=l48 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 230 400 0 0 {name=l49 sig_type=std_logic lab=kb1}
C {devices/lab_pin.sym} 270 400 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MOFF1 L=0.15 W=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l51 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 270 630 0 0 {name=l52 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 230 600 0 0 {name=l53 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 270 600 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 250 800 0 0 {name=XI1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 800 0 0 {name=l55 sig_type=std_logic lab=k1}
C {devices/lab_pin.sym} 290 800 0 0 {name=l56 sig_type=std_logic lab=kb1}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MON2 L=0.15 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l57 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 520 430 0 0 {name=l58 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 480 400 0 0 {name=l59 sig_type=std_logic lab=kb2}
C {devices/lab_pin.sym} 520 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MOFF2 L=0.15 W=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l61 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 520 630 0 0 {name=l62 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 480 600 0 0 {name=l63 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 520 600 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 500 800 0 0 {name=XI2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 800 0 0 {name=l65 sig_type=std_logic lab=k2}
C {devices/lab_pin.sym} 540 800 0 0 {name=l66 sig_type=std_logic lab=kb2}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=MON3 L=0.15 W=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 0 {name=l67 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 770 430 0 0 {name=l68 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 730 400 0 0 {name=l69 sig_type=std_logic lab=kb3}
C {devices/lab_pin.sym} 770 400 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=MOFF3 L=0.15 W=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l71 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 770 630 0 0 {name=l72 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 730 600 0 0 {name=l73 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 770 600 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 750 800 0 0 {name=XI3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 800 0 0 {name=l75 sig_type=std_logic lab=k3}
C {devices/lab_pin.sym} 790 800 0 0 {name=l76 sig_type=std_logic lab=kb3}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MON4 L=0.15 W=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l77 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l78 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 980 400 0 0 {name=l79 sig_type=std_logic lab=kb4}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MOFF4 L=0.15 W=0.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l81 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l82 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 980 600 0 0 {name=l83 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 1000 800 0 0 {name=XI4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 800 0 0 {name=l85 sig_type=std_logic lab=k4}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l86 sig_type=std_logic lab=kb4}
C {sky130_fd_pr/pfet_01v8.sym} 1250 400 0 0 {name=MON5 L=0.15 W=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 370 0 0 {name=l87 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1270 430 0 0 {name=l88 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l89 sig_type=std_logic lab=kb5}
C {devices/lab_pin.sym} 1270 400 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 600 0 0 {name=MOFF5 L=0.15 W=0.5 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l91 sig_type=std_logic lab=o5}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l92 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l93 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 1250 800 0 0 {name=XI5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 800 0 0 {name=l95 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 1290 800 0 0 {name=l96 sig_type=std_logic lab=kb5}
T {switches: one 0.5/0.15 pair per leg, so every leg sees the same switch and the bits keep their ratio} 0 300 0 0 0.25 0.25 {}
T {bit switch to the segment's cs} 60 375 0 0 0.2 0.2 {}
T {off: to dump} 60 575 0 0 0.2 0.2 {}
