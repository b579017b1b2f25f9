core_zc: zero crossings of the core alone, driven by ideal preamps
* ---------------------------------------------------------------------------
* core_zc.sp: crossing errors of the folders and division array alone
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/gibfold_core.spice

* Preamp outputs as the front end gives them at tt: common mode, saturated
* differential swing, the input difference at which a preamp is fully
* switched, and the load resistance that each output is driven through.
* VTAIL, VCAS and the comparator input level are the front end's at tt, vd = 0.
.param lsb      = 15.625m
.param vcm_out  = 1.317
.param swing    = 0.933
.param knee     = 0.388
.param rload    = 7.86k
.param vtail    = 0.710
.param vcas     = 1.7075
.param vcomp    = 1.225

* Square-law pair, fully switched beyond |x| = 1
.func switched(x) {min(max(x, -1), 1)}
.func pair(x) {switched(x) * sqrt(2 - switched(x) * switched(x))}

* Input difference: up and down at 0.1 LSB/ns, as in the zc bench
vdiff vd 0 PWL(0 -0.5625 5e-08 -0.5625 7.7e-07 0.5625 1.49e-06 -0.5625)

* Bias
vtail vtail 0 {vtail}
vcas vcas 0 {vcas}
vcomp comp 0 {vcomp}

* Preamps: preamp i serves transition 2 + 4 (i mod 4) + 16 (i div 4)
bin0p in0p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (2 - 32) * lsb) / knee)}
bin0n in0n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (2 - 32) * lsb) / knee)}
rin0p in0p_drive in0p {rload}
rin0n in0n_drive in0n {rload}
bin1p in1p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (6 - 32) * lsb) / knee)}
bin1n in1n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (6 - 32) * lsb) / knee)}
rin1p in1p_drive in1p {rload}
rin1n in1n_drive in1n {rload}
bin2p in2p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (10 - 32) * lsb) / knee)}
bin2n in2n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (10 - 32) * lsb) / knee)}
rin2p in2p_drive in2p {rload}
rin2n in2n_drive in2n {rload}
bin3p in3p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (14 - 32) * lsb) / knee)}
bin3n in3n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (14 - 32) * lsb) / knee)}
rin3p in3p_drive in3p {rload}
rin3n in3n_drive in3n {rload}
bin4p in4p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (18 - 32) * lsb) / knee)}
bin4n in4n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (18 - 32) * lsb) / knee)}
rin4p in4p_drive in4p {rload}
rin4n in4n_drive in4n {rload}
bin5p in5p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (22 - 32) * lsb) / knee)}
bin5n in5n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (22 - 32) * lsb) / knee)}
rin5p in5p_drive in5p {rload}
rin5n in5n_drive in5n {rload}
bin6p in6p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (26 - 32) * lsb) / knee)}
bin6n in6n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (26 - 32) * lsb) / knee)}
rin6p in6p_drive in6p {rload}
rin6n in6n_drive in6n {rload}
bin7p in7p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (30 - 32) * lsb) / knee)}
bin7n in7n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (30 - 32) * lsb) / knee)}
rin7p in7p_drive in7p {rload}
rin7n in7n_drive in7n {rload}
bin8p in8p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (34 - 32) * lsb) / knee)}
bin8n in8n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (34 - 32) * lsb) / knee)}
rin8p in8p_drive in8p {rload}
rin8n in8n_drive in8n {rload}
bin9p in9p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (38 - 32) * lsb) / knee)}
bin9n in9n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (38 - 32) * lsb) / knee)}
rin9p in9p_drive in9p {rload}
rin9n in9n_drive in9n {rload}
bin10p in10p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (42 - 32) * lsb) / knee)}
bin10n in10n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (42 - 32) * lsb) / knee)}
rin10p in10p_drive in10p {rload}
rin10n in10n_drive in10n {rload}
bin11p in11p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (46 - 32) * lsb) / knee)}
bin11n in11n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (46 - 32) * lsb) / knee)}
rin11p in11p_drive in11p {rload}
rin11n in11n_drive in11n {rload}
bin12p in12p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (50 - 32) * lsb) / knee)}
bin12n in12n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (50 - 32) * lsb) / knee)}
rin12p in12p_drive in12p {rload}
rin12n in12n_drive in12n {rload}
bin13p in13p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (54 - 32) * lsb) / knee)}
bin13n in13n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (54 - 32) * lsb) / knee)}
rin13p in13p_drive in13p {rload}
rin13n in13n_drive in13n {rload}
bin14p in14p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (58 - 32) * lsb) / knee)}
bin14n in14n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (58 - 32) * lsb) / knee)}
rin14p in14p_drive in14p {rload}
rin14n in14n_drive in14n {rload}
bin15p in15p_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (62 - 32) * lsb) / knee)}
bin15n in15n_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (62 - 32) * lsb) / knee)}
rin15p in15p_drive in15p {rload}
rin15n in15n_drive in15n {rload}
binhip inhip_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (66 - 32) * lsb) / knee)}
binhin inhin_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (66 - 32) * lsb) / knee)}
rinhip inhip_drive inhip {rload}
rinhin inhin_drive inhin {rload}
binlop inlop_drive 0 v = {vcm_out + swing / 2 * pair((v(vd) - (-2 - 32) * lsb) / knee)}
binlon inlon_drive 0 v = {vcm_out - swing / 2 * pair((v(vd) - (-2 - 32) * lsb) / knee)}
rinlop inlop_drive inlop {rload}
rinlon inlon_drive inlon {rload}

