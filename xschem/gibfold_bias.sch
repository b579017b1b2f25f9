v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 80 0 0 {name=p3 lab=REPP}
C {ipin.sym} -800 120 0 0 {name=p4 lab=REPN}
C {opin.sym} -800 160 0 0 {name=p5 lab=VBN}
C {opin.sym} -800 200 0 0 {name=p6 lab=VTAIL}
C {opin.sym} -800 240 0 0 {name=p7 lab=VCAS}
C {opin.sym} -800 280 0 0 {name=p8 lab=VBT0}
C {opin.sym} -800 320 0 0 {name=p9 lab=VBT1}
C {opin.sym} -800 360 0 0 {name=p10 lab=VBT2}
C {opin.sym} -800 400 0 0 {name=p11 lab=VBC}
C {ipin.sym} -800 440 0 0 {name=p12 lab=VREFP}
C {ipin.sym} -800 480 0 0 {name=p13 lab=VREFN}
T {gibfold_bias: reference-tracking preamp bias, constant-gm core, fold-range servo and bias lines} 0 -600 0 0 0.4 0.4 {}
T {Constant-gm core and start-up} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=VP}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=VP}
C {lab_pin.sym} 20 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {core mirror, 17.6 uA} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l16 sig_type=std_logic lab=VN}
C {lab_pin.sym} 480 0 0 0 {name=l17 sig_type=std_logic lab=VP}
C {lab_pin.sym} 520 -30 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 L=1.2 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l20 sig_type=std_logic lab=VN}
C {lab_pin.sym} -20 300 0 0 {name=l21 sig_type=std_logic lab=VN}
C {lab_pin.sym} 20 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {preamp pair density, so gm tracks it} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN2[3:0] L=1.2 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l24 sig_type=std_logic lab=VP}
C {lab_pin.sym} 480 300 0 0 {name=l25 sig_type=std_logic lab=VN}
C {lab_pin.sym} 520 330 0 0 {name=l26 sig_type=std_logic lab=RS}
C {lab_pin.sym} 520 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {K = 4 as separate units} 560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 600 0 0 {name=R1 W=2 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 570 0 0 {name=l28 sig_type=std_logic lab=RS}
C {lab_pin.sym} 500 630 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 600 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {preamp load geometry, so gm R holds} 540 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R2 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 30 0 0 {name=l32 sig_type=std_logic lab=ST}
C {lab_pin.sym} 980 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {start-up pull-up, about 150 kohm} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN3 L=1.2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l34 sig_type=std_logic lab=ST}
C {lab_pin.sym} 980 300 0 0 {name=l35 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1020 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 300 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {L as MN1, so it wins at every corner} 1060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l38 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1480 300 0 0 {name=l39 sig_type=std_logic lab=ST}
C {lab_pin.sym} 1520 330 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {pulls VP down while the core is dead, strong enough to start it within 100 ns at ss_cold} 1560 280 0 0 0.2 0.2 {}
T {Core copies} 2000 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MP4 L=1 W=22 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l50 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 2480 0 0 0 {name=l51 sig_type=std_logic lab=VP}
C {lab_pin.sym} 2520 -30 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 0 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {fixed tail share the servo cannot remove, 10 uA or more with VREFP = VREFN} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP5 L=1 W=240 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 0 {name=l54 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2980 0 0 0 {name=l55 sig_type=std_logic lab=PC}
C {lab_pin.sym} 3020 -30 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 0 0 0 {name=l57 sig_type=std_logic lab=VDD}
T {VCAS diode current, 0.93 of a folder tail, W/L 240 for a small Vdsat under VCAS} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MP6 L=1 W=10.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l58 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 3480 0 0 0 {name=l59 sig_type=std_logic lab=VP}
C {lab_pin.sym} 3520 -30 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 0 0 0 {name=l61 sig_type=std_logic lab=VDD}
T {one unit at the same density} 3560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MP7 L=1 W=1.14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 30 0 0 {name=l62 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3980 0 0 0 {name=l63 sig_type=std_logic lab=VP}
C {lab_pin.sym} 4020 -30 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 0 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {2 uA} 4060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MN6 L=1.3 W=52.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l66 sig_type=std_logic lab=LV}
C {lab_pin.sym} 2480 300 0 0 {name=l67 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 2520 330 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 300 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {takes most of the MP5 current back out of LV, the rest adds to the RM drop} 2560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MN7 L=1.2 W=8.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l70 sig_type=std_logic lab=LR}
C {lab_pin.sym} 2980 300 0 0 {name=l71 sig_type=std_logic lab=VN}
C {lab_pin.sym} 3020 330 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 300 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {half of MN6} 3060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MN8 L=1.2 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l74 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3480 300 0 0 {name=l75 sig_type=std_logic lab=VN}
C {lab_pin.sym} 3520 330 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 300 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {3 uA} 3560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 300 0 0 {name=MN9 L=1.3 W=4.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l78 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 3980 300 0 0 {name=l79 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 4020 330 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 300 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {10 uA at tt, follows the comparator mirror current} 4060 280 0 0 0.2 0.2 {}
T {Cascode and clamp bias} 0 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN10 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l82 sig_type=std_logic lab=VCN}
C {lab_pin.sym} -20 900 0 0 {name=l83 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 930 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {long and narrow, VCN near 1.3 V} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=MP8 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l86 sig_type=std_logic lab=VQ}
C {lab_pin.sym} 480 900 0 0 {name=l87 sig_type=std_logic lab=VQ}
C {lab_pin.sym} 520 870 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 900 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {two lvt drops at low density} 560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1200 0 0 {name=MP9 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1230 0 0 {name=l90 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 480 1200 0 0 {name=l91 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 520 1170 0 0 {name=l92 sig_type=std_logic lab=VQ}
C {lab_pin.sym} 520 1200 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l94 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1000 1230 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {holds VCP low at power-up, the diodes then pull it up fast} 1040 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 900 0 0 {name=MP10 L=2 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l96 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1480 900 0 0 {name=l97 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1520 870 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 900 0 0 {name=l99 sig_type=std_logic lab=VDD}
T {comparator cascode gate, 0.95 V at tt: 0.25 V across the mirror units} 1560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=C9 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l100 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1500 1230 0 0 {name=l101 sig_type=std_logic lab=VDD}
T {1 pF holds VBC against the latch kickback of sixteen comparators} 1540 1180 0 0 0.2 0.2 {}
T {Division-unit gate lines} 2000 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MN11[5:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l104 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1980 900 0 0 {name=l105 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2020 930 0 0 {name=l106 sig_type=std_logic lab=LV}
C {lab_pin.sym} 2020 900 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {six division units at their own density: VCAS settles in 0.1 us against 170 unit gates} 2060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=MN12 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 900 0 0 {name=l109 sig_type=std_logic lab=REPP}
C {lab_pin.sym} 2520 930 0 0 {name=l110 sig_type=std_logic lab=LVS}
C {lab_pin.sym} 2520 900 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {followers at the folder pair density: LVS sits at a pair source} 2560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 900 0 0 {name=MN13 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 900 0 0 {name=l113 sig_type=std_logic lab=REPN}
C {lab_pin.sym} 3020 930 0 0 {name=l114 sig_type=std_logic lab=LVS}
C {lab_pin.sym} 3020 900 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 900 0 0 {name=MN14 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3480 900 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 930 0 0 {name=l118 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3520 900 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {precharges the unit gates, off once VCAS is up} 3560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN15 L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l120 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 1980 1200 0 0 {name=l121 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 2020 1230 0 0 {name=l122 sig_type=std_logic lab=LR}
C {lab_pin.sym} 2020 1200 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {quiet copy of VCAS for the replica} 2060 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=MN16 L=0.7 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2480 1200 0 0 {name=l125 sig_type=std_logic lab=REPP}
C {lab_pin.sym} 2520 1230 0 0 {name=l126 sig_type=std_logic lab=LR}
C {lab_pin.sym} 2520 1200 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {own followers keep VCAS slewing out of the servo} 2560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=MN17 L=0.7 W=4.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 1200 0 0 {name=l129 sig_type=std_logic lab=REPN}
C {lab_pin.sym} 3020 1230 0 0 {name=l130 sig_type=std_logic lab=LR}
C {lab_pin.sym} 3020 1200 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {Range servo} 0 1350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN18 L=1.4 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l132 sig_type=std_logic lab=E1}
C {lab_pin.sym} -20 1800 0 0 {name=l133 sig_type=std_logic lab=REPP}
C {lab_pin.sym} 20 1830 0 0 {name=l134 sig_type=std_logic lab=FCS}
C {lab_pin.sym} 20 1800 0 0 {name=l135 sig_type=std_logic lab=VSS}
T {replica folder pair, the pair W/L at four times its area} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1800 0 0 {name=MN19 L=1.4 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 0 {name=l136 sig_type=std_logic lab=E2}
C {lab_pin.sym} 480 1800 0 0 {name=l137 sig_type=std_logic lab=REPN}
C {lab_pin.sym} 520 1830 0 0 {name=l138 sig_type=std_logic lab=FCS}
C {lab_pin.sym} 520 1800 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MN20 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l140 sig_type=std_logic lab=FCS}
C {lab_pin.sym} -20 2100 0 0 {name=l141 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 20 2130 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l143 sig_type=std_logic lab=VSS}
T {replica folder tail} 60 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MN21[5:0] L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l144 sig_type=std_logic lab=G1}
C {lab_pin.sym} -20 1500 0 0 {name=l145 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 20 1530 0 0 {name=l146 sig_type=std_logic lab=E1}
C {lab_pin.sym} 20 1500 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {division units, near the array drain level} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MN22[1:0] L=4 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l148 sig_type=std_logic lab=G2}
C {lab_pin.sym} 480 1500 0 0 {name=l149 sig_type=std_logic lab=VCR}
C {lab_pin.sym} 520 1530 0 0 {name=l150 sig_type=std_logic lab=E2}
C {lab_pin.sym} 520 1500 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=MP12 L=2 W=128 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 0 {name=l152 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 980 1500 0 0 {name=l153 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1020 1470 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 1500 0 0 {name=l155 sig_type=std_logic lab=VDD}
T {sense diodes} 1060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1500 0 0 {name=MP13 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l156 sig_type=std_logic lab=G2P}
C {lab_pin.sym} 1480 1500 0 0 {name=l157 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1520 1470 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1500 0 0 {name=l159 sig_type=std_logic lab=VDD}
T {off side, near 8 % of the tail: a quarter of MP12 keeps its pole high} 1560 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=MP14 L=0.5 W=62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 0 {name=l160 sig_type=std_logic lab=G1}
C {lab_pin.sym} 980 1800 0 0 {name=l161 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1020 1770 0 0 {name=l162 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1020 1800 0 0 {name=l163 sig_type=std_logic lab=VDD}
T {cascoded as the copies, so all drains match} 1060 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1800 0 0 {name=MP15 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 0 {name=l164 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1480 1800 0 0 {name=l165 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1520 1770 0 0 {name=l166 sig_type=std_logic lab=G2P}
C {lab_pin.sym} 1520 1800 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=MP16 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l168 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 1980 1500 0 0 {name=l169 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2020 1470 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1500 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {on-side copy, one eighth} 2060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MP17 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 0 {name=l172 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1980 1800 0 0 {name=l173 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2020 1770 0 0 {name=l174 sig_type=std_logic lab=A1P}
C {lab_pin.sym} 2020 1800 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1500 0 0 {name=MP18 L=2 W=29.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1530 0 0 {name=l176 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2480 1500 0 0 {name=l177 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2520 1470 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 1500 0 0 {name=l179 sig_type=std_logic lab=VDD}
T {off-side copy times the target ratio 7.3, a 5.9 LSB fold at 4 LSB drive} 2560 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1800 0 0 {name=MP19 L=0.5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1830 0 0 {name=l180 sig_type=std_logic lab=X}
C {lab_pin.sym} 2480 1800 0 0 {name=l181 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2520 1770 0 0 {name=l182 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2520 1800 0 0 {name=l183 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=MN23 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l184 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1980 2100 0 0 {name=l185 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2020 2130 0 0 {name=l186 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 2020 2100 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {cascoded mirror, DC loop gain near 40 dB} 2060 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=MN24 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l188 sig_type=std_logic lab=A1N}
C {lab_pin.sym} 1980 2400 0 0 {name=l189 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2020 2430 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 2400 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {64 um2 each, 0.3 % ratio error} 2060 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2400 0 0 {name=MN25 L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2370 0 0 {name=l192 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2480 2400 0 0 {name=l193 sig_type=std_logic lab=A1}
C {lab_pin.sym} 2520 2430 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 2400 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2100 0 0 {name=MN26 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2070 0 0 {name=l196 sig_type=std_logic lab=X}
C {lab_pin.sym} 2480 2100 0 0 {name=l197 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 2520 2130 0 0 {name=l198 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2520 2100 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1500 0 0 {name=MP20 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1530 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1500 0 0 {name=l201 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 3020 1470 0 0 {name=l202 sig_type=std_logic lab=X}
C {lab_pin.sym} 3020 1500 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {clamps X where MP21 turns off} 3060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1500 0 0 {name=MP21 L=1 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1530 0 0 {name=l204 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3480 1500 0 0 {name=l205 sig_type=std_logic lab=X}
C {lab_pin.sym} 3520 1470 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3520 1500 0 0 {name=l207 sig_type=std_logic lab=VDD}
T {servo share of the folder tail} 3560 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2100 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 2070 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 2130 0 0 {name=l209 sig_type=std_logic lab=XC}
T {dominant pole, split so that X powers up near its working level} 3040 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2400 0 0 {name=C3 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 2370 0 0 {name=l210 sig_type=std_logic lab=XC}
C {lab_pin.sym} 3000 2430 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3500 2100 0 0 {name=R3 W=2 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 2070 0 0 {name=l212 sig_type=std_logic lab=X}
C {lab_pin.sym} 3500 2130 0 0 {name=l213 sig_type=std_logic lab=XC}
C {lab_pin.sym} 3480 2100 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {zero near the VTAIL pole} 3540 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1800 0 0 {name=MN27 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1770 0 0 {name=l215 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3980 1800 0 0 {name=l216 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 4020 1830 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 1800 0 0 {name=l218 sig_type=std_logic lab=VSS}
T {VTAIL diode, one folder tail} 4060 1780 0 0 0.2 0.2 {}
T {Trim unit lines, tracking the folder tail} 0 2550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MN28 L=1.3 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l219 sig_type=std_logic lab=PT}
C {lab_pin.sym} -20 2700 0 0 {name=l220 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 20 2730 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2700 0 0 {name=l222 sig_type=std_logic lab=VSS}
T {one quarter of a folder tail} 60 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MP22 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l223 sig_type=std_logic lab=PT}
C {lab_pin.sym} -20 3000 0 0 {name=l224 sig_type=std_logic lab=PT}
C {lab_pin.sym} 20 2970 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3000 0 0 {name=l226 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 3000 0 0 {name=MP23 L=2 W=11.136 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3030 0 0 {name=l227 sig_type=std_logic lab=VBT0}
C {lab_pin.sym} 480 3000 0 0 {name=l228 sig_type=std_logic lab=PT}
C {lab_pin.sym} 520 2970 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 3000 0 0 {name=l230 sig_type=std_logic lab=VDD}
T {widths set 1 : 0.93 : 0.89, scaled to a 0.18 LSB centre step} 560 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 3300 0 0 {name=MN29[15:0] L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3270 0 0 {name=l231 sig_type=std_logic lab=VBT0}
C {lab_pin.sym} 480 3300 0 0 {name=l232 sig_type=std_logic lab=VBT0}
C {lab_pin.sym} 520 3330 0 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 3300 0 0 {name=l234 sig_type=std_logic lab=VSS}
T {16 trim units, 0.6 uA each at tt} 560 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3000 0 0 {name=MP24 L=2 W=10.307 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3030 0 0 {name=l235 sig_type=std_logic lab=VBT1}
C {lab_pin.sym} 1480 3000 0 0 {name=l236 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1520 2970 0 0 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 3000 0 0 {name=l238 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3300 0 0 {name=MN30[15:0] L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3270 0 0 {name=l239 sig_type=std_logic lab=VBT1}
C {lab_pin.sym} 1480 3300 0 0 {name=l240 sig_type=std_logic lab=VBT1}
C {lab_pin.sym} 1520 3330 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 3300 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 3000 0 0 {name=MP25 L=2 W=9.838 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3030 0 0 {name=l243 sig_type=std_logic lab=VBT2}
C {lab_pin.sym} 2480 3000 0 0 {name=l244 sig_type=std_logic lab=PT}
C {lab_pin.sym} 2520 2970 0 0 {name=l245 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 3000 0 0 {name=l246 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3300 0 0 {name=MN31[15:0] L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3270 0 0 {name=l247 sig_type=std_logic lab=VBT2}
C {lab_pin.sym} 2480 3300 0 0 {name=l248 sig_type=std_logic lab=VBT2}
C {lab_pin.sym} 2520 3330 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 3300 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {Preamp tail reference} 5000 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 5000 0 0 0 {name=RB1 W=2 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 30 0 0 {name=l251 sig_type=std_logic lab=RB}
C {lab_pin.sym} 5000 -30 0 0 {name=l252 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 4980 0 0 0 {name=l253 sig_type=std_logic lab=VSS}
T {half a preamp load each: the pair is one load, so the drop equals VREFP - VREFN} 5040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5000 200 0 0 {name=RB2 W=2 L=23.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 230 0 0 {name=l254 sig_type=std_logic lab=VIS}
C {lab_pin.sym} 5000 170 0 0 {name=l255 sig_type=std_logic lab=RB}
C {lab_pin.sym} 4980 200 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {second half of the load} 5040 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 300 0 0 {name=MB L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 270 0 0 {name=l257 sig_type=std_logic lab=VIS}
C {lab_pin.sym} 5480 300 0 0 {name=l258 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5520 330 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 300 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {one preamp tail: 62 uA in every tail} 5560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 0 0 0 {name=MO1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 0 {name=l261 sig_type=std_logic lab=OA}
C {lab_pin.sym} 5980 0 0 0 {name=l262 sig_type=std_logic lab=VIS}
C {lab_pin.sym} 6020 30 0 0 {name=l263 sig_type=std_logic lab=OT}
C {lab_pin.sym} 6020 0 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {holds VIS at VREFN, 10 um2 for a 1.5 mV offset} 6060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 0 0 0 {name=MO2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 -30 0 0 {name=l265 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6480 0 0 0 {name=l266 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 6520 30 0 0 {name=l267 sig_type=std_logic lab=OT}
C {lab_pin.sym} 6520 0 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {matches MO1} 6560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 -300 0 0 {name=MO3 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -270 0 0 {name=l269 sig_type=std_logic lab=OA}
C {lab_pin.sym} 5980 -300 0 0 {name=l270 sig_type=std_logic lab=OA}
C {lab_pin.sym} 6020 -330 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6020 -300 0 0 {name=l272 sig_type=std_logic lab=VDD}
T {mirror load} 6060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -300 0 0 {name=MO4 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6520 -270 0 0 {name=l273 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 6480 -300 0 0 {name=l274 sig_type=std_logic lab=OA}
C {lab_pin.sym} 6520 -330 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6520 -300 0 0 {name=l276 sig_type=std_logic lab=VDD}
T {matches MO3} 6560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 300 0 0 {name=MOT L=1.2 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 270 0 0 {name=l277 sig_type=std_logic lab=OT}
C {lab_pin.sym} 5980 300 0 0 {name=l278 sig_type=std_logic lab=VN}
C {lab_pin.sym} 6020 330 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6020 300 0 0 {name=l280 sig_type=std_logic lab=VSS}
T {35 uA from the core, twice MN1} 6060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7000 0 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 7000 -30 0 0 {name=l281 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7000 30 0 0 {name=l282 sig_type=std_logic lab=VSS}
T {dominant pole with the 42 tail gates} 7040 -20 0 0 0.2 0.2 {}
T {Cascode margin} 5000 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 900 0 0 {name=MX1 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 870 0 0 {name=l283 sig_type=std_logic lab=PX}
C {lab_pin.sym} 4980 900 0 0 {name=l284 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5020 930 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5020 900 0 0 {name=l286 sig_type=std_logic lab=VSS}
T {copy of the reference current} 5060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5500 900 0 0 {name=MX2 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5520 930 0 0 {name=l287 sig_type=std_logic lab=PX}
C {lab_pin.sym} 5480 900 0 0 {name=l288 sig_type=std_logic lab=PX}
C {lab_pin.sym} 5520 870 0 0 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5520 900 0 0 {name=l290 sig_type=std_logic lab=VDD}
T {mirror diode} 5560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 900 0 0 {name=MX3 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 930 0 0 {name=l291 sig_type=std_logic lab=LV}
C {lab_pin.sym} 5980 900 0 0 {name=l292 sig_type=std_logic lab=PX}
C {lab_pin.sym} 6020 870 0 0 {name=l293 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6020 900 0 0 {name=l294 sig_type=std_logic lab=VDD}
T {feeds RM from LV} 6060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6500 900 0 0 {name=RM W=2 L=50.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6500 930 0 0 {name=l295 sig_type=std_logic lab=LVS}
C {lab_pin.sym} 6500 870 0 0 {name=l296 sig_type=std_logic lab=LV}
C {lab_pin.sym} 6480 900 0 0 {name=l297 sig_type=std_logic lab=VSS}
T {0.38 V above a pair source: Vdsat plus margin at every corner} 6540 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 900 0 0 {name=MX4 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 870 0 0 {name=l298 sig_type=std_logic lab=LVS}
C {lab_pin.sym} 6980 900 0 0 {name=l299 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 7020 930 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7020 900 0 0 {name=l301 sig_type=std_logic lab=VSS}
T {takes the RM current back out of LVS} 7060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7500 900 0 0 {name=MF L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7520 870 0 0 {name=l302 sig_type=std_logic lab=LVS}
C {lab_pin.sym} 7480 900 0 0 {name=l303 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 7520 930 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7520 900 0 0 {name=l305 sig_type=std_logic lab=VSS}
T {one folder tail for the followers} 7560 880 0 0 0.2 0.2 {}
T {VCAS current mirror} 8000 750 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 900 0 0 {name=MN32 L=1.3 W=56.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8020 870 0 0 {name=l306 sig_type=std_logic lab=PC}
C {lab_pin.sym} 7980 900 0 0 {name=l307 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 8020 930 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 900 0 0 {name=l309 sig_type=std_logic lab=VSS}
T {0.93 of a folder tail} 8060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8500 900 0 0 {name=MP26 L=1 W=240 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8520 930 0 0 {name=l310 sig_type=std_logic lab=PC}
C {lab_pin.sym} 8480 900 0 0 {name=l311 sig_type=std_logic lab=PC}
C {lab_pin.sym} 8520 870 0 0 {name=l312 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 8520 900 0 0 {name=l313 sig_type=std_logic lab=VDD}
T {diode for MP5 alone, as MP5} 8560 880 0 0 0.2 0.2 {}
