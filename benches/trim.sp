trim: trim DAC span and step of slices 0, 2 and 13, and saturation margins
* ---------------------------------------------------------------------------
* trim.sp: trim currents, fold ramp and saturation margins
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
* Up and down at 0.1 LSB/ns, then held while the codes step
vdiff vd 0 PWL(0 -0.09375 5e-08 -0.09375 2e-07 0.140625 3.5e-07 -0.09375)
vhold vdh vd 0
einp inp_source 0 vol='vcm + v(vdh) / 2'
einn inn_source 0 vol='vcm - v(vdh) / 2'
rinp inp_source inp 50
rinn inn_source inn 50

* Clock held low until the evaluation run alters its delay
vclock clock 0 PULSE(0 1 1 100p 100p 4.9n 10n)
eclk clk_source 0 clock 0 {vdd}
rclk clk_source clk 50
xclock vdd 0 clk clk_buf gibfold_clock_driver

* Front end
xfront vdd 0 inp inn vrefp vrefn
+ o0p o0n o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n
+ hip hin lop lon vbt0 vbt1 vbt2 vbc gibfold_frontend

* Measured slices: core ammeter, trim DAC, slice ammeter, comparator
vc0p o0p n0p 0
vc0n o0n n0n 0
xtrim0 vdd 0 code0 code1 code2 code3 code4 n0p n0n vbt0 gibfold_trimdac
vi0p n0p s0p 0
vi0n n0n s0n 0
xcomp0 vdd 0 s0p s0n clk_buf q0 qb0 vbc gibfold_comparator
vc2p o2p n2p 0
vc2n o2n n2n 0
xtrim2 vdd 0 code0 code1 code2 code3 code4 n2p n2n vbt2 gibfold_trimdac
vi2p n2p s2p 0
vi2n n2n s2n 0
xcomp2 vdd 0 s2p s2n clk_buf q2 qb2 vbc gibfold_comparator
vc13p o13p n13p 0
vc13n o13n n13n 0
xtrim13 vdd 0 code0 code1 code2 code3 code4 n13p n13n vbt1 gibfold_trimdac
vi13p n13p s13p 0
vi13n n13n s13n 0
xcomp13 vdd 0 s13p s13n clk_buf q13 qb13 vbc gibfold_comparator

* Other slices at mid code
vlow low 0 0
vhigh high 0 {vdd}
xslice1 vdd 0 o1p o1n clk_buf q1 qb1 low low low low high vbt1 vbc gibfold_slice
xslice3 vdd 0 o3p o3n clk_buf q3 qb3 low low low low high vbt1 vbc gibfold_slice
xslice4 vdd 0 o4p o4n clk_buf q4 qb4 low low low low high vbt0 vbc gibfold_slice
xslice5 vdd 0 o5p o5n clk_buf q5 qb5 low low low low high vbt1 vbc gibfold_slice
xslice6 vdd 0 o6p o6n clk_buf q6 qb6 low low low low high vbt2 vbc gibfold_slice
xslice7 vdd 0 o7p o7n clk_buf q7 qb7 low low low low high vbt1 vbc gibfold_slice
xslice8 vdd 0 o8p o8n clk_buf q8 qb8 low low low low high vbt0 vbc gibfold_slice
xslice9 vdd 0 o9p o9n clk_buf q9 qb9 low low low low high vbt1 vbc gibfold_slice
xslice10 vdd 0 o10p o10n clk_buf q10 qb10 low low low low high vbt2 vbc gibfold_slice
xslice11 vdd 0 o11p o11n clk_buf q11 qb11 low low low low high vbt1 vbc gibfold_slice
xslice12 vdd 0 o12p o12n clk_buf q12 qb12 low low low low high vbt0 vbc gibfold_slice
xslice14 vdd 0 o14p o14n clk_buf q14 qb14 low low low low high vbt2 vbc gibfold_slice
xslice15 vdd 0 o15p o15n clk_buf q15 qb15 low low low low high vbt1 vbc gibfold_slice
xmsbhi vdd 0 hip hin clk_buf msb_hi vbc gibfold_msb_comparator
xmsblo vdd 0 lop lon clk_buf msb_lo vbc gibfold_msb_comparator

