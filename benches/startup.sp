startup: power-up of gibfold_bias with late references
* ---------------------------------------------------------------------------
* startup.sp: supply ramp, then reference arrival, bias currents settle
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/gibfold_ladder.spice
.include ../build/xschem/gibfold_preamp.spice
.include ../build/xschem/gibfold_bias.spice

.param vdd=1.8 supply_rise=10n vcm=1.2 lsb=15.625m
.param ramp_start=20n
.param ramp_end={ramp_start + supply_rise}
.param spread_start={ramp_end + 100n}
.param spread_end={spread_start + 10n}
.param settle_window=3u
.param stop={ramp_end + settle_window}

* ---------------------------------------------------------------------------
* Supply ramp, then references spreading from their common value
* ---------------------------------------------------------------------------

vdd vdd_source 0 pwl(0 0 {ramp_start} 0 {ramp_start + supply_rise} {vdd})
rdd vdd_source vdd 1

* On-chip decoupling, estimated
cdd vdd 0 1n

vrefp refp_source 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vcm} {spread_start} {vcm} {spread_end} {vcm + 17 * lsb})
vrefn refn_source 0 pwl(0 0 {ramp_start} 0 {ramp_end} {vcm} {spread_start} {vcm} {spread_end} {vcm - 17 * lsb})
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10

xladder vrefp vrefn 0 t2 t6 t10 t14 t18 t22 t26 t30 t34 t38 t42 t46 t50 t54 t58 t62 t24 t40 gibfold_ladder

* ---------------------------------------------------------------------------
* Bias cell and its replica preamp at 2 LSB
* ---------------------------------------------------------------------------

xbias vdd 0 repp repn vbn vtail vcas vbt0 vbt1 vbt2 vbc gibfold_bias
xreplica vdd 0 t34 t30 t30 t30 repp repn vbn gibfold_preamp

* ---------------------------------------------------------------------------
* Loads of the bias lines, one metered device on each
* ---------------------------------------------------------------------------

* Preamp tails
xpretail pretail vbn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=41
xpremeter premeter vbn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
vpretail pretail 0 0.45
vpremeter pretail premeter 0

* Folder tails, division units and comparator mirror inputs
xfoldtail fold vtail 0 0 sky130_fd_pr__nfet_01v8 W=36 L=1.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=21
xfoldmeter foldmeter vtail 0 0 sky130_fd_pr__nfet_01v8 W=36 L=1.3 ad=10.44 as=10.44 pd=72.58 ps=72.58
vfoldmeter fold foldmeter 0
xfoldunit mirror vcas fold 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=159
xunitmeter unitmeter vcas fold 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
vunitmeter mirror unitmeter 0
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=16

* VTAIL runs under the whole core, estimated
cwire_vtail vtail 0 0.5p

* Trim DAC units: 4, 8 and 4 DACs of 31 units
xtrim0 trim vbt0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=123
xtrim1 trim vbt1 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=247
xtrim2 trim vbt2 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=123
xtrimmeter0 trimmeter0 vbt0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrimmeter1 trimmeter1 vbt1 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrimmeter2 trimmeter2 vbt2 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
vtrimmeter0 mirror trimmeter0 0
vtrimmeter1 mirror trimmeter1 0
vtrimmeter2 mirror trimmeter2 0
vtrim trim 0 0.9

* Comparator cascode gates
xcascode cascode vbc cascode vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
vcascode cascode 0 1.2

* ---------------------------------------------------------------------------
* Transient and settling
* ---------------------------------------------------------------------------

* Markers carry the ramp timing into the control block
vramp_end ramp_marker 0 {ramp_end}
vstop stop_marker 0 {stop}
vspread spread_marker 0 {spread_start}

.tran 1n {stop} 0 2n