* Core, outputs into ammeters at the comparator input level
xcore 0 vtail vcas in0p in0n in1p in1n in2p in2n in3p in3n in4p in4n in5p in5n in6p in6n in7p in7n in8p in8n in9p in9n in10p in10n in11p in11n in12p in12n in13p in13n in14p in14n in15p in15n
+ inhip inhin inlop inlon
+ out0p out0n out1p out1n out2p out2n out3p out3n out4p out4n out5p out5n out6p out6n out7p out7n out8p out8n out9p out9n out10p out10n out11p out11n out12p out12n out13p out13n out14p out14n out15p out15n gibfold_core
va0p comp out0p 0
va0n comp out0n 0
va1p comp out1p 0
va1n comp out1n 0
va2p comp out2p 0
va2n comp out2n 0
va3p comp out3p 0
va3n comp out3n 0
va4p comp out4p 0
va4n comp out4n 0
va5p comp out5p 0
va5n comp out5n 0
va6p comp out6p 0
va6n comp out6n 0
va7p comp out7p 0
va7n comp out7n 0
va8p comp out8p 0
va8n comp out8n 0
va9p comp out9p 0
va9n comp out9n 0
va10p comp out10p 0
va10n comp out10n 0
va11p comp out11p 0
va11n comp out11n 0
va12p comp out12p 0
va12n comp out12n 0
va13p comp out13p 0
va13n comp out13n 0
va14p comp out14p 0
va14n comp out14n 0
va15p comp out15p 0
va15n comp out15n 0

* Gear integration: the trapezoidal rule rings from point to point on the ammeter currents
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Ramp, this sample
save vd va0p#branch va0n#branch va1p#branch va1n#branch va2p#branch va2n#branch va3p#branch va3n#branch va4p#branch va4n#branch va5p#branch va5n#branch va6p#branch va6n#branch va7p#branch va7n#branch va8p#branch va8n#branch va9p#branch va9n#branch va10p#branch va10n#branch va11p#branch va11n#branch va12p#branch va12n#branch va13p#branch va13n#branch va14p#branch va14n#branch va15p#branch va15n#branch
tran 0.5n 1.49u 0 2n
wrdata zc_sample.txt v(vd) i(va0p) i(va0n) i(va1p) i(va1n) i(va2p) i(va2n) i(va3p) i(va3n) i(va4p) i(va4n) i(va5p) i(va5n) i(va6p) i(va6n) i(va7p) i(va7n) i(va8p) i(va8n) i(va9p) i(va9n) i(va10p) i(va10n) i(va11p) i(va11n) i(va12p) i(va12n) i(va13p) i(va13n) i(va14p) i(va14n) i(va15p) i(va15n)

* Ramp, mismatch switched off
alterparam mc_mm_switch=0
reset
save vd va0p#branch va0n#branch va1p#branch va1n#branch va2p#branch va2n#branch va3p#branch va3n#branch va4p#branch va4n#branch va5p#branch va5n#branch va6p#branch va6n#branch va7p#branch va7n#branch va8p#branch va8n#branch va9p#branch va9n#branch va10p#branch va10n#branch va11p#branch va11n#branch va12p#branch va12n#branch va13p#branch va13n#branch va14p#branch va14n#branch va15p#branch va15n#branch
tran 0.5n 1.49u 0 2n
wrdata zc_nominal.txt v(vd) i(va0p) i(va0n) i(va1p) i(va1n) i(va2p) i(va2n) i(va3p) i(va3n) i(va4p) i(va4n) i(va5p) i(va5n) i(va6p) i(va6n) i(va7p) i(va7n) i(va8p) i(va8n) i(va9p) i(va9n) i(va10p) i(va10n) i(va11p) i(va11n) i(va12p) i(va12n) i(va13p) i(va13n) i(va14p) i(va14n) i(va15p) i(va15n)
.endc
.end