* Trim code of the measured slices, 0 to 31 in steps of 100 ns, which the VBT line
* needs to settle after each change
vcode0 code0_level 0 PWL(0 0 4.5e-07 0 4.501e-07 0 5.5e-07 0 5.501e-07 1 6.5e-07 1 6.501e-07 0 7.5e-07 0 7.501e-07 1 8.5e-07 1 8.501e-07 0 9.5e-07 0 9.501e-07 1 1.05e-06 1 1.0501e-06 0 1.15e-06 0 1.1501e-06 1 1.25e-06 1 1.2501e-06 0 1.35e-06 0 1.3501e-06 1 1.45e-06 1 1.4501e-06 0 1.55e-06 0 1.5501e-06 1 1.65e-06 1 1.6501e-06 0 1.75e-06 0 1.7501e-06 1 1.85e-06 1 1.8501e-06 0 1.95e-06 0 1.9501e-06 1 2.05e-06 1 2.0501e-06 0 2.15e-06 0 2.1501e-06 1 2.25e-06 1 2.2501e-06 0 2.35e-06 0 2.3501e-06 1 2.45e-06 1 2.4501e-06 0 2.55e-06 0 2.5501e-06 1 2.65e-06 1 2.6501e-06 0 2.75e-06 0 2.7501e-06 1 2.85e-06 1 2.8501e-06 0 2.95e-06 0 2.9501e-06 1 3.05e-06 1 3.0501e-06 0 3.15e-06 0 3.1501e-06 1 3.25e-06 1 3.2501e-06 0 3.35e-06 0 3.3501e-06 1 3.45e-06 1 3.4501e-06 0 3.55e-06 0 3.5501e-06 1)
ecode0 code0 0 code0_level 0 {vdd}
vcode1 code1_level 0 PWL(0 0 4.5e-07 0 4.501e-07 0 5.5e-07 0 5.501e-07 0 6.5e-07 0 6.501e-07 1 7.5e-07 1 7.501e-07 1 8.5e-07 1 8.501e-07 0 9.5e-07 0 9.501e-07 0 1.05e-06 0 1.0501e-06 1 1.15e-06 1 1.1501e-06 1 1.25e-06 1 1.2501e-06 0 1.35e-06 0 1.3501e-06 0 1.45e-06 0 1.4501e-06 1 1.55e-06 1 1.5501e-06 1 1.65e-06 1 1.6501e-06 0 1.75e-06 0 1.7501e-06 0 1.85e-06 0 1.8501e-06 1 1.95e-06 1 1.9501e-06 1 2.05e-06 1 2.0501e-06 0 2.15e-06 0 2.1501e-06 0 2.25e-06 0 2.2501e-06 1 2.35e-06 1 2.3501e-06 1 2.45e-06 1 2.4501e-06 0 2.55e-06 0 2.5501e-06 0 2.65e-06 0 2.6501e-06 1 2.75e-06 1 2.7501e-06 1 2.85e-06 1 2.8501e-06 0 2.95e-06 0 2.9501e-06 0 3.05e-06 0 3.0501e-06 1 3.15e-06 1 3.1501e-06 1 3.25e-06 1 3.2501e-06 0 3.35e-06 0 3.3501e-06 0 3.45e-06 0 3.4501e-06 1 3.55e-06 1 3.5501e-06 1)
ecode1 code1 0 code1_level 0 {vdd}
vcode2 code2_level 0 PWL(0 0 4.5e-07 0 4.501e-07 0 5.5e-07 0 5.501e-07 0 6.5e-07 0 6.501e-07 0 7.5e-07 0 7.501e-07 0 8.5e-07 0 8.501e-07 1 9.5e-07 1 9.501e-07 1 1.05e-06 1 1.0501e-06 1 1.15e-06 1 1.1501e-06 1 1.25e-06 1 1.2501e-06 0 1.35e-06 0 1.3501e-06 0 1.45e-06 0 1.4501e-06 0 1.55e-06 0 1.5501e-06 0 1.65e-06 0 1.6501e-06 1 1.75e-06 1 1.7501e-06 1 1.85e-06 1 1.8501e-06 1 1.95e-06 1 1.9501e-06 1 2.05e-06 1 2.0501e-06 0 2.15e-06 0 2.1501e-06 0 2.25e-06 0 2.2501e-06 0 2.35e-06 0 2.3501e-06 0 2.45e-06 0 2.4501e-06 1 2.55e-06 1 2.5501e-06 1 2.65e-06 1 2.6501e-06 1 2.75e-06 1 2.7501e-06 1 2.85e-06 1 2.8501e-06 0 2.95e-06 0 2.9501e-06 0 3.05e-06 0 3.0501e-06 0 3.15e-06 0 3.1501e-06 0 3.25e-06 0 3.2501e-06 1 3.35e-06 1 3.3501e-06 1 3.45e-06 1 3.4501e-06 1 3.55e-06 1 3.5501e-06 1)
ecode2 code2 0 code2_level 0 {vdd}
vcode3 code3_level 0 PWL(0 0 4.5e-07 0 4.501e-07 0 5.5e-07 0 5.501e-07 0 6.5e-07 0 6.501e-07 0 7.5e-07 0 7.501e-07 0 8.5e-07 0 8.501e-07 0 9.5e-07 0 9.501e-07 0 1.05e-06 0 1.0501e-06 0 1.15e-06 0 1.1501e-06 0 1.25e-06 0 1.2501e-06 1 1.35e-06 1 1.3501e-06 1 1.45e-06 1 1.4501e-06 1 1.55e-06 1 1.5501e-06 1 1.65e-06 1 1.6501e-06 1 1.75e-06 1 1.7501e-06 1 1.85e-06 1 1.8501e-06 1 1.95e-06 1 1.9501e-06 1 2.05e-06 1 2.0501e-06 0 2.15e-06 0 2.1501e-06 0 2.25e-06 0 2.2501e-06 0 2.35e-06 0 2.3501e-06 0 2.45e-06 0 2.4501e-06 0 2.55e-06 0 2.5501e-06 0 2.65e-06 0 2.6501e-06 0 2.75e-06 0 2.7501e-06 0 2.85e-06 0 2.8501e-06 1 2.95e-06 1 2.9501e-06 1 3.05e-06 1 3.0501e-06 1 3.15e-06 1 3.1501e-06 1 3.25e-06 1 3.2501e-06 1 3.35e-06 1 3.3501e-06 1 3.45e-06 1 3.4501e-06 1 3.55e-06 1 3.5501e-06 1)
ecode3 code3 0 code3_level 0 {vdd}
vcode4 code4_level 0 PWL(0 0 4.5e-07 0 4.501e-07 0 5.5e-07 0 5.501e-07 0 6.5e-07 0 6.501e-07 0 7.5e-07 0 7.501e-07 0 8.5e-07 0 8.501e-07 0 9.5e-07 0 9.501e-07 0 1.05e-06 0 1.0501e-06 0 1.15e-06 0 1.1501e-06 0 1.25e-06 0 1.2501e-06 0 1.35e-06 0 1.3501e-06 0 1.45e-06 0 1.4501e-06 0 1.55e-06 0 1.5501e-06 0 1.65e-06 0 1.6501e-06 0 1.75e-06 0 1.7501e-06 0 1.85e-06 0 1.8501e-06 0 1.95e-06 0 1.9501e-06 0 2.05e-06 0 2.0501e-06 1 2.15e-06 1 2.1501e-06 1 2.25e-06 1 2.2501e-06 1 2.35e-06 1 2.3501e-06 1 2.45e-06 1 2.4501e-06 1 2.55e-06 1 2.5501e-06 1 2.65e-06 1 2.6501e-06 1 2.75e-06 1 2.7501e-06 1 2.85e-06 1 2.8501e-06 1 2.95e-06 1 2.9501e-06 1 3.05e-06 1 3.0501e-06 1 3.15e-06 1 3.1501e-06 1 3.25e-06 1 3.2501e-06 1 3.35e-06 1 3.3501e-06 1 3.45e-06 1 3.4501e-06 1 3.55e-06 1 3.5501e-06 1)
ecode4 code4 0 code4_level 0 {vdd}
* Gear integration: the trapezoidal rule rings from point to point on the ammeter currents
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Saturation margins at both ends of full scale and at a fold peak of
* folder 0 (transition 26). The ramp starts at -6 LSB, so the hold source
* adds the rest. Bracketed device names cannot be read with @, so each
* device is shown by name and the post script pairs the names with the values.
* The core is the extraction of its layout, whose 340 devices are numbered
* X0 to X339. The post script names each one from its nets in cells.spice.
foreach point -31 31 -6
  alter vhold dc = ($point + 6) * 15.625m
  op
  echo "point $point" >> margins.txt
  let device = 0
  while device < 340
    set index = $&device
    echo "device core.x$index" >> margins.txt
    show m.xfront.xcore.x{$index}.msky130_fd_pr__nfet_01v8 : id vds vdsat >> margins.txt
    let device = device + 1
  end
  foreach q pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 prehi prelo replica0 replica1 replica2 replica3 premsbhi premsblo
    foreach d xm1 xm2 xm3 xm4 xm5 xm6
      echo "device {$q}.{$d}" >> margins.txt
      show m.xfront.x{$q}.{$d}.msky130_fd_pr__nfet_01v8 : id vds vdsat >> margins.txt
    end
  end
  foreach c msbhi msblo
    foreach d xma xmb xmt xms0 xms1 xms2 xms3
      echo "device path{$c}.{$d}" >> margins.txt
      show m.xfront.x{$c}.{$d}.msky130_fd_pr__nfet_01v8 : id vds vdsat >> margins.txt
    end
    foreach s p n
      foreach u 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        echo "device path{$c}.xmd{$s}[{$u}]" >> margins.txt
        show m.xfront.x{$c}.xmd{$s}[{$u}].msky130_fd_pr__nfet_01v8 : id vds vdsat >> margins.txt
      end
    end
  end
  foreach c xcomp0 xcomp2 xcomp13 xslice1.xcomp xslice3.xcomp xslice4.xcomp xslice5.xcomp xslice6.xcomp xslice7.xcomp xslice8.xcomp xslice9.xcomp xslice10.xcomp xslice11.xcomp xslice12.xcomp xslice14.xcomp xslice15.xcomp xmsbhi xmsblo
    foreach d xminp[0] xminp[1] xmoutp xmocasp xminn[0] xminn[1] xmoutn xmocasn
      echo "device comparator.{$c}.{$d}" >> margins.txt
      show m.{$c}.{$d}.msky130_fd_pr__pfet_01v8_lvt : id vds vdsat >> margins.txt
    end
  end
