* ---------------------------------------------------------------------------
* gibfold_frontend.spice: ladder, preamplifiers, bias, core and coarse paths
* ---------------------------------------------------------------------------

.subckt gibfold_frontend VDD VSS INP INN VREFP VREFN
+ OUT0P OUT0N OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N OUT5P OUT5N OUT6P OUT6N OUT7P OUT7N OUT8P OUT8N OUT9P OUT9N OUT10P OUT10N OUT11P OUT11N OUT12P OUT12N OUT13P OUT13N OUT14P OUT14N OUT15P OUT15N
+ HIP HIN LOP LON VBT0 VBT1 VBT2 VBC

* Ladder
xladder VREFP VREFN VSS T2 T6 T10 T14 T18 T22 T26 T30 T34 T38 T42 T46 T50 T54 T58 T62 T24 T40 gibfold_ladder

* Bias and fold-range servo. The replica preamps are driven at 4 LSB
* (T38 - T34 on one pair, T30 - T34 on the other), and four of them in
* parallel halve the replica's offset, because the folder tails follow the
* ratio of offset to drive twice over.
xbias VDD VSS REPP REPN VBN VTAIL VCAS VBT0 VBT1 VBT2 VBC VREFP VREFN gibfold_bias
xreplica0 VDD VSS T38 T30 T34 T34 REPP REPN VBN gibfold_preamp
xreplica1 VDD VSS T38 T30 T34 T34 REPP REPN VBN gibfold_preamp
xreplica2 VDD VSS T38 T30 T34 T34 REPP REPN VBN gibfold_preamp
xreplica3 VDD VSS T38 T30 T34 T34 REPP REPN VBN gibfold_preamp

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

* ---------------------------------------------------------------------------
* Wire load estimates
* ---------------------------------------------------------------------------

* Floorplan: the ladder runs along a row of 21 preamps at a 35 um pitch, the
* core sits 150 um above it and the bias cell at the row's end. Wires are
* taken at 0.15 fF/um and lumped on their nets.

* Preamp outputs to the core, 150 um each
cwpre0p PRE0P VSS 22.5f
cwpre0n PRE0N VSS 22.5f
cwpre1p PRE1P VSS 22.5f
cwpre1n PRE1N VSS 22.5f
cwpre2p PRE2P VSS 22.5f
cwpre2n PRE2N VSS 22.5f
cwpre3p PRE3P VSS 22.5f
cwpre3n PRE3N VSS 22.5f
cwpre4p PRE4P VSS 22.5f
cwpre4n PRE4N VSS 22.5f
cwpre5p PRE5P VSS 22.5f
cwpre5n PRE5N VSS 22.5f
cwpre6p PRE6P VSS 22.5f
cwpre6n PRE6N VSS 22.5f
cwpre7p PRE7P VSS 22.5f
cwpre7n PRE7N VSS 22.5f
cwpre8p PRE8P VSS 22.5f
cwpre8n PRE8N VSS 22.5f
cwpre9p PRE9P VSS 22.5f
cwpre9n PRE9N VSS 22.5f
cwpre10p PRE10P VSS 22.5f
cwpre10n PRE10N VSS 22.5f
cwpre11p PRE11P VSS 22.5f
cwpre11n PRE11N VSS 22.5f
cwpre12p PRE12P VSS 22.5f
cwpre12n PRE12N VSS 22.5f
cwpre13p PRE13P VSS 22.5f
cwpre13n PRE13N VSS 22.5f
cwpre14p PRE14P VSS 22.5f
cwpre14n PRE14N VSS 22.5f
cwpre15p PRE15P VSS 22.5f
cwpre15n PRE15N VSS 22.5f
cwprehip PREHIP VSS 22.5f
cwprehin PREHIN VSS 22.5f
cwprelop PRELOP VSS 22.5f
cwprelon PRELON VSS 22.5f

* Ladder taps to their preamps, 100 um each
cwt2 T2 VSS 15f
cwt6 T6 VSS 15f
cwt10 T10 VSS 15f
cwt14 T14 VSS 15f
cwt18 T18 VSS 15f
cwt22 T22 VSS 15f
cwt26 T26 VSS 15f
cwt30 T30 VSS 15f
cwt34 T34 VSS 15f
cwt38 T38 VSS 15f
cwt42 T42 VSS 15f
cwt46 T46 VSS 15f
cwt50 T50 VSS 15f
cwt54 T54 VSS 15f
cwt58 T58 VSS 15f
cwt62 T62 VSS 15f
cwt24 T24 VSS 15f
cwt40 T40 VSS 15f

* Bias lines: VBN along the preamp row (750 um), VTAIL and VCAS across the
* core and both coarse paths (700 um)
cwvbn   VBN   VSS 112.5f
cwvtail VTAIL VSS 105f
cwvcas  VCAS  VSS 105f

* Bias start point, from the typical operating point. ngspice in HSPICE
* compatibility starts every DC sweep point afresh, and the bias core then
* needs gmin stepping at each one.
.nodeset v(xbias.vp)=0.571
.nodeset v(xbias.vn)=0.714
.nodeset v(xbias.x)=0.892
.nodeset v(vtail)=0.695
.nodeset v(vcas)=1.666
.nodeset v(xbias.st)=0.021
.nodeset v(xbias.vcp)=0.839
.nodeset v(xbias.vcn)=1.277
.nodeset v(xbias.g1)=1.111
.nodeset v(xbias.g2)=1.215
.nodeset v(xbias.vcr)=1.530
.nodeset v(xbias.lv)=0.796
.nodeset v(xbias.lvs)=0.452
.nodeset v(xbias.lr)=0.625
.nodeset v(vbn)=0.712
.nodeset v(xbias.xc)=0.892
.nodeset v(xbias.a1)=0.851
.nodeset v(xbias.pt)=1.032
.nodeset v(xbias.vq)=1.369
.nodeset v(xbias.vis)=1.037
.nodeset v(xbias.oa)=0.576
.nodeset v(xbias.px)=0.495
.nodeset v(vbc)=0.893
.ends gibfold_frontend
