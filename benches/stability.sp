stability: loop gains of the fold-range servo and the preamp tail reference
* ---------------------------------------------------------------------------
* stability.sp: return ratios of the two bias loops, AC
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

* ---------------------------------------------------------------------------
* Supplies, references, input at mid-scale, clock held low
* ---------------------------------------------------------------------------

vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1

* On-chip decoupling, estimated
cdd vdd 0 1n

vrefp refp_source 0 {vcm + 17 * lsb}
vrefn refn_source 0 {vcm - 17 * lsb}
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10
vinp inp_source 0 {vcm}
vinn inn_source 0 {vcm}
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

* ---------------------------------------------------------------------------
* Test currents
* ---------------------------------------------------------------------------

* Neither loop has a port for a series break, so each return ratio is taken
* from the closed loop: a unit current is injected where the loop's output
* device drives, and with a = gm * vgs of that device, T = -a / (1 + a).
iservo 0 xadc.xfront.vtail dc 0 ac 1
ireference 0 xadc.xfront.xbias.vis dc 0 ac 0

.control
set num_threads=1

op
let gm_servo = @m.xadc.xfront.xbias.xmp21.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_reference = @m.xadc.xfront.xbias.xmb.msky130_fd_pr__nfet_01v8[gm]
set gm_servo_value = $&gm_servo
set gm_reference_value = $&gm_reference

* Fold-range servo: MP21 sources into VTAIL
ac dec 40 100 1g
let drive = $gm_servo_value * (v(vdd) - v(xadc.xfront.xbias.x))
let loop = -drive / (1 + drive)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / 3.14159265
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_gain_hz
meas ac dc_gain_db find loop_db at=100
let margin = 180 + phase_deg
let unity_mhz = unity_gain_hz / 1e6
echo "phase_margin_deg = $&margin"
echo "unity_gain_mhz = $&unity_mhz"
echo "dc_loop_gain_db = $&dc_gain_db"

* Preamp tail reference: MB sinks from VIS
alter iservo acmag = 0
alter ireference acmag = 1
ac dec 40 100 1g
let drive = -$gm_reference_value * v(xadc.xfront.vbn)
let loop = -drive / (1 + drive)
let loop_db = db(loop)
let loop_deg = 180 * cph(loop) / 3.14159265
meas ac reference_unity_hz when loop_db=0 fall=1
meas ac reference_phase_deg find loop_deg at=reference_unity_hz
meas ac reference_dc_db find loop_db at=100
let reference_margin = 180 + reference_phase_deg
let reference_unity_mhz = reference_unity_hz / 1e6
echo "reference_phase_margin_deg = $&reference_margin"
echo "reference_unity_gain_mhz = $&reference_unity_mhz"
echo "reference_dc_loop_gain_db = $&reference_dc_db"
.endc

.end