end
* The MSB path's tail has the folder tails' size and gate, and a name
let tail_current = @m.xfront.xmsbhi.xmt.msky130_fd_pr__nfet_01v8[id]
print tail_current > headroom.txt
alter vhold dc = 0

* Ramp, then the codes in a second run from the ramp's last level. The
* ramp keeps steps of 2 ns because the post script interpolates the fold
* between time points (5 ns moved the largest step by 0.007 LSB). Each code
* is read 90 ns after it is set, where 5 ns steps moved no figure by more
* than 0.0002 LSB.
save vd vc0p#branch vc0n#branch vi0p#branch vi0n#branch vc2p#branch vc2n#branch vi2p#branch vi2n#branch vc13p#branch vc13n#branch vi13p#branch vi13n#branch
tran 0.5n 3.5e-07 0 2n
wrdata ramp.txt v(vd) i(vc0p) i(vc0n) i(vi0p) i(vi0n) i(vc2p) i(vc2n) i(vi2p) i(vi2n) i(vc13p) i(vc13n) i(vi13p) i(vi13n)
alter @vdiff[pwl] = [ 0 -0.09375 1 -0.09375 ]
tran 0.5n 3.65e-06 0 5n
wrdata codes.txt v(vd) i(vc0p) i(vc0n) i(vi0p) i(vi0n) i(vc2p) i(vc2n) i(vi2p) i(vi2n) i(vc13p) i(vc13n) i(vi13p) i(vi13n)

