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
C {opin.sym} -700 -260 0 0 {name=p7 lab=QB}
C {ipin.sym} -700 -230 0 0 {name=p8 lab=VBC}
T {gibfold_comparator: current comparator with cascode mirror input} -700 -680 0 0 0.4 0.4 {}
T {VBC is 0.849 V at tt with CLK low and 0.844 V before each edge once clocked, from one} -700 -160 0 0 0.2 0.2 {}
T {diode-connected pfet_01v8_lvt W=42.4 L=2 fed from a folder-tail copy} -700 -140 0 0 0.2 0.2 {}
T {Input mirrors} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=MINP[1:0] L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -440 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 -410 0 1 {name=l11 lab=INP}
C {lab_pin.sym} 20 -440 0 1 {name=l12 lab=VDD}
T {diode input, VSG 0.55 V at 88 uA: room for the division units at ss. An input cascode would not fit under this VSG at 85 C} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -440 0 0 {name=MOUTP L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -440 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 520 -410 0 1 {name=l19 lab=COPYP}
C {lab_pin.sym} 520 -440 0 1 {name=l20 lab=VDD}
T {one unit for the 2:1 copy} 560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -280 0 0 {name=MOCASP L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -310 0 1 {name=l21 lab=COPYP}
C {lab_pin.sym} 480 -280 0 0 {name=l22 lab=VBC}
C {lab_pin.sym} 520 -250 0 1 {name=l23 lab=LATCHP}
C {lab_pin.sym} 520 -280 0 1 {name=l24 lab=VDD}
T {cascode keeps the latch swing off the input} 560 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -440 0 0 {name=MINN[1:0] L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 980 -440 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 1020 -410 0 1 {name=l27 lab=INN}
C {lab_pin.sym} 1020 -440 0 1 {name=l28 lab=VDD}
T {matches MINP} 1060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -440 0 0 {name=MOUTN L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -470 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1480 -440 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 1520 -410 0 1 {name=l35 lab=COPYN}
C {lab_pin.sym} 1520 -440 0 1 {name=l36 lab=VDD}
T {matches MOUTP} 1560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -280 0 0 {name=MOCASN L=0.5 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -310 0 1 {name=l37 lab=COPYN}
C {lab_pin.sym} 1480 -280 0 0 {name=l38 lab=VBC}
C {lab_pin.sym} 1520 -250 0 1 {name=l39 lab=LATCHN}
C {lab_pin.sym} 1520 -280 0 1 {name=l40 lab=VDD}
T {matches MOCASP} 1560 -300 0 0 0.2 0.2 {}
T {Regenerative latch} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MCROSSP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l41 lab=LATCHP}
C {lab_pin.sym} -20 40 0 0 {name=l42 lab=LATCHN}
C {lab_pin.sym} 20 70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l44 lab=VSS}
T {balance near 0.75 V, well below the buffer threshold} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 40 0 0 {name=MCROSSN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 10 0 1 {name=l45 lab=LATCHN}
C {lab_pin.sym} 430 40 0 0 {name=l46 lab=LATCHP}
C {lab_pin.sym} 470 70 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 470 40 0 1 {name=l48 lab=VSS}
T {matches MCROSSP} 510 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRESETP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l49 lab=LATCHP}
C {lab_pin.sym} -20 200 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 20 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l52 lab=VSS}
T {holds the node at 44 mV at 44 uA (tt)} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 200 0 0 {name=MRESETN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l53 lab=LATCHN}
C {lab_pin.sym} 430 200 0 0 {name=l54 lab=CLKB}
C {lab_pin.sym} 470 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 470 200 0 1 {name=l56 lab=VSS}
T {matches MRESETP} 510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MEQUAL L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l57 lab=LATCHP}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=CLKB}
C {lab_pin.sym} 920 230 0 1 {name=l59 lab=LATCHN}
C {lab_pin.sym} 920 200 0 1 {name=l60 lab=VSS}
T {small, for little charge injection} 960 180 0 0 0.2 0.2 {}
T {Clock inverter} 0 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MCLKP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l62 lab=CLK}
C {lab_pin.sym} 20 510 0 1 {name=l63 lab=CLKB}
C {lab_pin.sym} 20 480 0 1 {name=l64 lab=VDD}
T {small load on the shared clock} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MCLKN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l65 lab=CLKB}
C {lab_pin.sym} -20 620 0 0 {name=l66 lab=CLK}
C {lab_pin.sym} 20 650 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l68 lab=VSS}
T {small load on the shared clock} 60 600 0 0 0.2 0.2 {}
T {Node buffers} 1400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 40 0 0 {name=MBUFPP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 40 0 0 {name=l70 lab=LATCHP}
C {lab_pin.sym} 1420 70 0 1 {name=l71 lab=SETB}
C {lab_pin.sym} 1420 40 0 1 {name=l72 lab=VDD}
T {strong pull-up, threshold 0.93 V} 1460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MBUFPN L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l73 lab=SETB}
C {lab_pin.sym} 1380 200 0 0 {name=l74 lab=LATCHP}
C {lab_pin.sym} 1420 230 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l76 lab=VSS}
T {weak pull-down, threshold 0.93 V} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 40 0 0 {name=MBUFNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 10 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1830 40 0 0 {name=l78 lab=LATCHN}
C {lab_pin.sym} 1870 70 0 1 {name=l79 lab=RESETB}
C {lab_pin.sym} 1870 40 0 1 {name=l80 lab=VDD}
T {matches MBUFPP} 1910 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 200 0 0 {name=MBUFNN L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 170 0 1 {name=l81 lab=RESETB}
C {lab_pin.sym} 1830 200 0 0 {name=l82 lab=LATCHN}
C {lab_pin.sym} 1870 230 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1870 200 0 1 {name=l84 lab=VSS}
T {matches MBUFPN} 1910 180 0 0 0.2 0.2 {}
T {SR latch} 2400 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 40 0 0 {name=MSETP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2380 40 0 0 {name=l86 lab=SETB}
C {lab_pin.sym} 2420 70 0 1 {name=l87 lab=Q}
C {lab_pin.sym} 2420 40 0 1 {name=l88 lab=VDD}
T {drives up to 53 fF: 51 fF of wire (C0, C15) and a flip-flop pin} 2460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2850 40 0 0 {name=MSETP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 10 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2830 40 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 2870 70 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 2870 40 0 1 {name=l92 lab=VDD}
T {drives up to 53 fF: 51 fF of wire (C0, C15) and a flip-flop pin} 2910 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MSETN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 2380 200 0 0 {name=l94 lab=QB}
C {lab_pin.sym} 2420 230 0 1 {name=l95 lab=SETMID}
C {lab_pin.sym} 2420 200 0 1 {name=l96 lab=VSS}
T {stacked pair, 1.5 um each} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 340 0 0 {name=MSETN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 310 0 1 {name=l97 lab=SETMID}
C {lab_pin.sym} 2380 340 0 0 {name=l98 lab=SETB}
C {lab_pin.sym} 2420 370 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2420 340 0 1 {name=l100 lab=VSS}
T {stacked pair, 1.5 um each} 2460 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 40 0 0 {name=MRESP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 10 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 3280 40 0 0 {name=l102 lab=RESETB}
C {lab_pin.sym} 3320 70 0 1 {name=l103 lab=QB}
C {lab_pin.sym} 3320 40 0 1 {name=l104 lab=VDD}
T {matches MSETP1} 3360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3750 40 0 0 {name=MRESP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 10 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 3730 40 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 3770 70 0 1 {name=l107 lab=QB}
C {lab_pin.sym} 3770 40 0 1 {name=l108 lab=VDD}
T {matches MSETP2} 3810 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 200 0 0 {name=MRESN1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 170 0 1 {name=l109 lab=QB}
C {lab_pin.sym} 3280 200 0 0 {name=l110 lab=Q}
C {lab_pin.sym} 3320 230 0 1 {name=l111 lab=RESMID}
C {lab_pin.sym} 3320 200 0 1 {name=l112 lab=VSS}
T {matches MSETN1} 3360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 340 0 0 {name=MRESN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 310 0 1 {name=l113 lab=RESMID}
C {lab_pin.sym} 3280 340 0 0 {name=l114 lab=RESETB}
C {lab_pin.sym} 3320 370 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 3320 340 0 1 {name=l116 lab=VSS}
T {matches MSETN2} 3360 320 0 0 0.2 0.2 {}
T {Cascode bias decoupling} 2400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -440 0 0 {name=MDECAP L=1 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -470 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 2380 -440 0 0 {name=l202 lab=VBC}
C {lab_pin.sym} 2420 -410 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2420 -440 0 1 {name=l204 lab=VDD}
T {VBC to VDD, about 1.8 pF: eighteen comparators each kick about 40 fC into VBC,} 2460 -480 0 0 0.2 0.2 {}
T {so VBC moves about 15 mV in an evaluation. pfet lvt, because VDD - VBC is MP10's VSG} 2460 -460 0 0 0.2 0.2 {}
T {and keeps it inverted at every corner. L = 1 um keeps its channel RC short.} 2460 -440 0 0 0.2 0.2 {}
