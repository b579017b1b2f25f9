gibfold_msb_comparator testbench
* ---------------------------------------------------------------------------
* msb_comparator.sp: decision time against the fine comparator, offset
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/gibfold_msb_comparator.spice
.include ../../build/xschem/gibfold_comparator.spice
.include ../../build/xschem/gibfold_trimdac.spice

.param supply = 1.8
.param icm    = 85u
.param ilsb   = 6.7u
.param small  = {0.1 * ilsb}
.param large  = 30u
.param span   = 16u
.param rcore  = 1meg
.param ccore  = 100f
.param ibc    = 10u
.param ibt    = 9.6u
.temp 27

.csparam half    = {supply / 2}
.csparam nominal = {icm}
.csparam source  = {rcore}

* ---------------------------------------------------------------------------
* Supplies, cascode bias and trim unit bias
* ---------------------------------------------------------------------------

Vdd    vdd    0  {supply}
Vref   vddref 0  {supply}
Vss    vss    0  0

Xbc    vbc vbc vddref vddref  sky130_fd_pr__pfet_01v8_lvt L=2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+      nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
Ibc    vbc    0  {ibc}
Cbc    vbc    0  1p

* Sixteen trim units at 0.6 uA, as one VBT line of gibfold_bias
Xbt    vbt vbt 0 0  sky130_fd_pr__nfet_01v8 L=4 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
+      nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=16
Ibt    vddref vbt  {ibt}
Cbt    vbt    0  1p
Vlow   low    0  0

* ---------------------------------------------------------------------------
* Clock, 50 ohm and 100 ps edges
* ---------------------------------------------------------------------------

Vclk   clksrc 0  pulse(0 {supply} 10n 100p 100p 4.9n 10n)
Rclk   clksrc clk 50

* ---------------------------------------------------------------------------
* Replica division node outputs
* ---------------------------------------------------------------------------

* The differential current steps at falling edges so that Q toggles on every
* decision, and every 0.1 LSB decision after a 30 uA one of opposite sign.
* One LSB at the comparator input is about 6.7 uA, because a trim step of two
* 0.6 uA units moves the threshold by 0.18 LSB at the centre code. The DACs at
* mid code sink one unit more from INP than from INN, so the 0.1 LSB steps
* reach the latch as +1.27 and -0.07 uA.
Vstep  step   0  pwl(0 {small}
+                    15n {small}   15.1n {-small}  25n {-small}  25.1n {large}
+                    35n {large}   35.1n {-large}  45n {-large}  45.1n {small}
+                    55n {small}   55.1n {-large}  65n {-large}  65.1n {large}
+                    75n {large}   75.1n {-small}  85n {-small}  85.1n {small})
Vramp  ramp   0  pwl(0 {-span} 10n {-span} 1610n {span})
Vpick  pick   0  0

* The currents start from zero, because with the full current the operating
* point can land on a false solution at cold slow corners.
Vstart start  0  pwl(0 0 1n 0 3n 1)
Bp     inp    0  i = v(start) * (icm + (v(pick) > 0.5 ? v(ramp) : v(step)) / 2)
Bn     inn    0  i = v(start) * (icm - (v(pick) > 0.5 ? v(ramp) : v(step)) / 2)
Rp     inp    0  {rcore}
Rn     inn    0  {rcore}
Cp     inp    0  {ccore}
Cn     inn    0  {ccore}

* Same currents into a fine comparator, for the decision skew
Bfp    finp   0  i = v(start) * (icm + v(step) / 2)
Bfn    finn   0  i = v(start) * (icm - v(step) / 2)
Rfp    finp   0  {rcore}
Rfn    finn   0  {rcore}
Cfp    finp   0  {ccore}
Cfn    finn   0  {ccore}

* ---------------------------------------------------------------------------
* Comparators and encoder loads
* ---------------------------------------------------------------------------

X1     vdd vss inp inn clk q vbc  gibfold_msb_comparator
Xdummy vdd vss low low low low vdd inp inn vbt  gibfold_trimdac
Cq     q      0  20f

* QB of the fine comparator is left open, as in the converter
Xfine  vddref vss finp finn clk fq fqb vbc  gibfold_comparator
Xftrim vddref vss low low low low vddref finp finn vbt  gibfold_trimdac
Cfq    fq     0  20f

.ic v(q)=0 v(fq)=0 v(fqb)={supply}

