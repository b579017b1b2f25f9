* ---------------------------------------------------------------------------
* gibfold_frontend.spice: ladder, preamplifiers, bias, core and coarse paths
* ---------------------------------------------------------------------------

.subckt gibfold_frontend VDD VSS INP INN VREFP VREFN
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N OUT5P OUT5N OUT6P OUT6N OUT7P OUT7N OUT8P OUT8N OUT9P OUT9N OUT10P OUT10N OUT11P OUT11N OUT12P OUT12N OUT13P OUT13N OUT14P OUT14N OUT15P OUT15N
+ HIP HIN LOP LON VBT0 VBT1 VBT2 VBC

* Ladder
xladder VREFP VREFN VSS T2 T6 T10 T14 T18 T22 T26 T30 T34 T38 T42 T46 T50 T54 T58 T62 T24 T40 gibfold_ladder

* Bias and fold-range servo, with its replica preamplifier at 2 LSB
xbias VDD VSS REPP REPN VBN VTAIL VCAS VBT0 VBT1 VBT2 VBC gibfold_bias
xreplica VDD VSS T34 T30 T30 T30 REPP REPN VBN gibfold_preamp

* Folder preamplifiers, transition 2 + 4q against taps (2 + 4q, 62 - 4q)
xpre0  VDD VSS INP INN T2  T62 PRE0P PRE0N VBN gibfold_preamp
xpre1  VDD VSS INP INN T6  T58 PRE1P PRE1N VBN gibfold_preamp
xpre2  VDD VSS INP INN T10 T54 PRE2P PRE2N VBN gibfold_preamp
xpre3  VDD VSS INP INN T14 T50 PRE3P PRE3N VBN gibfold_preamp
xpre4  VDD VSS INP INN T18 T46 PRE4P PRE4N VBN gibfold_preamp
xpre5  VDD VSS INP INN T22 T42 PRE5P PRE5N VBN gibfold_preamp
xpre6  VDD VSS INP INN T26 T38 PRE6P PRE6N VBN gibfold_preamp
xpre7  VDD VSS INP INN T30 T34 PRE7P PRE7N VBN gibfold_preamp
xpre8  VDD VSS INP INN T34 T30 PRE8P PRE8N VBN gibfold_preamp
xpre9  VDD VSS INP INN T38 T26 PRE9P PRE9N VBN gibfold_preamp
xpre10 VDD VSS INP INN T42 T22 PRE10P PRE10N VBN gibfold_preamp
xpre11 VDD VSS INP INN T46 T18 PRE11P PRE11N VBN gibfold_preamp
xpre12 VDD VSS INP INN T50 T14 PRE12P PRE12N VBN gibfold_preamp
xpre13 VDD VSS INP INN T54 T10 PRE13P PRE13N VBN gibfold_preamp
xpre14 VDD VSS INP INN T58 T6  PRE14P PRE14N VBN gibfold_preamp
xpre15 VDD VSS INP INN T62 T2  PRE15P PRE15N VBN gibfold_preamp

* End pairs of folders 0 and 3, transitions 66 and -2
xprehi VDD VSS INP INN VREFP VREFN PREHIP PREHIN VBN gibfold_preamp
xprelo VDD VSS INP INN VREFN VREFP PRELOP PRELON VBN gibfold_preamp

* Core
xcore VSS VTAIL VCAS PRE0P PRE0N PRE1P PRE1N PRE2P PRE2N PRE3P PRE3N PRE4P PRE4N PRE5P PRE5N PRE6P PRE6N PRE7P PRE7N PRE8P PRE8N PRE9P PRE9N PRE10P PRE10N PRE11P PRE11N PRE12P PRE12N PRE13P PRE13N PRE14P PRE14N PRE15P PRE15N
+ PREHIP PREHIN PRELOP PRELON
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N OUT5P OUT5N OUT6P OUT6N OUT7P OUT7N OUT8P OUT8N OUT9P OUT9N OUT10P OUT10N OUT11P OUT11N OUT12P OUT12N OUT13P OUT13N OUT14P OUT14N OUT15P OUT15N gibfold_core

* Coarse paths, transitions 40 and 24, with the fine path's delay
xpremsbhi VDD VSS INP INN T40 T24 MHIP MHIN VBN gibfold_preamp
xpremsblo VDD VSS INP INN T24 T40 MLOP MLON VBN gibfold_preamp
xmsbhi VDD VSS MHIP MHIN HIP HIN VTAIL VCAS gibfold_msb_path
xmsblo VDD VSS MLOP MLON LOP LON VTAIL VCAS gibfold_msb_path

* Bias start point, from the typical operating point. ngspice in HSPICE
* compatibility starts every DC sweep point afresh, and the bias core then
* needs gmin stepping at each one.
.nodeset v(xbias.vp)=0.571
.nodeset v(xbias.vn)=0.714
.nodeset v(xbias.x)=0.924
.nodeset v(vtail)=0.726
.nodeset v(vcas)=1.480
.nodeset v(xbias.st)=0.022
.nodeset v(xbias.vcp)=0.838
.nodeset v(xbias.vcn)=1.274
.nodeset v(xbias.g1)=1.123
.nodeset v(xbias.g2)=1.233
.nodeset v(xbias.vcr)=1.488
.nodeset v(xbias.lv)=0.583
.nodeset v(xbias.lr)=0.586
.nodeset v(vbn)=0.720
.nodeset v(xbias.xc)=0.924
.nodeset v(xbias.a1)=0.833
.nodeset v(xbias.pt)=0.576
.nodeset v(xbias.vq)=1.368
.ends gibfold_frontend
