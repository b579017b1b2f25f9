startup: power-up of the converter's bias with late references
* ---------------------------------------------------------------------------
* startup.sp: supply ramp, then the references, bias currents settle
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
.include ../spice/gibfold_analog.spice

.param vdd=1.8 supply_rise=10n vcm=1.3 lsb=15.625m
.param ramp_start=20n
.param ramp_end={ramp_start + supply_rise}
.param refs_start={ramp_end + 50n}
.param spread_start={refs_start + 110n}
.param spread_end={spread_start + 10n}
.param settle_window=1.5u
.param stop={ramp_end + settle_window}
* The slow ramp needs no 2 ns steps, and at 2 ns it took five times the
* whole settling run's CPU time. Steps stay free to shrink at every edge.
.param max_step={supply_rise > 1u ? 10n : 2n}

* ---------------------------------------------------------------------------
* Supply ramp, references absent, then equal, then spread
* ---------------------------------------------------------------------------

vdd vdd_source 0 pwl(0 0 {ramp_start} 0 {ramp_start + supply_rise} {vdd})
rdd vdd_source vdd 1

* On-chip decoupling, estimated
cdd vdd 0 1n

vrefp refp_source 0 pwl(0 0 {refs_start} 0 {refs_start + 10n} {vcm} {spread_start} {vcm} {spread_end} {vcm + 17 * lsb})
vrefn refn_source 0 pwl(0 0 {refs_start} 0 {refs_start + 10n} {vcm} {spread_start} {vcm} {spread_end} {vcm - 17 * lsb})
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10

* Input at mid-scale once the references are there, clock held low
vinp inp_source 0 pwl(0 0 {refs_start} 0 {refs_start + 10n} {vcm})
vinn inn_source 0 pwl(0 0 {refs_start} 0 {refs_start + 10n} {vcm})
rinp inp_source inp 50
rinn inn_source inn 50
vclk clk 0 0

* ---------------------------------------------------------------------------
* Whole converter, so that every bias line carries its own loads
* ---------------------------------------------------------------------------

xadc vdd 0 inp inn vrefp vrefn clk
+ 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd
+ 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 msb_hi msb_lo clk_buf gibfold_analog

* Markers carry the timing into the control block
vramp_end ramp_marker 0 {ramp_end}
vstop stop_marker 0 {stop}
vspread spread_marker 0 {spread_start}

.tran 1n {stop} 0 {max_step}

* Every current must also end inside its range, or settle_ns reads 1e6 ns,
* so that a dead or saturated bias cannot pass by settling at once.
.control
set num_threads=1
save vdd ramp_marker stop_marker spread_marker xadc.vbc
+ @m.xadc.xfront.xpre5.xm5.msky130_fd_pr__nfet_01v8[id]
+ @m.xadc.xfront.xmsbhi.xmt.msky130_fd_pr__nfet_01v8[id]
+ @m.xadc.xfront.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
+ @m.xadc.xslice3.xtrim.xmu0.msky130_fd_pr__nfet_01v8[id]
+ @m.xadc.xfront.xbias.xmn9.msky130_fd_pr__nfet_01v8[id]
+ @m.xadc.xfront.xbias.xmb.msky130_fd_pr__nfet_01v8[id]
run

let preamp = @m.xadc.xfront.xpre5.xm5.msky130_fd_pr__nfet_01v8[id]
* Folder-type tail: the MSB path's has the core tails' size and gate, and
* keeps its name, which the extracted core's devices do not
let folder = @m.xadc.xfront.xmsbhi.xmt.msky130_fd_pr__nfet_01v8[id]
let cascode = @m.xadc.xfront.xbias.xmp5.msky130_fd_pr__pfet_01v8[id]
let trim = @m.xadc.xslice3.xtrim.xmu0.msky130_fd_pr__nfet_01v8[id]
let vbc = @m.xadc.xfront.xbias.xmn9.msky130_fd_pr__nfet_01v8[id]
let reference = @m.xadc.xfront.xbias.xmb.msky130_fd_pr__nfet_01v8[id]

let ramp_end = v(ramp_marker)[0]
let stop_time = v(stop_marker)[0]
let from_time = stop_time - 100n
let equal_time = v(spread_marker)[0] - 5n

