v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -410 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -380 0 0 {name=p3 lab=INP}
C {iopin.sym} -700 -350 0 0 {name=p4 lab=INN}
C {ipin.sym} -700 -320 0 0 {name=p5 lab=CLK}
C {opin.sym} -700 -290 0 0 {name=p6 lab=Q}
C {ipin.sym} -700 -260 0 0 {name=p7 lab=VBC}
T {gibfold_msb_comparator: latched comparator with the fine comparator's input} -700 -680 0 0 0.4 0.4 {}
T {The input stage copies the fine comparator's, so coarse and fine decisions} -700 -180 0 0 0.2 0.2 {}
T {see the same node voltage, pole and kickback path.} -700 -160 0 0 0.2 0.2 {}
T {Input mirrors} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=MINP[1:0] L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -440 0 1 {name=l8 lab=VDD}
T {diode input as the fine comparator's, so the node sits at the same voltage} 60 -480 0 0 0.2 0.2 {}
N 20 -410 20 -240 {lab=INP}
N -80 -240 20 -240 {lab=INP}
N -140 -240 -80 -240 {lab=INP}
N -80 -440 -80 -240 {lab=INP}
N -80 -440 -20 -440 {lab=INP}
N -80 -520 -80 -440 {lab=INP}
N -80 -520 260 -520 {lab=INP}
N 260 -520 260 -440 {lab=INP}
N 260 -440 280 -440 {lab=INP}
C {lab_pin.sym} -140 -240 0 0 {name=l11 lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -440 0 0 {name=MOUTP L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -470 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 320 -440 0 1 {name=l13 lab=VDD}
T {one unit for the 2:1 copy} 360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -320 0 0 {name=MOCASP L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -320 0 0 {name=l14 lab=VBC}
C {lab_pin.sym} 320 -320 0 1 {name=l15 lab=VDD}
T {one cascode unit, shields the input from the latch swing} 360 -360 0 0 0.2 0.2 {}
N 320 -410 320 -380 {lab=COPYP}
N 320 -380 320 -350 {lab=COPYP}
C {lab_pin.sym} 320 -380 0 1 {name=l104 lab=COPYP}
N 240 -320 280 -320 {lab=VBC}
N 320 -290 320 -240 {lab=LATCHP}
C {lab_pin.sym} 320 -240 0 1 {name=l16 lab=LATCHP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -440 0 0 {name=MINN[1:0] L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1020 -440 0 1 {name=l18 lab=VDD}
T {matches MINP} 1060 -480 0 0 0.2 0.2 {}
N 1020 -410 1020 -240 {lab=INN}
N 920 -240 1020 -240 {lab=INN}
N 860 -240 920 -240 {lab=INN}
N 920 -440 920 -240 {lab=INN}
N 920 -440 980 -440 {lab=INN}
N 920 -520 920 -440 {lab=INN}
N 920 -520 1260 -520 {lab=INN}
N 1260 -520 1260 -440 {lab=INN}
N 1260 -440 1280 -440 {lab=INN}
C {lab_pin.sym} 860 -240 0 0 {name=l21 lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -440 0 0 {name=MOUTN L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -470 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1320 -440 0 1 {name=l23 lab=VDD}
T {matches MOUTP} 1360 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -320 0 0 {name=MOCASN L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1240 -320 0 0 {name=l24 lab=VBC}
C {lab_pin.sym} 1320 -320 0 1 {name=l25 lab=VDD}
T {matches MOCASP} 1360 -360 0 0 0.2 0.2 {}
N 1320 -410 1320 -380 {lab=COPYN}
N 1320 -380 1320 -350 {lab=COPYN}
C {lab_pin.sym} 1320 -380 0 1 {name=l106 lab=COPYN}
N 1240 -320 1280 -320 {lab=VBC}
N 1320 -290 1320 -240 {lab=LATCHN}
C {lab_pin.sym} 1320 -240 0 1 {name=l26 lab=LATCHN}
T {Regenerative latch} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MCROSSP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l27 lab=LATCHP}
C {lab_pin.sym} -20 40 0 0 {name=l28 lab=LATCHN}
C {lab_pin.sym} 20 70 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l30 lab=VSS}
T {balance near 0.75 V, well below the buffer threshold} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 40 0 0 {name=MCROSSN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 10 0 1 {name=l31 lab=LATCHN}
C {lab_pin.sym} 430 40 0 0 {name=l32 lab=LATCHP}
C {lab_pin.sym} 470 70 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 470 40 0 1 {name=l34 lab=VSS}
T {matches MCROSSP} 510 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRESETP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=LATCHP}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=CLKB}
C {lab_pin.sym} 20 230 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l38 lab=VSS}
T {holds the node at 44 mV at 44 uA (tt), as in the fine comparator} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MRESETN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l39 lab=LATCHN}
C {lab_pin.sym} 430 200 0 0 {name=l40 lab=CLKB}
C {lab_pin.sym} 470 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 470 200 0 1 {name=l42 lab=VSS}
T {matches MRESETP} 510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MEQUAL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l43 lab=LATCHP}
C {lab_pin.sym} 880 200 0 0 {name=l44 lab=CLKB}
C {lab_pin.sym} 920 230 0 1 {name=l45 lab=LATCHN}
C {lab_pin.sym} 920 200 0 1 {name=l46 lab=VSS}
T {small, for little charge injection} 960 180 0 0 0.2 0.2 {}
T {Clock inverter} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MCLKP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l48 lab=CLK}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=CLKB}
C {lab_pin.sym} 20 480 0 1 {name=l50 lab=VDD}
T {small load on the shared clock} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MCLKN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l51 lab=CLKB}
C {lab_pin.sym} -20 620 0 0 {name=l52 lab=CLK}
C {lab_pin.sym} 20 650 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l54 lab=VSS}
T {small load on the shared clock} 60 600 0 0 0.2 0.2 {}
T {Node buffers} 1400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 40 0 0 {name=MBUFPP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1380 40 0 0 {name=l56 lab=LATCHP}
C {lab_pin.sym} 1420 70 0 1 {name=l57 lab=SETB}
C {lab_pin.sym} 1420 40 0 1 {name=l58 lab=VDD}
T {strong pull-up, threshold 0.93 V} 1460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MBUFPN L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l59 lab=SETB}
C {lab_pin.sym} 1380 200 0 0 {name=l60 lab=LATCHP}
C {lab_pin.sym} 1420 230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l62 lab=VSS}
T {weak pull-down, threshold 0.93 V} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 40 0 0 {name=MBUFNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 10 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1830 40 0 0 {name=l64 lab=LATCHN}
C {lab_pin.sym} 1870 70 0 1 {name=l65 lab=RESETB}
C {lab_pin.sym} 1870 40 0 1 {name=l66 lab=VDD}
T {matches MBUFPP} 1910 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 200 0 0 {name=MBUFNN L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 170 0 1 {name=l67 lab=RESETB}
C {lab_pin.sym} 1830 200 0 0 {name=l68 lab=LATCHN}
C {lab_pin.sym} 1870 230 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1870 200 0 1 {name=l70 lab=VSS}
T {matches MBUFPN} 1910 180 0 0 0.2 0.2 {}
T {SR latch} 2400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 40 0 0 {name=MSETP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2380 40 0 0 {name=l72 lab=SETB}
C {lab_pin.sym} 2420 70 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 2420 40 0 1 {name=l74 lab=VDD}
T {drives 59 fF: 57 fF of wire to the encoder and a flip-flop pin} 2460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 40 0 0 {name=MSETP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 10 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2830 40 0 0 {name=l76 lab=QB}
C {lab_pin.sym} 2870 70 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 2870 40 0 1 {name=l78 lab=VDD}
T {drives 59 fF: 57 fF of wire to the encoder and a flip-flop pin} 2910 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MSETN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 2380 200 0 0 {name=l80 lab=QB}
C {lab_pin.sym} 2420 230 0 1 {name=l81 lab=SETMID}
C {lab_pin.sym} 2420 200 0 1 {name=l82 lab=VSS}
T {stacked pair, 1.5 um each} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 340 0 0 {name=MSETN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 310 0 1 {name=l83 lab=SETMID}
C {lab_pin.sym} 2380 340 0 0 {name=l84 lab=SETB}
C {lab_pin.sym} 2420 370 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2420 340 0 1 {name=l86 lab=VSS}
T {stacked pair, 1.5 um each} 2460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 40 0 0 {name=MRESP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 10 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 3280 40 0 0 {name=l88 lab=RESETB}
C {lab_pin.sym} 3320 70 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 3320 40 0 1 {name=l90 lab=VDD}
T {matches MSETP1} 3360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3750 40 0 0 {name=MRESP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 10 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 3730 40 0 0 {name=l92 lab=Q}
C {lab_pin.sym} 3770 70 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 3770 40 0 1 {name=l94 lab=VDD}
T {matches MSETP2} 3810 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MRESN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 3280 200 0 0 {name=l96 lab=Q}
C {lab_pin.sym} 3320 230 0 1 {name=l97 lab=RESMID}
C {lab_pin.sym} 3320 200 0 1 {name=l98 lab=VSS}
T {matches MSETN1} 3360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 340 0 0 {name=MRESN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 310 0 1 {name=l99 lab=RESMID}
C {lab_pin.sym} 3280 340 0 0 {name=l100 lab=RESETB}
C {lab_pin.sym} 3320 370 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 3320 340 0 1 {name=l102 lab=VSS}
T {matches MSETN2} 3360 320 0 0 0.2 0.2 {}
T {Cascode bias decoupling} 1800 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -440 0 0 {name=MDECAP L=1 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -470 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1780 -440 0 0 {name=l202 lab=VBC}
C {lab_pin.sym} 1820 -410 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1820 -440 0 1 {name=l204 lab=VDD}
T {VBC to VDD, about 1.8 pF: eighteen comparators each kick about 40 fC into VBC,} 1860 -480 0 0 0.2 0.2 {}
T {so VBC moves about 15 mV in an evaluation. pfet lvt, because VDD - VBC is MP10's VSG} 1860 -460 0 0 0.2 0.2 {}
T {and keeps it inverted at every corner. L = 1 um keeps its channel RC short.} 1860 -440 0 0 0.2 0.2 {}