* Every current must also end inside its range, or settle_ns reads 1e6 ns,
* so that a dead or saturated bias cannot pass by settling at once.
.control
set num_threads=1
save vdd vtail vcas vbn ramp_marker stop_marker spread_marker i(vpremeter) i(vfoldmeter) i(vunitmeter) i(vtrimmeter0) i(vtrimmeter1) i(vtrimmeter2)
run

let ramp_end = v(ramp_marker)[0]
let stop_time = v(stop_marker)[0]
let from_time = stop_time - 100n
let equal_time = v(spread_marker)[0] - 5n

* Final values
meas tran preamp_tail avg i(vpremeter) from=$&from_time to=$&stop_time
meas tran folder_tail avg i(vfoldmeter) from=$&from_time to=$&stop_time
meas tran division_unit avg i(vunitmeter) from=$&from_time to=$&stop_time
meas tran trim_unit0 avg i(vtrimmeter0) from=$&from_time to=$&stop_time
meas tran trim_unit1 avg i(vtrimmeter1) from=$&from_time to=$&stop_time
meas tran trim_unit2 avg i(vtrimmeter2) from=$&from_time to=$&stop_time

* Folder tail while VREFP = VREFN, held up by the fixed share
meas tran equal_refs_tail find i(vfoldmeter) at=$&equal_time

* Last exit from the 2 % band
let preamp_error = abs(i(vpremeter) / preamp_tail - 1)
let folder_error = abs(i(vfoldmeter) / folder_tail - 1)
let unit_error = abs(i(vunitmeter) / division_unit - 1)
let trim_error0 = abs(i(vtrimmeter0) / trim_unit0 - 1)
let trim_error1 = abs(i(vtrimmeter1) / trim_unit1 - 1)
let trim_error2 = abs(i(vtrimmeter2) / trim_unit2 - 1)
meas tran preamp_settled when preamp_error=0.02 cross=last
meas tran folder_settled when folder_error=0.02 cross=last
meas tran unit_settled when unit_error=0.02 cross=last
meas tran trim_settled0 when trim_error0=0.02 cross=last
meas tran trim_settled1 when trim_error1=0.02 cross=last
meas tran trim_settled2 when trim_error2=0.02 cross=last

let last = preamp_settled
if folder_settled > last
  let last = folder_settled
end
if unit_settled > last
  let last = unit_settled
end
if trim_settled0 > last
  let last = trim_settled0
end
if trim_settled1 > last
  let last = trim_settled1
end
if trim_settled2 > last
  let last = trim_settled2
end
let settle = (last - ramp_end) * 1e9

* Expected ranges over every corner and temperature
let dead = 0
if preamp_tail < 70u | preamp_tail > 260u
  let dead = 1
end
if folder_tail < 60u | folder_tail > 220u
  let dead = 1
end
if division_unit < 8u | division_unit > 30u
  let dead = 1
end
if trim_unit0 < 0.3u | trim_unit0 > 1.5u
  let dead = 1
end
if trim_unit1 < 0.3u | trim_unit1 > 1.5u
  let dead = 1
end
if trim_unit2 < 0.3u | trim_unit2 > 1.5u
  let dead = 1
end
if dead > 0
  let settle = 1e6
end

let preamp_ua = preamp_tail * 1e6
let folder_ua = folder_tail * 1e6
let unit_ua = division_unit * 1e6
let trim0_ua = trim_unit0 * 1e6
let trim1_ua = trim_unit1 * 1e6
let trim2_ua = trim_unit2 * 1e6
echo "preamp_tail_ua = $&preamp_ua"
echo "folder_tail_ua = $&folder_ua"
echo "division_unit_ua = $&unit_ua"
echo "trim_unit0_ua = $&trim0_ua"
echo "trim_unit1_ua = $&trim1_ua"
echo "trim_unit2_ua = $&trim2_ua"
let equal_ua = equal_refs_tail * 1e6
echo "folder_tail_equal_refs_ua = $&equal_ua"
echo "settle_ns = $&settle"
.endc

.end
