zc: zero crossings of the sixteen folded currents, CLK low
* ---------------------------------------------------------------------------
* zc.sp: slow ramp of the front end into its comparator slices
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/gibfold_ladder.spice
.include ../build/xschem/gibfold_bias.spice
.include ../build/xschem/gibfold_preamp.spice
.include ../build/xschem/gibfold_core.spice
.include ../build/xschem/gibfold_msb_path.spice
.include ../build/xschem/gibfold_trimdac.spice
.include ../build/xschem/gibfold_comparator.spice
.include ../build/xschem/gibfold_msb_comparator.spice
.include ../build/xschem/gibfold_clock_driver.spice
.include ../spice/gibfold_frontend.spice
.include ../spice/gibfold_slice.spice

.param vdd=1.8 vcm=1.3 lsb=15.625m

* Supplies and references
vdd vdd 0 {vdd}
vrefp refp_source 0 {vcm + 17 * lsb}
vrefn refn_source 0 {vcm - 17 * lsb}
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10

* Balanced input generator, 50 ohm each side
* Up and down at 0.1 LSB/ns: the mean of the two crossings cancels the front end's delay
vdiff vd 0 PWL(0 -0.5625 5e-08 -0.5625 7.7e-07 0.5625 1.49e-06 -0.5625)
einp inp_source 0 vol='vcm + v(vd) / 2'
einn inn_source 0 vol='vcm - v(vd) / 2'
rinp inp_source inp 50
rinn inn_source inn 50

* Clock held low
vclk clk_source 0 0
rclk clk_source clk 50
xclock vdd 0 clk clk_buf gibfold_clock_driver

* Front end
xfront vdd 0 inp inn vrefp vrefn
+ o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n
+ hip hin lop lon vbt0 vbt1 vbt2 vbc gibfold_frontend

* Ammeters into the comparator slices, trim DACs at mid code
vlow low 0 0
vhigh high 0 {vdd}
va0p s0p o0p 0
va0n s0n o0n 0
va1p s1p o1p 0
va1n s1n o1n 0
va2p s2p o2p 0
va2n s2n o2n 0
va3p s3p o3p 0
va3n s3n o3n 0
va4p s4p o4p 0
va4n s4n o4n 0
va5p s5p o5p 0
va5n s5n o5n 0
va6p s6p o6p 0
va6n s6n o6n 0
va7p s7p o7p 0
va7n s7n o7n 0
va8p s8p o8p 0
va8n s8n o8n 0
va9p s9p o9p 0
va9n s9n o9n 0
va10p s10p o10p 0
va10n s10n o10n 0
va11p s11p o11p 0
va11n s11n o11n 0
va12p s12p o12p 0
va12n s12n o12n 0
va13p s13p o13p 0
va13n s13n o13n 0
va14p s14p o14p 0
va14n s14n o14n 0
va15p s15p o15p 0
va15n s15n o15n 0
xslice0 vdd 0 s0p s0n clk_buf q0 qb0 low low low low high vbt0 vbc gibfold_slice
xslice1 vdd 0 s1p s1n clk_buf q1 qb1 low low low low high vbt1 vbc gibfold_slice
xslice2 vdd 0 s2p s2n clk_buf q2 qb2 low low low low high vbt2 vbc gibfold_slice
xslice3 vdd 0 s3p s3n clk_buf q3 qb3 low low low low high vbt1 vbc gibfold_slice
xslice4 vdd 0 s4p s4n clk_buf q4 qb4 low low low low high vbt0 vbc gibfold_slice
xslice5 vdd 0 s5p s5n clk_buf q5 qb5 low low low low high vbt1 vbc gibfold_slice
xslice6 vdd 0 s6p s6n clk_buf q6 qb6 low low low low high vbt2 vbc gibfold_slice
xslice7 vdd 0 s7p s7n clk_buf q7 qb7 low low low low high vbt1 vbc gibfold_slice
xslice8 vdd 0 s8p s8n clk_buf q8 qb8 low low low low high vbt0 vbc gibfold_slice
xslice9 vdd 0 s9p s9n clk_buf q9 qb9 low low low low high vbt1 vbc gibfold_slice
xslice10 vdd 0 s10p s10n clk_buf q10 qb10 low low low low high vbt2 vbc gibfold_slice
xslice11 vdd 0 s11p s11n clk_buf q11 qb11 low low low low high vbt1 vbc gibfold_slice
xslice12 vdd 0 s12p s12n clk_buf q12 qb12 low low low low high vbt0 vbc gibfold_slice
xslice13 vdd 0 s13p s13n clk_buf q13 qb13 low low low low high vbt1 vbc gibfold_slice
xslice14 vdd 0 s14p s14n clk_buf q14 qb14 low low low low high vbt2 vbc gibfold_slice
xslice15 vdd 0 s15p s15n clk_buf q15 qb15 low low low low high vbt1 vbc gibfold_slice
xmsbhi vdd 0 hip hin clk_buf msb_hi vbc gibfold_msb_comparator
xmsblo vdd 0 lop lon clk_buf msb_lo vbc gibfold_msb_comparator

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