* Final values
meas tran preamp_tail avg preamp from=$&from_time to=$&stop_time
meas tran folder_tail avg folder from=$&from_time to=$&stop_time
meas tran cascode_bias avg cascode from=$&from_time to=$&stop_time
meas tran trim_unit avg trim from=$&from_time to=$&stop_time
meas tran vbc_bias avg vbc from=$&from_time to=$&stop_time
meas tran reference_current avg reference from=$&from_time to=$&stop_time
meas tran vbc_level avg v(xadc.vbc) from=$&from_time to=$&stop_time

* Folder tail while VREFP = VREFN, held up by the fixed share
meas tran equal_refs_tail find folder at=$&equal_time

* Last exit from the 2 % band
let preamp_error = abs(preamp / preamp_tail - 1)
let folder_error = abs(folder / folder_tail - 1)
let cascode_error = abs(cascode / cascode_bias - 1)
let trim_error = abs(trim / trim_unit - 1)
let vbc_error = abs(vbc / vbc_bias - 1)
let reference_error = abs(reference / reference_current - 1)
meas tran preamp_settled when preamp_error=0.02 cross=last
meas tran folder_settled when folder_error=0.02 cross=last
meas tran cascode_settled when cascode_error=0.02 cross=last
meas tran trim_settled when trim_error=0.02 cross=last
meas tran vbc_settled when vbc_error=0.02 cross=last
meas tran reference_settled when reference_error=0.02 cross=last

* VBC's own voltage, which its decoupling slows while MN9's current is
* already settled: last exit from a 2 mV band, reported without a row
let vbc_offset = abs(v(xadc.vbc) - vbc_level)
meas tran vbc_level_settled when vbc_offset=2m cross=last
let window_end = ramp_end + 1u
meas tran vbc_window find vbc_offset at=$&window_end

let last = folder_settled
if cascode_settled > last
  let last = cascode_settled
end
if trim_settled > last
  let last = trim_settled
end
if vbc_settled > last
  let last = vbc_settled
end
let reference_last = preamp_settled
if reference_settled > reference_last
  let reference_last = reference_settled
end
if reference_last > last
  let last = reference_last
end
let settle = (last - ramp_end) * 1e9
let reference_settle = (reference_last - ramp_end) * 1e9
let vbc_level_settle = (vbc_level_settled - ramp_end) * 1e9
let vbc_window_mv = vbc_window * 1e3

* Expected ranges over every corner and temperature
let dead = 0
if preamp_tail < 35u | preamp_tail > 100u
  let dead = 1
end
if folder_tail < 35u | folder_tail > 250u
  let dead = 1
end
if cascode_bias < 20u | cascode_bias > 300u
  let dead = 1
end
if trim_unit < 0.2u | trim_unit > 1.5u
  let dead = 1
end
if vbc_bias < 40u | vbc_bias > 300u
  let dead = 1
end
if reference_current < 40u | reference_current > 100u
  let dead = 1
end
if dead > 0
  let settle = 1e6
  let reference_settle = 1e6
end

let preamp_ua = preamp_tail * 1e6
let folder_ua = folder_tail * 1e6
let cascode_ua = cascode_bias * 1e6
let trim_ua = trim_unit * 1e6
let vbc_ua = vbc_bias * 1e6
let reference_ua = reference_current * 1e6
let equal_ua = equal_refs_tail * 1e6
echo "preamp_tail_ua = $&preamp_ua"
echo "folder_tail_ua = $&folder_ua"
echo "cascode_bias_ua = $&cascode_ua"
echo "trim_unit_ua = $&trim_ua"
echo "vbc_bias_ua = $&vbc_ua"
echo "reference_current_ua = $&reference_ua"
echo "folder_tail_equal_refs_ua = $&equal_ua"
echo "vbc_level_v = $&vbc_level"
echo "vbc_level_settle_ns = $&vbc_level_settle"
echo "vbc_level_error_1us_mv = $&vbc_window_mv"
echo "reference_settle_ns = $&reference_settle"
echo "settle_ns = $&settle"
.endc

.end
