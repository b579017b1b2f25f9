noise: input-referred noise at a crossing of slice 14, CLK low, from .noise
* ---------------------------------------------------------------------------
* noise.sp: small-signal noise of the analog part at one crossing
* ---------------------------------------------------------------------------

* ngspice's devices are silent in a transient, so the converter's noise is an
* estimate from .noise about one operating point. The comparators are held in
* reset, so their input stages are in the figure and the latch's own noise at
* the decision is not.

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

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------

* The bench's own resistors are silent, so the figure is the converter's own.
vdd vdd 0 {vdd}
vrefp refp_source 0 {vcm + 17 * lsb}
vrefn refn_source 0 {vcm - 17 * lsb}
rrefp refp_source vrefp 10 noisy=0
rrefn refn_source vrefn 10 noisy=0

* One differential source, split about VCM, 50 ohm each side
vdiff vd 0 dc 0 ac 1
vcm cm 0 {vcm}
einp inp_source cm vd 0 0.5
einn inn_source cm vd 0 -0.5
rinp inp_source inp 50 noisy=0
rinn inn_source inn 50 noisy=0

* Clock held low
vclk clk_source 0 0
rclk clk_source clk 50 noisy=0

* ---------------------------------------------------------------------------
* Converter, every trim DAC at mid code (16)
* ---------------------------------------------------------------------------

vlow low 0 0
vhigh high 0 {vdd}
xadc vdd 0 inp inn vrefp vrefn clk
+ low low low low high low low low low high low low low low high low low low low high
+ low low low low high low low low low high low low low low high low low low low high
+ low low low low high low low low low high low low low low high low low low low high
+ low low low low high low low low low high low low low low high low low low low high
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 msb_hi msb_lo clk_buf gibfold_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* ---------------------------------------------------------------------------
* Crossing of slice 14 near transition 32 (vd = 0)
* ---------------------------------------------------------------------------

* Slice 14 sits at an i = 2 position, where the fold is flattest. One secant
* step from vd = 0 and vd = 0.5 LSB finds the crossing.
op
let out = v(xadc.s14p) - v(xadc.s14n)
set first = "$&out"
alter vdiff dc = 7.8125m
op
let out = v(xadc.s14p) - v(xadc.s14n)
set second = "$&out"
let crossing = -$first * 7.8125m / ($second - $first)
set crossing = "$&crossing"
alter vdiff dc = $crossing
op
let out = v(xadc.s14p) - v(xadc.s14n)
let crossing_lsb = $crossing / 15.625m
let residual_lsb = out / ($second - $first) * 0.5
echo "crossing_lsb = $&crossing_lsb"
echo "crossing_residual_lsb = $&residual_lsb"
print residual_lsb > noise_crossing.txt

* ---------------------------------------------------------------------------
* Gain and noise from 1 kHz to 100 GHz
* ---------------------------------------------------------------------------

ac dec 10 1k 100g
let gain = mag(v(xadc.s14p) - v(xadc.s14n))
wrdata noise_gain.txt gain

* The summary count of 1 makes ngspice keep every device's contribution.
noise v(xadc.s14p, xadc.s14n) vdiff dec 10 1k 100g 1
print all > noise_totals.txt
setplot previous
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum
.endc
.end
