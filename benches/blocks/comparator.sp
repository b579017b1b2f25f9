gibfold_comparator testbench
* ---------------------------------------------------------------------------
* comparator.sp: decision time, kickback, offset and supply current
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/gibfold_comparator.spice

.param supply = 1.8
.param icm    = 85u
.param small  = 0.3u
.param large  = 30u
.param span   = 16u
.param rcore  = 1meg
.param ccore  = 100f
.param ibc    = 10u
.temp 27

.csparam half    = {supply / 2}
.csparam nominal = {icm}
.csparam source  = {rcore}

* ---------------------------------------------------------------------------
* Supplies and cascode bias
* ---------------------------------------------------------------------------

Vdd    vdd    0  {supply}
Vss    vss    0  0
Vbias  vbias  0  {supply}

* Stand-in for the bias cell's generator and its decoupling capacitor.
Xbc    vbc vbc vbias vbias  sky130_fd_pr__pfet_01v8_lvt L=2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+      nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
Ibc    vbc    0  {ibc}
Cbc    vbc    0  1p

* ---------------------------------------------------------------------------
* Clock, 50 ohm and 100 ps edges
* ---------------------------------------------------------------------------

Vclk   clksrc 0  pulse(0 {supply} 10n 100p 100p 4.9n 10n)
Rclk   clksrc clk 50

* ---------------------------------------------------------------------------
* Core outputs
* ---------------------------------------------------------------------------

* The differential current steps at falling edges so that Q toggles on every
* decision, and every 0.3 uA decision after a 30 uA one of opposite sign.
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

* ---------------------------------------------------------------------------
* Comparator and encoder load
* ---------------------------------------------------------------------------

X1     vdd vss inp inn clk q qb vbc  gibfold_comparator
Cq     q      0  20f
Cqb    qb     0  20f

.ic v(q)=0 v(qb)={supply}

.control
set num_threads=1
* A step longer than twice the latch's 50 to 70 ps time constant flips it
option trtol=1
save v(clk) v(q) v(qb) v(inp) v(inn) v(ramp) v(vbc) i(vdd)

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
meas tran vin85 find v(inp) at=99.95n
meas tran vbcdc find v(vbc) at=99.95n
meas tran vneg  find v(inp) at=39.95n
meas tran vpos  find v(inp) at=29.95n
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
while k < 10
  let tdl = k * 10n - 1n
  let dd = -1
  meas tran dd trig v(clk) val=$&half rise=1 td=$&tdl targ v(q) val=$&half cross=1 td=$&tdl
  if dd <= 0
    let failed = failed + 1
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
let v = vbcdc
echo "vbc_v                 = $&v"
let v = gin * 1e3
echo "input_conductance_ms  = $&v"
let v = worst_small * 1e9
echo "decision_small_ns     = $&v"
let v = worst_large * 1e9
echo "decision_large_ns     = $&v"
let v = kick * 1e3
echo "kickback_peak_mv      = $&v"
let v = kick * gin * 1e6
echo "kickback_peak_ua      = $&v"
let v = rest * gin * 1e6
echo "kickback_residual_ua  = $&v"
let v = own * 1e6
echo "supply_own_ua         = $&v"

* ---------------------------------------------------------------------------
* Decision time and node voltage at 60 and 110 uA
* ---------------------------------------------------------------------------

foreach level 60u 110u
  alterparam icm = $level
  reset
  alter vpick dc=0
  tran 5p 96n
  meas tran vin find v(inp) at=89.95n
  let k = 1
  let worst_small = 0
  let worst_large = 0
  while k < 10
    let tdl = k * 10n - 1n
    let dd = -1
    meas tran dd trig v(clk) val=$&half rise=1 td=$&tdl targ v(q) val=$&half cross=1 td=$&tdl
    if dd <= 0
      let failed = failed + 1
    end
    if k = 3 or k = 4 or k = 6 or k = 7
      let worst_large = max(worst_large, dd)
    else
      let worst_small = max(worst_small, dd)
    end
    let k = k + 1
  end
  let v = vin
  echo "input_node_v_$level      = $&v"
  let v = worst_small * 1e9
  echo "decision_small_ns_$level = $&v"
  let v = worst_large * 1e9
  echo "decision_large_ns_$level = $&v"
end

let v = failed
echo "measures_failed       = $&v"
.endc

.end
