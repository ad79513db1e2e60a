v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration preamplifier} -400 -1000 0 0 0.6 0.6 {}
C {devices/ipin.sym} -900 -800 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -900 -760 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -900 -720 0 0 {name=p3 lab=swap}
C {devices/ipin.sym} -900 -680 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -900 -640 0 0 {name=p5 lab=vb}
C {devices/opin.sym} -900 -600 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -900 -560 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -900 -520 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -900 -480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -400 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -370 0 0 {name=l1 sig_type=std_logic lab=swap_n}
C {devices/lab_pin.sym} -620 -400 0 0 {name=l2 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} -580 -430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -250 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -280 0 0 {name=l5 sig_type=std_logic lab=swap_n}
C {devices/lab_pin.sym} -620 -250 0 0 {name=l6 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} -580 -220 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -50 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -20 0 0 {name=l9 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -620 -50 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -580 -80 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -580 -50 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 70 0 0 {name=l13 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} -620 100 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -580 130 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -400 0 0 {name=M5 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l17 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l18 sig_type=std_logic lab=swap_n}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l19 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {16 um, 40 to 55 Ohm: the switch noise reaches the gate without the 2 pF of the ladder, and 2 um gave a fifth of the decision noise} -260 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -250 0 0 {name=M6 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -280 0 0 {name=l21 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -320 -250 0 0 {name=l22 sig_type=std_logic lab=swap_n}
C {devices/lab_pin.sym} -280 -220 0 0 {name=l23 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} -280 -250 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=M7 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l25 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l26 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l27 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 50 0 0 {name=M8 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 20 0 0 {name=l29 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -320 50 0 0 {name=l30 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} -280 80 0 0 {name=l31 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} -280 50 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M10 L=5 W=40 nf=4 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l33 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l34 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {40 bias units, 250 uA: with the pair, loads and sinks scaled alike, the gain stays and the own noise falls by a fifth} 40 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -450 0 0 {name=M20 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l38 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l39 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {tail switch, 100 mV at 250 uA} 40 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -450 0 0 {name=M21 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -420 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 230 -450 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 270 -480 0 0 {name=l43 sig_type=std_logic lab=tail_src}
C {devices/lab_pin.sym} 270 -450 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {idle path: the tail units stay in saturation, so turning on moves no charge on vb} 290 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=M22 L=0.5 W=500 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l46 sig_type=std_logic lab=gate_a}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {hvt for headroom, 250 um2 for matching, widened with the tail at the same current density; wider still loads the inputs, whose settling after a large trial became the memory} 40 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -200 0 0 {name=M23 L=0.5 W=500 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l50 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l51 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=2.85 L=80.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 130 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l55 sig_type=std_logic lab=vss}
T {9.2 kOhm, 0.8 of the former load for 1.25 times the current: gain 14 at fast, 0.25 V left on the pair at ff, 1.62 V, 105 C, res high} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=R2 W=2.85 L=80.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 0 {name=l56 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 130 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 100 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M30 L=5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l59 sig_type=std_logic lab=sink_g}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l60 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {one bias unit feeds the sink mirror} 640 -745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=M31 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l63 sig_type=std_logic lab=sink_g}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l64 sig_type=std_logic lab=sink_g}
C {devices/lab_pin.sym} 620 -420 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -450 0 0 {name=l66 sig_type=std_logic lab=vss}
T {long for a large overdrive, so the sinks add little noise} 640 -495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M32 L=8 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l67 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l68 sig_type=std_logic lab=sink_g}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l70 sig_type=std_logic lab=vss}
T {takes 47 uA of the 125 uA, so the loads drop about 0.7 V and the pair keeps its headroom} 640 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M33 L=8 W=30 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 0 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l72 sig_type=std_logic lab=sink_g}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=M26 L=1 W=58 nf=29 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l76 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 620 130 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 100 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {gate capacitor in inversion, about 0.4 pF: the oxide moves 4% over the corners where a MIM moves 12% with the loads, so the fast corner keeps a 5 ns time constant while slow and hot stays under 6.5 ns} 640 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=M27 L=1 W=58 nf=29 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l78 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 920 130 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 100 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {lvt, so the channel stays inverted with the outputs at 0.86 V on 1.62 V} 940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 350 0 0 {name=l80 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 20 380 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 350 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 0 {name=l83 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 350 0 0 {name=l84 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 380 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 350 0 0 {name=l86 sig_type=std_logic lab=vss}
