v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=VREFN}
C {iopin.sym} -600 80 0 0 {name=p3 lab=VSS}
C {opin.sym} -600 120 0 0 {name=p4 lab=T2}
C {opin.sym} -600 160 0 0 {name=p5 lab=T6}
C {opin.sym} -600 200 0 0 {name=p6 lab=T10}
C {opin.sym} -600 240 0 0 {name=p7 lab=T14}
C {opin.sym} -600 280 0 0 {name=p8 lab=T18}
C {opin.sym} -600 320 0 0 {name=p9 lab=T22}
C {opin.sym} -600 360 0 0 {name=p10 lab=T26}
C {opin.sym} -600 400 0 0 {name=p11 lab=T30}
C {opin.sym} -600 440 0 0 {name=p12 lab=T34}
C {opin.sym} -600 480 0 0 {name=p13 lab=T38}
C {opin.sym} -600 520 0 0 {name=p14 lab=T42}
C {opin.sym} -600 560 0 0 {name=p15 lab=T46}
C {opin.sym} -600 600 0 0 {name=p16 lab=T50}
C {opin.sym} -600 640 0 0 {name=p17 lab=T54}
C {opin.sym} -600 680 0 0 {name=p18 lab=T58}
C {opin.sym} -600 720 0 0 {name=p19 lab=T62}
C {opin.sym} -600 760 0 0 {name=p20 lab=T24}
C {opin.sym} -600 800 0 0 {name=p21 lab=T40}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R[67:0] W=9.6 L=2.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l22 sig_type=std_logic lab=VREFP,N67,N66,N65,T62,N63,N62,N61,T58,N59,N58,N57,T54,N55,N54,N53,T50,N51,N50,N49,T46,N47,N46,N45,T42,N43,T40,N41,T38,N39,N38,N37,T34,N35,N34,N33,T30,N31,N30,N29,T26,N27,T24,N25,T22,N23,N22,N21,T18,N19,N18,N17,T14,N15,N14,N13,T10,N11,N10,N9,T6,N7,N6,N5,T2,N3,N2,N1}
C {lab_pin.sym} 0 30 0 0 {name=l23 sig_type=std_logic lab=N67,N66,N65,T62,N63,N62,N61,T58,N59,N58,N57,T54,N55,N54,N53,T50,N51,N50,N49,T46,N47,N46,N45,T42,N43,T40,N41,T38,N39,N38,N37,T34,N35,N34,N33,T30,N31,N30,N29,T26,N27,T24,N25,T22,N23,N22,N21,T18,N19,N18,N17,T14,N15,N14,N13,T10,N11,N10,N9,T6,N7,N6,N5,T2,N3,N2,N1,VREFN}
C {lab_pin.sym} -20 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {125 ohm, 7.8125 mV at 62.5 uA; W.L = 23 um2 for matching} 40 -20 0 0 0.2 0.2 {}
