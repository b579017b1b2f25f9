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
C {opin.sym} -600 160 0 0 {name=p5 lab=OUTP}
C {opin.sym} -600 200 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -600 240 0 0 {name=p7 lab=VTAIL}
C {ipin.sym} -600 280 0 0 {name=p8 lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=FP}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=TA}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {same pair as the folders} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=FN}
C {lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=TA}
C {lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 130 0 0 {name=MT L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 100 0 0 {name=l17 sig_type=std_logic lab=TA}
C {lab_pin.sym} 280 130 0 0 {name=l18 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 320 160 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {folder tail} 360 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MH0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l21 sig_type=std_logic lab=FP}
C {lab_pin.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 720 30 0 0 {name=l23 sig_type=std_logic lab=TH0}
C {lab_pin.sym} 720 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {held on, replaces a folder pair} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MO0 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 sig_type=std_logic lab=FN}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 30 0 0 {name=l27 sig_type=std_logic lab=TH0}
C {lab_pin.sym} 920 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 130 0 0 {name=MS0 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 100 0 0 {name=l29 sig_type=std_logic lab=TH0}
C {lab_pin.sym} 880 130 0 0 {name=l30 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 920 160 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 130 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MH1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l33 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1080 0 0 0 {name=l34 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1120 30 0 0 {name=l35 sig_type=std_logic lab=TH1}
C {lab_pin.sym} 1120 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MO1 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l37 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1280 0 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 30 0 0 {name=l39 sig_type=std_logic lab=TH1}
C {lab_pin.sym} 1320 0 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 130 0 0 {name=MS1 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 100 0 0 {name=l41 sig_type=std_logic lab=TH1}
C {lab_pin.sym} 1280 130 0 0 {name=l42 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1320 160 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 130 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MH2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l45 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1480 0 0 0 {name=l46 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1520 30 0 0 {name=l47 sig_type=std_logic lab=TH2}
C {lab_pin.sym} 1520 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MO2 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l49 sig_type=std_logic lab=FP}
C {lab_pin.sym} 1680 0 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 30 0 0 {name=l51 sig_type=std_logic lab=TH2}
C {lab_pin.sym} 1720 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 130 0 0 {name=MS2 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 100 0 0 {name=l53 sig_type=std_logic lab=TH2}
C {lab_pin.sym} 1680 130 0 0 {name=l54 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 1720 160 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 130 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MH3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l57 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1880 0 0 0 {name=l58 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1920 30 0 0 {name=l59 sig_type=std_logic lab=TH3}
C {lab_pin.sym} 1920 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MO3 L=0.7 W=9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l61 sig_type=std_logic lab=FP}
C {lab_pin.sym} 2080 0 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 30 0 0 {name=l63 sig_type=std_logic lab=TH3}
C {lab_pin.sym} 2120 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 130 0 0 {name=MS3 L=1.3 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 100 0 0 {name=l65 sig_type=std_logic lab=TH3}
C {lab_pin.sym} 2080 130 0 0 {name=l66 sig_type=std_logic lab=VTAIL}
C {lab_pin.sym} 2120 160 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 130 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDP[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l69 sig_type=std_logic lab=OUTP,OUTP,OUTP,OUTP,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD}
C {lab_pin.sym} -20 400 0 0 {name=l70 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 430 0 0 {name=l71 sig_type=std_logic lab=FP}
C {lab_pin.sym} 20 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {division units as in the core} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDN[15:0] L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l73 sig_type=std_logic lab=OUTN,OUTN,OUTN,OUTN,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD,VDD}
C {lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 420 430 0 0 {name=l75 sig_type=std_logic lab=FN}
C {lab_pin.sym} 420 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {capa.sym} 0 700 0 0 {name=CWFP m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 670 0 0 {name=l77 sig_type=std_logic lab=FP}
C {lab_pin.sym} 0 730 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {wire load estimate} 40 680 0 0 0.2 0.2 {}
C {capa.sym} 200 700 0 0 {name=CWFN m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 670 0 0 {name=l79 sig_type=std_logic lab=FN}
C {lab_pin.sym} 200 730 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {capa.sym} 400 700 0 0 {name=CWOP m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 670 0 0 {name=l81 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 730 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} 600 700 0 0 {name=CWON m=1 value=100f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 670 0 0 {name=l83 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 730 0 0 {name=l84 sig_type=std_logic lab=VSS}
