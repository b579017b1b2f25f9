v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 80 0 0 {name=p3 lab=CODE0}
C {ipin.sym} -800 120 0 0 {name=p4 lab=CODE1}
C {ipin.sym} -800 160 0 0 {name=p5 lab=CODE2}
C {ipin.sym} -800 200 0 0 {name=p6 lab=CODE3}
C {ipin.sym} -800 240 0 0 {name=p7 lab=CODE4}
C {iopin.sym} -800 280 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -800 320 0 0 {name=p9 lab=OUTN}
C {ipin.sym} -800 360 0 0 {name=p10 lab=VBT}
T {gibfold_trimdac: binary trim current, each bit steered to OUTP or OUTN} 0 -600 0 0 0.4 0.4 {}
T {Binary sinks, cascodes, steering pairs and code inverters} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MU0 L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l11 sig_type=std_logic lab=B0}
C {lab_pin.sym} -20 600 0 0 {name=l12 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 20 630 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {unit sink, W = 0.5 L = 4, the geometry of the VBT diode fingers} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 20 330 0 0 {name=l17 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 300 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {narrow switches keep the output nodes light} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 380 300 0 0 {name=l20 sig_type=std_logic lab=CODE0B}
C {lab_pin.sym} 420 330 0 0 {name=l21 sig_type=std_logic lab=S0}
C {lab_pin.sym} 420 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=CODE0B}
C {lab_pin.sym} 380 0 0 0 {name=l24 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 420 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l27 sig_type=std_logic lab=CODE0B}
C {lab_pin.sym} 380 900 0 0 {name=l28 sig_type=std_logic lab=CODE0}
C {lab_pin.sym} 420 930 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {static inverter for the other side} 460 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MU1 L=4 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l31 sig_type=std_logic lab=B1}
C {lab_pin.sym} 780 600 0 0 {name=l32 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 820 630 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {2 units as mult = 2: the unit's model bin, mismatch scaled as 2 units together} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 780 300 0 0 {name=l36 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 820 330 0 0 {name=l37 sig_type=std_logic lab=S1}
C {lab_pin.sym} 820 300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 300 0 0 {name=l40 sig_type=std_logic lab=CODE1B}
C {lab_pin.sym} 1220 330 0 0 {name=l41 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1220 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l43 sig_type=std_logic lab=CODE1B}
C {lab_pin.sym} 1180 0 0 0 {name=l44 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1220 -30 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l47 sig_type=std_logic lab=CODE1B}
C {lab_pin.sym} 1180 900 0 0 {name=l48 sig_type=std_logic lab=CODE1}
C {lab_pin.sym} 1220 930 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MU2 L=4 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l51 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1580 600 0 0 {name=l52 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1620 630 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {4 units as mult = 4: the unit's model bin, mismatch scaled as 4 units together} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MS4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l55 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 300 0 0 {name=l56 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 1620 330 0 0 {name=l57 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1620 300 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MS5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l59 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1980 300 0 0 {name=l60 sig_type=std_logic lab=CODE2B}
C {lab_pin.sym} 2020 330 0 0 {name=l61 sig_type=std_logic lab=S2}
C {lab_pin.sym} 2020 300 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l63 sig_type=std_logic lab=CODE2B}
C {lab_pin.sym} 1980 0 0 0 {name=l64 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 2020 -30 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 900 0 0 {name=MI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l67 sig_type=std_logic lab=CODE2B}
C {lab_pin.sym} 1980 900 0 0 {name=l68 sig_type=std_logic lab=CODE2}
C {lab_pin.sym} 2020 930 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 900 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MU3 L=4 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l71 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2380 600 0 0 {name=l72 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2420 630 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 600 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {8 units as mult = 8: the unit's model bin, mismatch scaled as 8 units together} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MS6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l75 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2380 300 0 0 {name=l76 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 2420 330 0 0 {name=l77 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2420 300 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {wider with the bit, so that S3 and S4 sit as S2} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MS7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l79 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2780 300 0 0 {name=l80 sig_type=std_logic lab=CODE3B}
C {lab_pin.sym} 2820 330 0 0 {name=l81 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2820 300 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MI6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l83 sig_type=std_logic lab=CODE3B}
C {lab_pin.sym} 2780 0 0 0 {name=l84 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 2820 -30 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 0 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MI7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l87 sig_type=std_logic lab=CODE3B}
C {lab_pin.sym} 2780 900 0 0 {name=l88 sig_type=std_logic lab=CODE3}
C {lab_pin.sym} 2820 930 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 900 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MU4 L=4 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 0 {name=l91 sig_type=std_logic lab=B4}
C {lab_pin.sym} 3180 600 0 0 {name=l92 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3220 630 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 600 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {16 units as mult = 16: the unit's model bin, mismatch scaled as 16 units together} 3260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 300 0 0 {name=MS8 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 0 {name=l95 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3180 300 0 0 {name=l96 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 3220 330 0 0 {name=l97 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3220 300 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MS9 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 270 0 0 {name=l99 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3580 300 0 0 {name=l100 sig_type=std_logic lab=CODE4B}
C {lab_pin.sym} 3620 330 0 0 {name=l101 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3620 300 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MI8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l103 sig_type=std_logic lab=CODE4B}
C {lab_pin.sym} 3580 0 0 0 {name=l104 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 3620 -30 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 0 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 900 0 0 {name=MI9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 870 0 0 {name=l107 sig_type=std_logic lab=CODE4B}
C {lab_pin.sym} 3580 900 0 0 {name=l108 sig_type=std_logic lab=CODE4}
C {lab_pin.sym} 3620 930 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 900 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MK0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l200 sig_type=std_logic lab=S0}
C {lab_pin.sym} -20 1200 0 0 {name=l201 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 20 1230 0 0 {name=l202 sig_type=std_logic lab=B0}
C {lab_pin.sym} 20 1200 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {lvt cascode on VBT in weak inversion: B0 to B4 sit at the drains of the VBT diodes, whatever OUTP and OUTN do. W = 1 L = 0.5 keeps the VBT lines' gate load small for start-up} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MK1 L=0.5 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l204 sig_type=std_logic lab=S1}
C {lab_pin.sym} 780 1200 0 0 {name=l205 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 820 1230 0 0 {name=l206 sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 1200 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=MK2 L=0.5 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l208 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1580 1200 0 0 {name=l209 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 1620 1230 0 0 {name=l210 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1620 1200 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MK3 L=0.5 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l212 sig_type=std_logic lab=S3}
C {lab_pin.sym} 2380 1200 0 0 {name=l213 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 2420 1230 0 0 {name=l214 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2420 1200 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 1200 0 0 {name=MK4 L=0.5 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 0 {name=l216 sig_type=std_logic lab=S4}
C {lab_pin.sym} 3180 1200 0 0 {name=l217 sig_type=std_logic lab=VBT}
C {lab_pin.sym} 3220 1230 0 0 {name=l218 sig_type=std_logic lab=B4}
C {lab_pin.sym} 3220 1200 0 0 {name=l219 sig_type=std_logic lab=VSS}
