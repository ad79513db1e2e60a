v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: vb from the bench current, vc for the cascodes, vbc for the correction legs} -200 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -600 -270 0 0 {name=p2 lab=vb}
C {devices/iopin.sym} -600 -240 0 0 {name=p3 lab=vc}
C {devices/opin.sym} -600 -225 0 0 {name=p6 lab=vbc}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD1 L=5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {reference: four units as a diode, 6.25 uA each from the 25 uA sink} 60 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MD2 L=5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 30 0 0 {name=l6 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MD3 L=5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MD4 L=5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 770 30 0 0 {name=l14 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {the sink draws 25 uA from the diode through RB} 0 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 0 0 0 {name=RB L=4 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {isolates the pin's capacitance from vbr} 1230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CB W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l21 sig_type=std_logic lab=vbr}
T {3.2 pF to vdd, filters the reference} 1430 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MM1 L=5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 20 300 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {two units: 12.5 uA, mirrored four times for vc and 64 times for vb} 60 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MM2 L=5 W=40 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 330 0 0 {name=l27 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 230 300 0 0 {name=l28 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 270 300 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l30 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 600 0 0 {name=l32 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l33 sig_type=std_logic lab=vss}
T {nmos mirror, long for ro} 60 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN2 L=2 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l34 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 320 630 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l36 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 600 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MV L=0.5 W=0.8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 930 0 0 {name=l39 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 280 900 0 0 {name=l40 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 320 900 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {vc diode: cs lands 0.3 V under vdd, slow cold to fast hot} 360 875 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CC W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 930 0 0 {name=l43 sig_type=std_logic lab=vc}
T {3.2 pF to vdd} 830 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 900 0 0 {name=MCC L=4 W=10 nf=1 mult=60 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 930 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l46 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1120 900 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {MOS decoupling, 20 pF: a full-scale jump kicks vc by 0.6 mV instead of 3 mV; 4 um channels keep it within 1 ns} 1160 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1100 0 0 {name=MV2 L=0.5 W=0.8 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1130 0 0 {name=l49 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l50 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 320 1100 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {three more copies of the diode: with 50 uA in all, vc is a 2.5 kOhm node instead of 10 kOhm} 360 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=MN3 L=2 W=4 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l52 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l54 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l55 sig_type=std_logic lab=vss}
T {800 uA into the vb copy} 360 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MO L=5 W=40 nf=4 mult=128 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l57 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l58 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {vb copy: 128 units as a diode at the reference's 6.25 uA each; the array's 450 pF of gates sees 110 Ohm instead of 3.5 kOhm, so a full-scale kick recovers in about 60 ns instead of 1.6 us} 860 1375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=MNC L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1670 0 0 {name=l60 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l62 sig_type=std_logic lab=nd}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l63 sig_type=std_logic lab=vss}
T {12.5 uA into the leg diode; drawn as MN3, whose drain sits within 10 mV of vbc at vb, so the output conductance cancels in the ratio} 360 1675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1700 0 0 {name=MDCA L=13.5 W=2.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1670 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 1730 0 0 {name=l65 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l66 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 820 1700 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1700 0 0 {name=MDCB L=13.5 W=2.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 1670 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 1730 0 0 {name=l69 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1030 1700 0 0 {name=l70 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1070 1700 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1700 0 0 {name=MDCC L=13.5 W=2.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1670 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l73 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l74 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1320 1700 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1550 1700 0 0 {name=MDCD L=13.5 W=2.5 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1570 1670 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 1730 0 0 {name=l77 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1530 1700 0 0 {name=l78 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1570 1700 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {leg diode: 64 of the correction source's own 2.5/13.5 legs at 195 nA, so every leg carries a 32nd of a unit at any temperature, supply and corner; four groups for the mismatch draw} 860 1640 0 0 0.2 0.2 {}