* Ramps at codes 15, 16 and 31 in one run, each after the code has been
* held for as long as in the code run. The span is read from the trips of
* these and the code-0 ramp, because the slice's current at a code is not
* the code-0 fold plus the DAC current that the code run reads at -6 LSB.
* Their trips lie within -1.5 and +4.1 LSB, so these ramps run from -3 to
* +6 LSB at the same rate. The code lines are saved so that the post
* script can check each ramp's code.
alter @vdiff[pwl] = [ 0 -0.046875 5e-08 -0.046875 1.4e-07 0.09375 2.3e-07 -0.046875 3.3e-07 -0.046875 4.2e-07 0.09375 5.1e-07 -0.046875 6.1e-07 -0.046875 7e-07 0.09375 7.9e-07 -0.046875 ]
alter @vcode0[pwl] = [ 0 1 2.3e-07 1 2.301e-07 0 5.1e-07 0 5.101e-07 1 ]
alter @vcode1[pwl] = [ 0 1 2.3e-07 1 2.301e-07 0 5.1e-07 0 5.101e-07 1 ]
alter @vcode2[pwl] = [ 0 1 2.3e-07 1 2.301e-07 0 5.1e-07 0 5.101e-07 1 ]
alter @vcode3[pwl] = [ 0 1 2.3e-07 1 2.301e-07 0 5.1e-07 0 5.101e-07 1 ]
alter @vcode4[pwl] = [ 0 0 2.3e-07 0 2.301e-07 1 ]
save code0 code1 code2 code3 code4
tran 0.5n 7.9e-07 0 2n
wrdata spans.txt v(vd) i(vc0p) i(vc0n) i(vi0p) i(vi0n) i(vc2p) i(vc2n) i(vi2p) i(vi2n) i(vc13p) i(vc13n) i(vi13p) i(vi13n) v(code0) v(code1) v(code2) v(code3) v(code4)