.control
set num_threads=1
* A step longer than twice the latch's 50 to 70 ps time constant flips it
option trtol=1
save v(clk) v(q) v(fq) v(inp) v(inn) v(finp) v(ramp) i(vdd)

* ---------------------------------------------------------------------------
* Trip point on a ramp of 0.2 uA a cycle
* ---------------------------------------------------------------------------

let failed = 0
alter vpick dc=1
tran 20p 1620n
let tq = -1
meas tran tq when v(q)=$&half rise=1 td=15n
if tq <= 0
  let failed = failed + 1
end
let edge = floor((tq - 10.2n) / 10n) * 10n + 10.05n
meas tran trip find v(ramp) at=$&edge
let offset_ua = trip * 1e6
echo "offset_ua             = $&offset_ua"

* ---------------------------------------------------------------------------
* Decision time, node voltage, kickback and current at 85 uA
* ---------------------------------------------------------------------------

alter vpick dc=0
tran 5p 121n
meas tran vin85 find v(inp)  at=99.95n
meas tran vfine find v(finp) at=99.95n
meas tran vneg  find v(inp)  at=39.95n
meas tran vpos  find v(inp)  at=29.95n
let gin = 30u / (vneg - vpos)

meas tran inp0  find v(inp) at=99.95n
meas tran inp1  find v(inp) at=109.95n
meas tran inphi max v(inp) from=100n to=110n
meas tran inplo min v(inp) from=100n to=110n
meas tran inn0  find v(inn) at=99.95n
meas tran inn1  find v(inn) at=109.95n
meas tran innhi max v(inn) from=100n to=110n
meas tran innlo min v(inn) from=100n to=110n
let kick = max(max(inphi - inp0, inp0 - inplo), max(innhi - inn0, inn0 - innlo))
let rest = max(abs(inp1 - inp0), abs(inn1 - inn0))

meas tran ivdd  avg i(vdd)  from=100.05n to=120.05n
meas tran vpavg avg v(inp)  from=100.05n to=120.05n
meas tran vnavg avg v(inn)  from=100.05n to=120.05n
let own = -ivdd - 2 * nominal - (vpavg + vnavg) / source

let k = 1
let worst_small = 0
let worst_large = 0
let worst_skew = 0
let wrong = 0
while k < 10
  let tdl = k * 10n - 1n
  let dd = -1
  meas tran dd trig v(clk) val=$&half rise=1 td=$&tdl targ v(q) val=$&half cross=1 td=$&tdl
  let df = -1
  meas tran df trig v(clk) val=$&half rise=1 td=$&tdl targ v(fq) val=$&half cross=1 td=$&tdl
  if dd <= 0 or df <= 0
    let failed = failed + 1
  end

  * Positive steps sit at odd edges and must leave Q high
  let tsample = k * 10n + 4n
  let qk = -1
  meas tran qk  find v(q)  at=$&tsample
  let fqk = -1
  meas tran fqk find v(fq) at=$&tsample
  if qk < -0.5 or fqk < -0.5
    let failed = failed + 1
  end
  let expect = k - 2 * floor(k / 2)
  if (qk > half) <> (expect > 0.5) or (fqk > half) <> (expect > 0.5)
    let wrong = wrong + 1
  end

  if abs(dd - df) > abs(worst_skew)
    let worst_skew = dd - df
  end
  if k = 3 or k = 4 or k = 6 or k = 7
    let worst_large = max(worst_large, dd)
  else
    let worst_small = max(worst_small, dd)
  end
  let k = k + 1
end

let v = vin85
echo "input_node_v          = $&v"
let v = (vin85 - vfine) * 1e3
echo "node_minus_fine_mv    = $&v"
let v = gin * 1e3
echo "input_conductance_ms  = $&v"
let v = worst_small * 1e9
echo "decision_small_ns     = $&v"
let v = worst_large * 1e9
echo "decision_large_ns     = $&v"
let v = worst_skew * 1e9
echo "skew_to_fine_ns       = $&v"
let v = kick * 1e3
echo "kickback_peak_mv      = $&v"
let v = kick * gin * 1e6
echo "kickback_peak_ua      = $&v"
let v = rest * gin * 1e6
echo "kickback_residual_ua  = $&v"
let v = own * 1e6
echo "supply_own_ua         = $&v"

let v = wrong
echo "decisions_wrong       = $&v"
let v = failed
echo "measures_failed       = $&v"
.endc

.end
