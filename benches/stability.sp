stability: loop gain of the fold-range servo in gibfold_bias
* ---------------------------------------------------------------------------
* stability.sp: return ratio of the servo output device, AC
* ---------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/gibfold_ladder.spice
.include ../build/xschem/gibfold_preamp.spice
.include ../build/xschem/gibfold_bias.spice

.param vdd=1.8 vcm=1.2 lsb=15.625m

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
* Bias cell and its replica preamp at 2 LSB
* ---------------------------------------------------------------------------

xbias vdd 0 repp repn vbn vtail vcas vbt0 vbt1 vbt2 vbc gibfold_bias
xreplica vdd 0 t34 t30 t30 t30 repp repn vbn gibfold_preamp

* ---------------------------------------------------------------------------
* Loads of the bias lines
* ---------------------------------------------------------------------------

* Tails of the other 20 preamps and the 2 coarse preamps
xpretail pretail vbn 0 0 sky130_fd_pr__nfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=42
vpretail pretail 0 0.45

* 20 folder pairs and 2 coarse paths with their division units
xfoldtail fold vtail 0 0 sky130_fd_pr__nfet_01v8 W=36 L=1.3 ad=10.44 as=10.44 pd=72.58 ps=72.58 m=22
xfoldunit mirror vcas fold 0 sky130_fd_pr__nfet_01v8 W=10 L=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=160
xmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=16

* VTAIL runs under the whole core, estimated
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
* Test current into VTAIL
* ---------------------------------------------------------------------------

* The loop closes inside the cell (X, MP21, VTAIL, replica tail, sense mirrors),
* so no port offers a series break. The return ratio of MP21's transconductance
* is taken from the closed loop instead: with unit current into VTAIL and
* a = gm * vsg of MP21, T = -a / (1 + a).
iprobe 0 vtail dc 0 ac 1

.control
set num_threads=1

op
let gm_servo = @m.xbias.xmp21.msky130_fd_pr__pfet_01v8_lvt[gm]
set gm_value = $&gm_servo

ac dec 40 100 1g

let drive = $gm_value * (v(vdd) - v(xbias.x))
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
.endc

.end
