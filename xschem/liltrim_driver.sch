v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=gate_on}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=gate_off}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -10 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -90 10 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 90 -10 0 0 {name=l3 sig_type=std_logic lab=q}
C {sky130_stdcells/inv_2.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 0 0 0 {name=l4 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 340 0 0 0 {name=l5 sig_type=std_logic lab=q_n}
C {sky130_stdcells/inv_4.sym} 450 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 410 0 0 0 {name=l6 sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 490 0 0 0 {name=l7 sig_type=std_logic lab=q_buf}
C {sky130_stdcells/inv_4.sym} 600 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=q_buf}
C {devices/lab_pin.sym} 640 0 0 0 {name=l9 sig_type=std_logic lab=q_buf_n}
T {inv_4 for sharp edges into 6 um of NOR gate} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=q_buf}
C {devices/lab_pin.sym} 20 330 0 0 {name=l12 sig_type=std_logic lab=stack_on}
C {devices/lab_pin.sym} 20 300 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=M2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 390 0 0 {name=l14 sig_type=std_logic lab=stack_on}
C {devices/lab_pin.sym} -20 420 0 0 {name=l15 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 20 420 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 420 0 0 {name=M3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 390 0 0 {name=l18 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 230 420 0 0 {name=l19 sig_type=std_logic lab=q_buf}
C {devices/lab_pin.sym} 270 450 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 420 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 540 0 0 {name=M4
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 510 0 0 {name=l22 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 230 540 0 0 {name=l23 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 270 570 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 540 0 0 {name=l25 sig_type=std_logic lab=vss}
T {4 um sets the 100 to 300 ps overlap (series rise into 30 fF: 13 fF of switch, 17 fF of wire)} 60 290 0 0 0.2 0.2 {}
T {feedback device at the output, so the stack node is precharged} 60 410 0 0 0.2 0.2 {}
T {2 um so the falling gate leads} 310 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M5
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l27 sig_type=std_logic lab=q_buf_n}
C {devices/lab_pin.sym} 20 730 0 0 {name=l28 sig_type=std_logic lab=stack_off}
C {devices/lab_pin.sym} 20 700 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 820 0 0 {name=M6
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 790 0 0 {name=l30 sig_type=std_logic lab=stack_off}
C {devices/lab_pin.sym} -20 820 0 0 {name=l31 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 20 850 0 0 {name=l32 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 20 820 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 820 0 0 {name=M7
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 790 0 0 {name=l34 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 230 820 0 0 {name=l35 sig_type=std_logic lab=q_buf_n}
C {devices/lab_pin.sym} 270 850 0 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 820 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 940 0 0 {name=M8
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 910 0 0 {name=l38 sig_type=std_logic lab=gate_off}
C {devices/lab_pin.sym} 230 940 0 0 {name=l39 sig_type=std_logic lab=gate_on}
C {devices/lab_pin.sym} 270 970 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 940 0 0 {name=l41 sig_type=std_logic lab=vss}
T {4 um sets the 100 to 300 ps overlap (series rise into 30 fF: 13 fF of switch, 17 fF of wire)} 60 690 0 0 0.2 0.2 {}
T {feedback device at the output, so the stack node is precharged} 60 810 0 0 0.2 0.2 {}
T {2 um so the falling gate leads} 310 930 0 0 0.2 0.2 {}
