v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -440 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -410 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -380 0 0 {name=p3 lab=CLK}
C {opin.sym} -700 -350 0 0 {name=p4 lab=CLK_BUF}
T {gibfold_clock_driver: two-inverter clock buffer} -700 -680 0 0 0.4 0.4 {}
T {Inverter chain} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MP1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 -440 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 -410 0 1 {name=l7 lab=STAGE1}
C {lab_pin.sym} 20 -440 0 1 {name=l8 lab=VDD}
T {fanout 4 into the output stage} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=MN1 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l9 lab=STAGE1}
C {lab_pin.sym} -20 -280 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l12 lab=VSS}
T {fanout 4 into the output stage} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -440 0 0 {name=MP2 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -470 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 480 -440 0 0 {name=l14 lab=STAGE1}
C {lab_pin.sym} 520 -410 0 1 {name=l15 lab=CLK_BUF}
C {lab_pin.sym} 520 -440 0 1 {name=l16 lab=VDD}
T {drives about 0.3 pF} 560 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -280 0 0 {name=MN2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -310 0 1 {name=l17 lab=CLK_BUF}
C {lab_pin.sym} 480 -280 0 0 {name=l18 lab=STAGE1}
C {lab_pin.sym} 520 -250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 -280 0 1 {name=l20 lab=VSS}
T {drives about 0.3 pF} 560 -300 0 0 0.2 0.2 {}
