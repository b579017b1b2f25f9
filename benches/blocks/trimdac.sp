trimdac: codes, steps and output load of gibfold_trimdac on the three unit lines
* ---------------------------------------------------------------------------
* trimdac.sp: one trim DAC on each VBT line of gibfold_bias
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/gibfold_ladder.spice
.include ../../build/xschem/gibfold_preamp.spice
.include ../../build/xschem/gibfold_bias.spice
.include ../../build/xschem/gibfold_trimdac.spice

.param vdd=1.8 vcm=1.3 lsb=15.625m vout=1.0

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1

* On-chip decoupling, estimated
cdd vdd 0 1n
vrefp refp_source 0 {vcm + 17 * lsb}
vrefn refn_source 0 {vcm - 17 * lsb}
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10

xladder vrefp vrefn 0 t2 t6 t10 t14 t18 t22 t26 t30 t34 t38 t42 t46 t50 t54 t58 t62 t24 t40 gibfold_ladder

* ---------------------------------------------------------------------------
* Bias cell with its replica preamp and loads
* ---------------------------------------------------------------------------

xbias vdd 0 repp repn vbn vtail vcas vbt0 vbt1 vbt2 vbc vrefp vrefn gibfold_bias
xreplica vdd 0 t34 t30 t30 t30 repp repn vbn gibfold_preamp

xpretail pretail vbn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=42
vpretail pretail 0 0.45
xfoldtail fold vtail 0 0 sky130_fd_pr__nfet_01v8 W=36 L=1.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=22
xfoldunit mirror vcas fold 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=160
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=16

* The other 15 trim DACs, as unit gates on their lines
xtrim0 trim vbt0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=93
xtrim1 trim vbt1 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=217
xtrim2 trim vbt2 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=93
vtrim trim 0 0.9

* ---------------------------------------------------------------------------
* DACs under test, outputs held at the comparator input level
* ---------------------------------------------------------------------------

* Code generator: the sweep value n sets bit k = floor(n / 2^k) mod 2
vcode code 0 0
bcode0 code0_source 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
bcode1 code1_source 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
bcode2 code2_source 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
bcode3 code3_source 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
bcode4 code4_source 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code2_source code2 50
rcode3 code3_source code3 50
rcode4 code4_source code4 50

vout out 0 dc {vout} ac 1
vp0 out outp0 0
vn0 out outn0 0
vp1 out outp1 0
vn1 out outn1 0
vp2 out outp2 0
vn2 out outn2 0

xdac0 vdd 0 code0 code1 code2 code3 code4 outp0 outn0 vbt0 gibfold_trimdac
xdac1 vdd 0 code0 code1 code2 code3 code4 outp1 outn1 vbt1 gibfold_trimdac
xdac2 vdd 0 code0 code1 code2 code3 code4 outp2 outn2 vbt2 gibfold_trimdac

* ---------------------------------------------------------------------------
* All 32 codes, then the low output level and the output capacitance
* ---------------------------------------------------------------------------

.control
set num_threads=1

dc vcode 0 31 1
let diff0 = i(vp0) - i(vn0)
let diff1 = i(vp1) - i(vn1)
let diff2 = i(vp2) - i(vn2)

* One step is two units, so the unit is the full span over 62
let unit0 = (diff0[31] - diff0[0]) / 62
let unit1 = (diff1[31] - diff1[0]) / 62
let unit2 = (diff2[31] - diff2[0]) / 62
let steps0 = (diff0[1,31] - diff0[0,30]) / unit0
let steps1 = (diff1[1,31] - diff1[0,30]) / unit1
let steps2 = (diff2[1,31] - diff2[0,30]) / unit2
let low0 = vecmin(steps0)
let low1 = vecmin(steps1)
let low2 = vecmin(steps2)
let high0 = vecmax(steps0)
let high1 = vecmax(steps1)
let high2 = vecmax(steps2)
let step_min = low0
if low1 < step_min
  let step_min = low1
end
if low2 < step_min
  let step_min = low2
end
let step_max = high0
if high1 > step_max
  let step_max = high1
end
if high2 > step_max
  let step_max = high2
end
let midscale = (diff0[15] + diff0[16]) / (2 * unit0)
let unit0_ua = unit0 * 1e6
let unit1_ua = unit1 * 1e6
let unit2_ua = unit2 * 1e6
let ratio1 = unit1 / unit0
let ratio2 = unit2 / unit0
echo "unit0_ua = $&unit0_ua"
echo "unit1_ua = $&unit1_ua"
echo "unit2_ua = $&unit2_ua"
echo "unit_ratio1 = $&ratio1"
echo "unit_ratio2 = $&ratio2"
echo "step_min_units = $&step_min"
echo "step_max_units = $&step_max"
echo "midscale_offset_units = $&midscale"

* Code 31 puts all 31 units on OUTP: the output node at 0.8 V against 1.0 V
alter vcode dc = 31
dc vout 0.8 1.0 0.2
let droop = 100 * (1 - i(vp0)[0] / i(vp0)[1])
echo "sink_droop_at_0v8_pct = $&droop"

* Output capacitance at code 31, both outputs of DAC 0
ac lin 1 10meg 10meg
let cap_p = imag(i(vp0)) / (2 * 3.14159265 * 10e6) * 1e15
let cap_n = imag(i(vn0)) / (2 * 3.14159265 * 10e6) * 1e15
echo "outp_cap_ff = $&cap_p"
echo "outn_cap_ff = $&cap_n"
.endc

.end