* Evaluation run: two evaluations at code 16, the first at -6.5 LSB from a
* clock-low operating point and the second at +9.5 LSB, 20 ns later. The
* input needs about 7 ns to settle after its 16 LSB step, so the clock skips
* the evaluation between. Each fine comparator has one transition between
* the two levels and decides both ways, and in each evaluation the slices
* nearest their trips carry the largest loser current. trtol=1 holds each
* step within the latch's regeneration, as a run at 10 ps steps confirmed.
option trtol=1
alter @vclock[pulse] = [ 0 1 1.95n 100p 100p 4.9n 20n ]
alter @vdiff[pwl] = [ 0 -0.1015625 7.5n -0.1015625 8.5n 0.1484375 ]
alter @vcode0[pwl] = [ 0 0 1 0 ]
alter @vcode1[pwl] = [ 0 0 1 0 ]
alter @vcode2[pwl] = [ 0 0 1 0 ]
alter @vcode3[pwl] = [ 0 0 1 0 ]
alter @vcode4[pwl] = [ 0 1 1 1 ]
set evaluation = ( clk_buf )
foreach c xcomp0 xcomp2 xcomp13 xslice1.xcomp xslice3.xcomp xslice4.xcomp xslice5.xcomp xslice6.xcomp xslice7.xcomp xslice8.xcomp xslice9.xcomp xslice10.xcomp xslice11.xcomp xslice12.xcomp xslice14.xcomp xslice15.xcomp xmsbhi xmsblo
  set evaluation = ( $evaluation {$c}.latchp {$c}.latchn )
  foreach d xmoutp xmocasp xmoutn xmocasn
    set evaluation = ( $evaluation @m.{$c}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.{$c}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
  end
end
save $evaluation
tran 10p 27.3n 0 0.5n
wrdata evaluation.txt $evaluation
.endc
.end
