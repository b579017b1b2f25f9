bias: bias lines, folder tail and fold range of gibfold_bias
* ---------------------------------------------------------------------------
* bias.sp: bias cell with replica preamp, ladder and a test folder
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/gibfold_ladder.spice
.include ../../build/xschem/gibfold_preamp.spice
.include ../../build/xschem/gibfold_bias.spice

.param vdd=1.8 vcm=1.3 lsb=15.625m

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
* Bias cell and its four replica preamps at 4 LSB
* ---------------------------------------------------------------------------

vbias_meter vdd vdd_bias 0
xbias vdd_bias 0 repp repn vbn vtail vcas vbt0 vbt1 vbt2 vbc vrefp vrefn gibfold_bias
xreplica0 vdd 0 t38 t30 t34 t34 repp repn vbn gibfold_preamp
xreplica1 vdd 0 t38 t30 t34 t34 repp repn vbn gibfold_preamp
xreplica2 vdd 0 t38 t30 t34 t34 repp repn vbn gibfold_preamp
xreplica3 vdd 0 t38 t30 t34 t34 repp repn vbn gibfold_preamp

* ---------------------------------------------------------------------------
* Loads of the bias lines
* ---------------------------------------------------------------------------

* Tails of the other 20 preamps
xpretail pretail vbn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=40
vpretail pretail 0 0.45

* Other 15 folder pairs and 2 coarse paths, with their division units
xfoldtail fold vtail 0 0 sky130_fd_pr__nfet_01v8 W=36 L=1.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=17
xfoldunit mirror vcas fold 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=128
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=12
cwire_vtail vtail 0 0.5p

* Trim DAC units: 4, 8 and 4 DACs of 31 units
xtrim0 trim vbt0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=124
xtrim1 trim vbt1 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=248
xtrim2 trim vbt2 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=124
vtrim trim 0 0.9

* Comparator cascode gates
xcascode cascode vbc cascode vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
vcascode cascode 0 1.2

* ---------------------------------------------------------------------------
* Test folder: preamp at transition 30, one pair and four switched shares
* ---------------------------------------------------------------------------

vdiff vd 0 0
einp inp_source 0 vol='vcm + v(vd) / 2'
einn inn_source 0 vol='vcm - v(vd) / 2'
rinp inp_source inp 50
rinn inn_source inn 50

xtest vdd 0 inp inn t30 t34 testp testn vbn gibfold_preamp

xpairp drainp testp source 0 sky130_fd_pr__nfet_01v8 W=9 L=0.7 ad=2.61 as=2.61 pd=18.58 ps=18.58
xpairn drainn testn source 0 sky130_fd_pr__nfet_01v8 W=9 L=0.7 ad=2.61 as=2.61 pd=18.58 ps=18.58
vtail_meter source tail 0
xtail tail vtail 0 0 sky130_fd_pr__nfet_01v8 W=36 L=1.3 ad=10.44 as=10.44 pd=72.58 ps=72.58
vpairp foldp drainp 0
vpairn foldn drainn 0
xsharep foldp vtail 0 0 sky130_fd_pr__nfet_01v8 W=36 L=1.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=2
xsharen foldn vtail 0 0 sky130_fd_pr__nfet_01v8 W=36 L=1.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=2

* Division units into one comparator mirror a side, 0 V meter on a single unit
xunitp mirrorp vcas foldp 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=15
xunitn mirrorn vcas foldn 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=16
xunit unit vcas foldp 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vunit_meter mirrorp unit 0
xmirrorp mirrorp mirrorp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2
xmirrorn mirrorn mirrorn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=2

* ---------------------------------------------------------------------------
* Sweep across the test pair crossing at -2 LSB
* ---------------------------------------------------------------------------

.control
set num_threads=1

op
let replica_on = @m.xbias.xmp12.msky130_fd_pr__pfet_01v8_lvt[id]
let replica_off = @m.xbias.xmp13.msky130_fd_pr__pfet_01v8_lvt[id]
let ratio = replica_on / replica_off
echo "replica_ratio = $&ratio"

dc vdiff -0.09375 0.03125 0.78125m

let idiff = i(vpairp) - i(vpairn)
let code = v(vd) / 15.625m
let slope = deriv(idiff) / deriv(code)
meas dc crossing_v when idiff=0
meas dc slope_a find slope at=crossing_v
meas dc tail_a find i(vtail_meter) at=crossing_v
meas dc unit_a find i(vunit_meter) at=crossing_v
meas dc fold_v find v(foldp) at=crossing_v
meas dc supply_a find i(vbias_meter) at=crossing_v
meas dc vbn_v find v(vbn) at=crossing_v
meas dc vtail_v find v(vtail) at=crossing_v
meas dc vcas_v find v(vcas) at=crossing_v
meas dc vbt0_v find v(vbt0) at=crossing_v
meas dc vbt1_v find v(vbt1) at=crossing_v
meas dc vbt2_v find v(vbt2) at=crossing_v
meas dc vbc_v find v(vbc) at=crossing_v

let dv = 1.41421356 * tail_a / slope_a
let crossing = crossing_v / 15.625m
let tail_ua = tail_a * 1e6
let unit_ua = unit_a * 1e6
let supply_ua = supply_a * 1e6

echo "vbn = $&vbn_v"
echo "vtail = $&vtail_v"
echo "vcas = $&vcas_v"
echo "vbt0 = $&vbt0_v"
echo "vbt1 = $&vbt1_v"
echo "vbt2 = $&vbt2_v"
echo "vbc = $&vbc_v"
echo "fold_drain = $&fold_v"
echo "folder_tail_ua = $&tail_ua"
echo "division_unit_ua = $&unit_ua"
echo "crossing_lsb = $&crossing"
echo "dv_lsb = $&dv"
echo "supply_ua = $&supply_ua"
.endc

.end
