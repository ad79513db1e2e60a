v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration latch} -400 -1000 0 0 0.6 0.6 {}
C {devices/ipin.sym} -900 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 -760 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -900 -720 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -900 -680 0 0 {name=p4 lab=en}
C {devices/opin.sym} -900 -640 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -900 -600 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -900 -560 0 0 {name=p7 lab=vss}
C {sky130_stdcells/nand2_1.sym} -600 -500 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -660 -520 0 0 {name=l8 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -660 -480 0 0 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -540 -500 0 0 {name=l10 sig_type=std_logic lab=strobe_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l12 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -500 0 0 {name=M2 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -470 0 0 {name=l15 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l16 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -180 -530 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -180 -500 0 0 {name=l18 sig_type=std_logic lab=tail}
T {lvt for drive at 0.58 to 0.86 V input common mode; 12 um2, since the 2 um2 pair gave 7 mV sigma} -160 -545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -500 0 0 {name=M3 L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 0 {name=l19 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l20 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 -530 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l22 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -300 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l23 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l24 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l25 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l27 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l28 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l29 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 0 {name=l31 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l32 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} -180 -70 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l35 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l36 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -530 0 0 {name=l39 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l40 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 520 -470 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -500 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l43 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l44 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -300 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l47 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l48 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l51 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l52 sig_type=std_logic lab=strobe_n}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 0 200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 200 0 0 {name=l55 sig_type=std_logic lab=side_n}
C {devices/lab_pin.sym} 40 200 0 0 {name=l56 sig_type=std_logic lab=set_n}
T {equal loads so the held state sets no offset} 40 190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 200 0 0 {name=l57 sig_type=std_logic lab=side_p}
C {devices/lab_pin.sym} 340 200 0 0 {name=l58 sig_type=std_logic lab=reset_n}
C {sky130_stdcells/nand2_1.sym} 0 400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60 380 0 0 {name=l59 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} -60 420 0 0 {name=l60 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 60 400 0 0 {name=l61 sig_type=std_logic lab=out}
C {sky130_stdcells/nand2_1.sym} 300 400 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 380 0 0 {name=l62 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 240 420 0 0 {name=l63 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 360 400 0 0 {name=l64 sig_type=std_logic lab=out_n}
C {sky130_stdcells/nand2_1.sym} 600 200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 540 180 0 0 {name=l65 sig_type=std_logic lab=set_n}
C {devices/lab_pin.sym} 540 220 0 0 {name=l66 sig_type=std_logic lab=reset_n}
C {devices/lab_pin.sym} 660 200 0 0 {name=l67 sig_type=std_logic lab=equalize}
T {high once either side has resolved, low in reset} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l68 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 580 400 0 0 {name=l69 sig_type=std_logic lab=equalize}
C {devices/lab_pin.sym} 620 430 0 0 {name=l70 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 400 0 0 {name=l71 sig_type=std_logic lab=vss}
T {shorts the preamplifier outputs from the decision to the end of the strobe, so the next trial starts with no trace of this one; one finger keeps both junctions equal} 640 355 0 0 0.2 0.2 {}
T {lvt, 8 um: at 1.62 V the outputs sit up to 0.86 V, where the standard 4 um device was at threshold and the preamplifier kept a gain of 3 to 8 while shorted} 640 445 0 0 0.2 0.2 {}
