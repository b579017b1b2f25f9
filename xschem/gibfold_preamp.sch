v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=REFP}
C {ipin.sym} -600 200 0 0 {name=p6 lab=REFN}
C {opin.sym} -600 240 0 0 {name=p7 lab=OUTP}
C {opin.sym} -600 280 0 0 {name=p8 lab=OUTN}
C {ipin.sym} -600 320 0 0 {name=p9 lab=VBN}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R1 W=2 L=47.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -170 0 0 {name=l11 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {8.6 kohm: drop 0.53 V at 62 uA a pair, half the current of a 4.3 kohm load for the same gain} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R2 W=2 L=47.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -170 0 0 {name=l14 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 -200 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {same as R1, W = 2 for matching} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.7 W=23.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l16 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l18 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 20 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {W.L = 40 um2 for 0.03 LSB offset, W/L halved with the current: gain 3.3, overdrive 0.16 V} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=1.7 W=23.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l20 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 320 30 0 0 {name=l22 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 320 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=1.7 W=23.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l24 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l26 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 620 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=1.7 W=23.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l28 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 0 0 0 {name=l29 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 920 30 0 0 {name=l30 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 920 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M5 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l32 sig_type=std_logic lab=TAIL1}
C {lab_pin.sym} 280 200 0 0 {name=l33 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {62 uA, a copy of the reference MB: saturated with the lowest tap at 1.03 V} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l36 sig_type=std_logic lab=TAIL2}
C {lab_pin.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l39 sig_type=std_logic lab=VSS}
