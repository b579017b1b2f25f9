v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 0 0 0 {name=p1 lab=VSS}
C {ipin.sym} -800 40 0 0 {name=p2 lab=VTAIL}
C {ipin.sym} -800 80 0 0 {name=p3 lab=VCAS}
C {ipin.sym} -800 120 0 0 {name=p4 lab=IN0P}
C {ipin.sym} -800 160 0 0 {name=p5 lab=IN0N}
C {ipin.sym} -800 200 0 0 {name=p6 lab=IN1P}
C {ipin.sym} -800 240 0 0 {name=p7 lab=IN1N}
C {ipin.sym} -800 280 0 0 {name=p8 lab=IN2P}
C {ipin.sym} -800 320 0 0 {name=p9 lab=IN2N}
C {ipin.sym} -800 360 0 0 {name=p10 lab=IN3P}
C {ipin.sym} -800 400 0 0 {name=p11 lab=IN3N}
C {ipin.sym} -800 440 0 0 {name=p12 lab=IN4P}
C {ipin.sym} -800 480 0 0 {name=p13 lab=IN4N}
C {ipin.sym} -800 520 0 0 {name=p14 lab=IN5P}
C {ipin.sym} -800 560 0 0 {name=p15 lab=IN5N}
C {ipin.sym} -800 600 0 0 {name=p16 lab=IN6P}
C {ipin.sym} -800 640 0 0 {name=p17 lab=IN6N}
C {ipin.sym} -800 680 0 0 {name=p18 lab=IN7P}
C {ipin.sym} -800 720 0 0 {name=p19 lab=IN7N}
C {ipin.sym} -800 760 0 0 {name=p20 lab=IN8P}
C {ipin.sym} -800 800 0 0 {name=p21 lab=IN8N}
C {ipin.sym} -800 840 0 0 {name=p22 lab=IN9P}
C {ipin.sym} -800 880 0 0 {name=p23 lab=IN9N}
C {ipin.sym} -800 920 0 0 {name=p24 lab=IN10P}
C {ipin.sym} -800 960 0 0 {name=p25 lab=IN10N}
C {ipin.sym} -800 1000 0 0 {name=p26 lab=IN11P}
C {ipin.sym} -800 1040 0 0 {name=p27 lab=IN11N}
C {ipin.sym} -800 1080 0 0 {name=p28 lab=IN12P}
C {ipin.sym} -800 1120 0 0 {name=p29 lab=IN12N}
C {ipin.sym} -800 1160 0 0 {name=p30 lab=IN13P}
C {ipin.sym} -800 1200 0 0 {name=p31 lab=IN13N}
C {ipin.sym} -800 1240 0 0 {name=p32 lab=IN14P}
C {ipin.sym} -800 1280 0 0 {name=p33 lab=IN14N}
C {ipin.sym} -800 1320 0 0 {name=p34 lab=IN15P}
C {ipin.sym} -800 1360 0 0 {name=p35 lab=IN15N}
C {ipin.sym} -800 1400 0 0 {name=p36 lab=INHIP}
C {ipin.sym} -800 1440 0 0 {name=p37 lab=INHIN}
C {ipin.sym} -800 1480 0 0 {name=p38 lab=INLOP}
C {ipin.sym} -800 1520 0 0 {name=p39 lab=INLON}
C {opin.sym} -800 1560 0 0 {name=p40 lab=OUT0P}
C {opin.sym} -800 1600 0 0 {name=p41 lab=OUT0N}
C {opin.sym} -800 1640 0 0 {name=p42 lab=OUT1P}
C {opin.sym} -800 1680 0 0 {name=p43 lab=OUT1N}
C {opin.sym} -800 1720 0 0 {name=p44 lab=OUT2P}
C {opin.sym} -800 1760 0 0 {name=p45 lab=OUT2N}
C {opin.sym} -800 1800 0 0 {name=p46 lab=OUT3P}
C {opin.sym} -800 1840 0 0 {name=p47 lab=OUT3N}
C {opin.sym} -800 1880 0 0 {name=p48 lab=OUT4P}
C {opin.sym} -800 1920 0 0 {name=p49 lab=OUT4N}
C {opin.sym} -800 1960 0 0 {name=p50 lab=OUT5P}
C {opin.sym} -800 2000 0 0 {name=p51 lab=OUT5N}
C {opin.sym} -800 2040 0 0 {name=p52 lab=OUT6P}
C {opin.sym} -800 2080 0 0 {name=p53 lab=OUT6N}
C {opin.sym} -800 2120 0 0 {name=p54 lab=OUT7P}
C {opin.sym} -800 2160 0 0 {name=p55 lab=OUT7N}
C {opin.sym} -800 2200 0 0 {name=p56 lab=OUT8P}
C {opin.sym} -800 2240 0 0 {name=p57 lab=OUT8N}
C {opin.sym} -800 2280 0 0 {name=p58 lab=OUT9P}
C {opin.sym} -800 2320 0 0 {name=p59 lab=OUT9N}
C {opin.sym} -800 2360 0 0 {name=p60 lab=OUT10P}
C {opin.sym} -800 2400 0 0 {name=p61 lab=OUT10N}
C {opin.sym} -800 2440 0 0 {name=p62 lab=OUT11P}
C {opin.sym} -800 2480 0 0 {name=p63 lab=OUT11N}
C {opin.sym} -800 2520 0 0 {name=p64 lab=OUT12P}
C {opin.sym} -800 2560 0 0 {name=p65 lab=OUT12N}
C {opin.sym} -800 2600 0 0 {name=p66 lab=OUT13P}
C {opin.sym} -800 2640 0 0 {name=p67 lab=OUT13N}
C {opin.sym} -800 2680 0 0 {name=p68 lab=OUT14P}
C {opin.sym} -800 2720 0 0 {name=p69 lab=OUT14N}
C {opin.sym} -800 2760 0 0 {name=p70 lab=OUT15P}
C {opin.sym} -800 2800 0 0 {name=p71 lab=OUT15N}
T {folder 0} 0 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA0_0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l72 sig_type=std_logic lab=FP0}
C {lab_pin.sym} -20 0 0 0 {name=l73 sig_type=std_logic lab=IN0P}
C {lab_pin.sym} 20 30 0 0 {name=l74 sig_type=std_logic lab=TF0_0}
C {lab_pin.sym} 20 0 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {W.L = 6.3 um2, overdrive 0.24 V: 5.5 LSB range at 120 uA with gain 3.75} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB0_0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l76 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 280 0 0 0 {name=l77 sig_type=std_logic lab=IN0N}
C {lab_pin.sym} 320 30 0 0 {name=l78 sig_type=std_logic lab=TF0_0}
C {lab_pin.sym} 320 0 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 130 0 0 {name=MT0_0 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 100 0 0 {name=l80 sig_type=std_logic lab=TF0_0}
C {lab_pin.sym} 280 130 0 0 {name=l81 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 320 160 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 130 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {Vdsat 0.13 V at 150 uA (ss_cold), W.L = 78 um2 for 0.4 % current match} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA0_1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l84 sig_type=std_logic lab=FN0}
C {lab_pin.sym} -20 300 0 0 {name=l85 sig_type=std_logic lab=IN4P}
C {lab_pin.sym} 20 330 0 0 {name=l86 sig_type=std_logic lab=TF0_1}
C {lab_pin.sym} 20 300 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MB0_1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l88 sig_type=std_logic lab=FP0}
C {lab_pin.sym} 280 300 0 0 {name=l89 sig_type=std_logic lab=IN4N}
C {lab_pin.sym} 320 330 0 0 {name=l90 sig_type=std_logic lab=TF0_1}
C {lab_pin.sym} 320 300 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 430 0 0 {name=MT0_1 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 400 0 0 {name=l92 sig_type=std_logic lab=TF0_1}
C {lab_pin.sym} 280 430 0 0 {name=l93 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 320 460 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 430 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MA0_2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l96 sig_type=std_logic lab=FP0}
C {lab_pin.sym} -20 600 0 0 {name=l97 sig_type=std_logic lab=IN8P}
C {lab_pin.sym} 20 630 0 0 {name=l98 sig_type=std_logic lab=TF0_2}
C {lab_pin.sym} 20 600 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MB0_2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l100 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 280 600 0 0 {name=l101 sig_type=std_logic lab=IN8N}
C {lab_pin.sym} 320 630 0 0 {name=l102 sig_type=std_logic lab=TF0_2}
C {lab_pin.sym} 320 600 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 730 0 0 {name=MT0_2 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 700 0 0 {name=l104 sig_type=std_logic lab=TF0_2}
C {lab_pin.sym} 280 730 0 0 {name=l105 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 320 760 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 730 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MA0_3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l108 sig_type=std_logic lab=FN0}
C {lab_pin.sym} -20 900 0 0 {name=l109 sig_type=std_logic lab=IN12P}
C {lab_pin.sym} 20 930 0 0 {name=l110 sig_type=std_logic lab=TF0_3}
C {lab_pin.sym} 20 900 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MB0_3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l112 sig_type=std_logic lab=FP0}
C {lab_pin.sym} 280 900 0 0 {name=l113 sig_type=std_logic lab=IN12N}
C {lab_pin.sym} 320 930 0 0 {name=l114 sig_type=std_logic lab=TF0_3}
C {lab_pin.sym} 320 900 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1030 0 0 {name=MT0_3 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1000 0 0 {name=l116 sig_type=std_logic lab=TF0_3}
C {lab_pin.sym} 280 1030 0 0 {name=l117 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 320 1060 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MA0_4 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l120 sig_type=std_logic lab=FP0}
C {lab_pin.sym} -20 1200 0 0 {name=l121 sig_type=std_logic lab=INHIP}
C {lab_pin.sym} 20 1230 0 0 {name=l122 sig_type=std_logic lab=TF0_4}
C {lab_pin.sym} 20 1200 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MB0_4 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 0 {name=l124 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 280 1200 0 0 {name=l125 sig_type=std_logic lab=INHIN}
C {lab_pin.sym} 320 1230 0 0 {name=l126 sig_type=std_logic lab=TF0_4}
C {lab_pin.sym} 320 1200 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1330 0 0 {name=MT0_4 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1300 0 0 {name=l128 sig_type=std_logic lab=TF0_4}
C {lab_pin.sym} 280 1330 0 0 {name=l129 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 320 1360 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1330 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {balancing pair at transition 66 (ladder end pair)} 0 1500 0 0 0.2 0.2 {}
T {folder 1} 1400 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MA1_0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l132 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 1380 0 0 0 {name=l133 sig_type=std_logic lab=IN1P}
C {lab_pin.sym} 1420 30 0 0 {name=l134 sig_type=std_logic lab=TF1_0}
C {lab_pin.sym} 1420 0 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MB1_0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l136 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1680 0 0 0 {name=l137 sig_type=std_logic lab=IN1N}
C {lab_pin.sym} 1720 30 0 0 {name=l138 sig_type=std_logic lab=TF1_0}
C {lab_pin.sym} 1720 0 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 130 0 0 {name=MT1_0 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 100 0 0 {name=l140 sig_type=std_logic lab=TF1_0}
C {lab_pin.sym} 1680 130 0 0 {name=l141 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1720 160 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 130 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MA1_1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l144 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1380 300 0 0 {name=l145 sig_type=std_logic lab=IN5P}
C {lab_pin.sym} 1420 330 0 0 {name=l146 sig_type=std_logic lab=TF1_1}
C {lab_pin.sym} 1420 300 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MB1_1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l148 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 1680 300 0 0 {name=l149 sig_type=std_logic lab=IN5N}
C {lab_pin.sym} 1720 330 0 0 {name=l150 sig_type=std_logic lab=TF1_1}
C {lab_pin.sym} 1720 300 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 430 0 0 {name=MT1_1 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 400 0 0 {name=l152 sig_type=std_logic lab=TF1_1}
C {lab_pin.sym} 1680 430 0 0 {name=l153 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1720 460 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 430 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MA1_2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l156 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 1380 600 0 0 {name=l157 sig_type=std_logic lab=IN9P}
C {lab_pin.sym} 1420 630 0 0 {name=l158 sig_type=std_logic lab=TF1_2}
C {lab_pin.sym} 1420 600 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MB1_2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 570 0 0 {name=l160 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1680 600 0 0 {name=l161 sig_type=std_logic lab=IN9N}
C {lab_pin.sym} 1720 630 0 0 {name=l162 sig_type=std_logic lab=TF1_2}
C {lab_pin.sym} 1720 600 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 730 0 0 {name=MT1_2 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 700 0 0 {name=l164 sig_type=std_logic lab=TF1_2}
C {lab_pin.sym} 1680 730 0 0 {name=l165 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1720 760 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 730 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MA1_3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l168 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1380 900 0 0 {name=l169 sig_type=std_logic lab=IN13P}
C {lab_pin.sym} 1420 930 0 0 {name=l170 sig_type=std_logic lab=TF1_3}
C {lab_pin.sym} 1420 900 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 900 0 0 {name=MB1_3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 870 0 0 {name=l172 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 1680 900 0 0 {name=l173 sig_type=std_logic lab=IN13N}
C {lab_pin.sym} 1720 930 0 0 {name=l174 sig_type=std_logic lab=TF1_3}
C {lab_pin.sym} 1720 900 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1030 0 0 {name=MT1_3 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1000 0 0 {name=l176 sig_type=std_logic lab=TF1_3}
C {lab_pin.sym} 1680 1030 0 0 {name=l177 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1720 1060 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1030 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MA1_4 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l180 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 1380 1200 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1230 0 0 {name=l182 sig_type=std_logic lab=TF1_4}
C {lab_pin.sym} 1420 1200 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=MB1_4 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 0 {name=l184 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1680 1200 0 0 {name=l185 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1720 1230 0 0 {name=l186 sig_type=std_logic lab=TF1_4}
C {lab_pin.sym} 1720 1200 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1330 0 0 {name=MT1_4 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1300 0 0 {name=l188 sig_type=std_logic lab=TF1_4}
C {lab_pin.sym} 1680 1330 0 0 {name=l189 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1720 1360 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1330 0 0 {name=l191 sig_type=std_logic lab=VSS}
T {balancing pair held switched into FN} 1400 1500 0 0 0.2 0.2 {}
T {folder 2} 2800 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MA2_0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l192 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 2780 0 0 0 {name=l193 sig_type=std_logic lab=IN2P}
C {lab_pin.sym} 2820 30 0 0 {name=l194 sig_type=std_logic lab=TF2_0}
C {lab_pin.sym} 2820 0 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=MB2_0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l196 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 3080 0 0 0 {name=l197 sig_type=std_logic lab=IN2N}
C {lab_pin.sym} 3120 30 0 0 {name=l198 sig_type=std_logic lab=TF2_0}
C {lab_pin.sym} 3120 0 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 130 0 0 {name=MT2_0 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 100 0 0 {name=l200 sig_type=std_logic lab=TF2_0}
C {lab_pin.sym} 3080 130 0 0 {name=l201 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3120 160 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 130 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MA2_1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l204 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 2780 300 0 0 {name=l205 sig_type=std_logic lab=IN6P}
C {lab_pin.sym} 2820 330 0 0 {name=l206 sig_type=std_logic lab=TF2_1}
C {lab_pin.sym} 2820 300 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 300 0 0 {name=MB2_1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 270 0 0 {name=l208 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 3080 300 0 0 {name=l209 sig_type=std_logic lab=IN6N}
C {lab_pin.sym} 3120 330 0 0 {name=l210 sig_type=std_logic lab=TF2_1}
C {lab_pin.sym} 3120 300 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 430 0 0 {name=MT2_1 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 400 0 0 {name=l212 sig_type=std_logic lab=TF2_1}
C {lab_pin.sym} 3080 430 0 0 {name=l213 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3120 460 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 430 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MA2_2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l216 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 2780 600 0 0 {name=l217 sig_type=std_logic lab=IN10P}
C {lab_pin.sym} 2820 630 0 0 {name=l218 sig_type=std_logic lab=TF2_2}
C {lab_pin.sym} 2820 600 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 600 0 0 {name=MB2_2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 570 0 0 {name=l220 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 3080 600 0 0 {name=l221 sig_type=std_logic lab=IN10N}
C {lab_pin.sym} 3120 630 0 0 {name=l222 sig_type=std_logic lab=TF2_2}
C {lab_pin.sym} 3120 600 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 730 0 0 {name=MT2_2 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 700 0 0 {name=l224 sig_type=std_logic lab=TF2_2}
C {lab_pin.sym} 3080 730 0 0 {name=l225 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3120 760 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 730 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 900 0 0 {name=MA2_3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l228 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 2780 900 0 0 {name=l229 sig_type=std_logic lab=IN14P}
C {lab_pin.sym} 2820 930 0 0 {name=l230 sig_type=std_logic lab=TF2_3}
C {lab_pin.sym} 2820 900 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 900 0 0 {name=MB2_3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 870 0 0 {name=l232 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 3080 900 0 0 {name=l233 sig_type=std_logic lab=IN14N}
C {lab_pin.sym} 3120 930 0 0 {name=l234 sig_type=std_logic lab=TF2_3}
C {lab_pin.sym} 3120 900 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1030 0 0 {name=MT2_3 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1000 0 0 {name=l236 sig_type=std_logic lab=TF2_3}
C {lab_pin.sym} 3080 1030 0 0 {name=l237 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3120 1060 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 1030 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MA2_4 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l240 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 2780 1200 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1230 0 0 {name=l242 sig_type=std_logic lab=TF2_4}
C {lab_pin.sym} 2820 1200 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1200 0 0 {name=MB2_4 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 0 {name=l244 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 3080 1200 0 0 {name=l245 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3120 1230 0 0 {name=l246 sig_type=std_logic lab=TF2_4}
C {lab_pin.sym} 3120 1200 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1330 0 0 {name=MT2_4 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 1300 0 0 {name=l248 sig_type=std_logic lab=TF2_4}
C {lab_pin.sym} 3080 1330 0 0 {name=l249 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 3120 1360 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 1330 0 0 {name=l251 sig_type=std_logic lab=VSS}
T {balancing pair held switched into FN} 2800 1500 0 0 0.2 0.2 {}
T {folder 3} 4200 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=MA3_0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l252 sig_type=std_logic lab=FP3}
C {lab_pin.sym} 4180 0 0 0 {name=l253 sig_type=std_logic lab=IN3P}
C {lab_pin.sym} 4220 30 0 0 {name=l254 sig_type=std_logic lab=TF3_0}
C {lab_pin.sym} 4220 0 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MB3_0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l256 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 4480 0 0 0 {name=l257 sig_type=std_logic lab=IN3N}
C {lab_pin.sym} 4520 30 0 0 {name=l258 sig_type=std_logic lab=TF3_0}
C {lab_pin.sym} 4520 0 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 130 0 0 {name=MT3_0 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 100 0 0 {name=l260 sig_type=std_logic lab=TF3_0}
C {lab_pin.sym} 4480 130 0 0 {name=l261 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 4520 160 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 130 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MA3_1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 270 0 0 {name=l264 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 4180 300 0 0 {name=l265 sig_type=std_logic lab=IN7P}
C {lab_pin.sym} 4220 330 0 0 {name=l266 sig_type=std_logic lab=TF3_1}
C {lab_pin.sym} 4220 300 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 300 0 0 {name=MB3_1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 270 0 0 {name=l268 sig_type=std_logic lab=FP3}
C {lab_pin.sym} 4480 300 0 0 {name=l269 sig_type=std_logic lab=IN7N}
C {lab_pin.sym} 4520 330 0 0 {name=l270 sig_type=std_logic lab=TF3_1}
C {lab_pin.sym} 4520 300 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 430 0 0 {name=MT3_1 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 400 0 0 {name=l272 sig_type=std_logic lab=TF3_1}
C {lab_pin.sym} 4480 430 0 0 {name=l273 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 4520 460 0 0 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 430 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 600 0 0 {name=MA3_2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 570 0 0 {name=l276 sig_type=std_logic lab=FP3}
C {lab_pin.sym} 4180 600 0 0 {name=l277 sig_type=std_logic lab=IN11P}
C {lab_pin.sym} 4220 630 0 0 {name=l278 sig_type=std_logic lab=TF3_2}
C {lab_pin.sym} 4220 600 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 600 0 0 {name=MB3_2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 570 0 0 {name=l280 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 4480 600 0 0 {name=l281 sig_type=std_logic lab=IN11N}
C {lab_pin.sym} 4520 630 0 0 {name=l282 sig_type=std_logic lab=TF3_2}
C {lab_pin.sym} 4520 600 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 730 0 0 {name=MT3_2 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 700 0 0 {name=l284 sig_type=std_logic lab=TF3_2}
C {lab_pin.sym} 4480 730 0 0 {name=l285 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 4520 760 0 0 {name=l286 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 730 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 900 0 0 {name=MA3_3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 870 0 0 {name=l288 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 4180 900 0 0 {name=l289 sig_type=std_logic lab=IN15P}
C {lab_pin.sym} 4220 930 0 0 {name=l290 sig_type=std_logic lab=TF3_3}
C {lab_pin.sym} 4220 900 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 900 0 0 {name=MB3_3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 870 0 0 {name=l292 sig_type=std_logic lab=FP3}
C {lab_pin.sym} 4480 900 0 0 {name=l293 sig_type=std_logic lab=IN15N}
C {lab_pin.sym} 4520 930 0 0 {name=l294 sig_type=std_logic lab=TF3_3}
C {lab_pin.sym} 4520 900 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1030 0 0 {name=MT3_3 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 1000 0 0 {name=l296 sig_type=std_logic lab=TF3_3}
C {lab_pin.sym} 4480 1030 0 0 {name=l297 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 4520 1060 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 1030 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1200 0 0 {name=MA3_4 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1170 0 0 {name=l300 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 4180 1200 0 0 {name=l301 sig_type=std_logic lab=INLOP}
C {lab_pin.sym} 4220 1230 0 0 {name=l302 sig_type=std_logic lab=TF3_4}
C {lab_pin.sym} 4220 1200 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1200 0 0 {name=MB3_4 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 1170 0 0 {name=l304 sig_type=std_logic lab=FP3}
C {lab_pin.sym} 4480 1200 0 0 {name=l305 sig_type=std_logic lab=INLON}
C {lab_pin.sym} 4520 1230 0 0 {name=l306 sig_type=std_logic lab=TF3_4}
C {lab_pin.sym} 4520 1200 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1330 0 0 {name=MT3_4 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4520 1300 0 0 {name=l308 sig_type=std_logic lab=TF3_4}
C {lab_pin.sym} 4480 1330 0 0 {name=l309 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 4520 1360 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 1330 0 0 {name=l311 sig_type=std_logic lab=VSS}
T {balancing pair at transition -2 (ladder end pair)} 4200 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MD0P[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l312 sig_type=std_logic lab=OUT0P,OUT0P,OUT0P,OUT0P,OUT1P,OUT1P,OUT1P,OUT2P,OUT2P,OUT3P,OUT13N,OUT14N,OUT14N,OUT15N,OUT15N,OUT15N}
C {lab_pin.sym} -20 1800 0 0 {name=l313 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 1830 0 0 {name=l314 sig_type=std_logic lab=FP0}
C {lab_pin.sym} 20 1800 0 0 {name=l315 sig_type=std_logic lab=VSS}
T {L = 4 um: division mismatch 0.45 % at 18.75 uA, sigma(I)/I = A_VT sqrt(2 uCox) / (L sqrt(I)); W = 16 for Vdsat 0.2 V at a fold peak at ss_cold} 60 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MD0N[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l316 sig_type=std_logic lab=OUT0N,OUT0N,OUT0N,OUT0N,OUT1N,OUT1N,OUT1N,OUT2N,OUT2N,OUT3N,OUT13P,OUT14P,OUT14P,OUT15P,OUT15P,OUT15P}
C {lab_pin.sym} 580 1800 0 0 {name=l317 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 620 1830 0 0 {name=l318 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 620 1800 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MD1P[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l320 sig_type=std_logic lab=OUT4P,OUT4P,OUT4P,OUT4P,OUT5P,OUT5P,OUT5P,OUT6P,OUT6P,OUT7P,OUT1P,OUT2P,OUT2P,OUT3P,OUT3P,OUT3P}
C {lab_pin.sym} 1380 1800 0 0 {name=l321 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1420 1830 0 0 {name=l322 sig_type=std_logic lab=FP1}
C {lab_pin.sym} 1420 1800 0 0 {name=l323 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1800 0 0 {name=MD1N[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l324 sig_type=std_logic lab=OUT4N,OUT4N,OUT4N,OUT4N,OUT5N,OUT5N,OUT5N,OUT6N,OUT6N,OUT7N,OUT1N,OUT2N,OUT2N,OUT3N,OUT3N,OUT3N}
C {lab_pin.sym} 1980 1800 0 0 {name=l325 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2020 1830 0 0 {name=l326 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 2020 1800 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1800 0 0 {name=MD2P[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=l328 sig_type=std_logic lab=OUT8P,OUT8P,OUT8P,OUT8P,OUT9P,OUT9P,OUT9P,OUT10P,OUT10P,OUT11P,OUT5P,OUT6P,OUT6P,OUT7P,OUT7P,OUT7P}
C {lab_pin.sym} 2780 1800 0 0 {name=l329 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 2820 1830 0 0 {name=l330 sig_type=std_logic lab=FP2}
C {lab_pin.sym} 2820 1800 0 0 {name=l331 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1800 0 0 {name=MD2N[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1770 0 0 {name=l332 sig_type=std_logic lab=OUT8N,OUT8N,OUT8N,OUT8N,OUT9N,OUT9N,OUT9N,OUT10N,OUT10N,OUT11N,OUT5N,OUT6N,OUT6N,OUT7N,OUT7N,OUT7N}
C {lab_pin.sym} 3380 1800 0 0 {name=l333 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 3420 1830 0 0 {name=l334 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 3420 1800 0 0 {name=l335 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1800 0 0 {name=MD3P[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1770 0 0 {name=l336 sig_type=std_logic lab=OUT12P,OUT12P,OUT12P,OUT12P,OUT13P,OUT13P,OUT13P,OUT14P,OUT14P,OUT15P,OUT9P,OUT10P,OUT10P,OUT11P,OUT11P,OUT11P}
C {lab_pin.sym} 4180 1800 0 0 {name=l337 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 4220 1830 0 0 {name=l338 sig_type=std_logic lab=FP3}
C {lab_pin.sym} 4220 1800 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1800 0 0 {name=MD3N[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1770 0 0 {name=l340 sig_type=std_logic lab=OUT12N,OUT12N,OUT12N,OUT12N,OUT13N,OUT13N,OUT13N,OUT14N,OUT14N,OUT15N,OUT9N,OUT10N,OUT10N,OUT11N,OUT11N,OUT11N}
C {lab_pin.sym} 4780 1800 0 0 {name=l341 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 4820 1830 0 0 {name=l342 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 4820 1800 0 0 {name=l343 sig_type=std_logic lab=VSS}
