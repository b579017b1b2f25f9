bias: bias currents of the converter at its operating point
* ---------------------------------------------------------------------------
* bias.sp: bias currents with their own loads, for the mismatch spread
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

.param vdd=1.8 vcm=1.3 lsb=15.625m

* Supplies and references
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vrefp refp_source 0 {vcm + 17 * lsb}
vrefn refn_source 0 {vcm - 17 * lsb}
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10

* Input at mid-scale, clock held low
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
rinp inp_source inp 50
rinn inn_source inn 50
vclk clk 0 0

* Whole converter, every trim DAC at code 16
xadc vdd 0 inp inn vrefp vrefn clk
+ 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd
+ 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 msb_hi msb_lo clk_buf gibfold_analog

* The trim figure is the current of one whole VBT line (16 diode units),
* which sets every trim DAC on it, and not a single unit with its own match.
.control
set num_threads=1
op
let preamp = @m.xadc.xfront.xpre5.xm5.msky130_fd_pr__nfet_01v8[id] * 1e6
* Folder-type tail: the MSB path's has the core tails' size and gate, and
* keeps its name, which the extracted core's devices do not
let folder = @m.xadc.xfront.xmsbhi.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
let trim = @m.xadc.xfront.xbias.xmp23.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let reference = @m.xadc.xfront.xbias.xmb.msky130_fd_pr__nfet_01v8[id] * 1e6
let supply = -i(vdd) * 1e3
echo "preamp_tail_ua = $&preamp"
echo "folder_tail_ua = $&folder"
echo "trim_line_ua = $&trim"
echo "reference_current_ua = $&reference"
echo "supply_ma = $&supply"
.endc

.end
