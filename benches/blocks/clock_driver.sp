gibfold_clock_driver testbench
* ---------------------------------------------------------------------------
* clock_driver.sp: delay, edges and current into 18 comparators
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/gibfold_clock_driver.spice
.include ../../build/xschem/gibfold_comparator.spice
.include ../../build/xschem/gibfold_msb_comparator.spice

.param supply = 1.8
.param icm    = 85u
.param diff   = 5u
.temp 27

.csparam half    = {supply / 2}
.csparam lowest  = {supply / 10}
.csparam highest = {supply * 9 / 10}

* ---------------------------------------------------------------------------
* Supplies, the driver on its own source
* ---------------------------------------------------------------------------

Vdd    vdd    0  {supply}
Vload  vddl   0  {supply}
Vss    vss    0  0

Xbc    vbc vbc vddl vddl  sky130_fd_pr__pfet_01v8_lvt L=2 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+      nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
Ibc    vbc    0  10u
Cbc    vbc    0  1p

* ---------------------------------------------------------------------------
* Clock, 50 ohm and 100 ps edges
* ---------------------------------------------------------------------------

Vclk   clksrc 0  pulse(0 {supply} 10n 100p 100p 4.9n 10n)
Rclk   clksrc clk 50

* ---------------------------------------------------------------------------
* Driver and its load
* ---------------------------------------------------------------------------

X1     vdd vss clk clk_buf  gibfold_clock_driver

* Estimated wire load, and the encoder's clock input
Cwire  clk_buf 0  200f
Cenc   clk_buf 0  10f

* Every comparator gets its own input currents, which start from zero so that
* the operating point is found with the mirrors off.
Vstart start  0  pwl(0 0 1n 0 3n 1)
.subckt fine_load vdd vss clk vbc start
Bp     inp    0  i = v(start) * ({icm} + {diff} / 2)
Bn     inn    0  i = v(start) * ({icm} - {diff} / 2)
Cp     inp    0  100f
Cn     inn    0  100f
X      vdd vss inp inn clk q qb vbc  gibfold_comparator
Cq     q      0  20f
Cqb    qb     0  20f
.ends
.subckt msb_load vdd vss clk start
Bp     inp    0  i = v(start) * ({icm} + {diff} / 2)
Bn     inn    0  i = v(start) * ({icm} - {diff} / 2)
Cp     inp    0  100f
Cn     inn    0  100f
X      vdd vss inp inn clk q  gibfold_msb_comparator
Cq     q      0  20f
.ends

Xfine0  vddl vss clk_buf vbc start  fine_load
Xfine1  vddl vss clk_buf vbc start  fine_load
Xfine2  vddl vss clk_buf vbc start  fine_load
Xfine3  vddl vss clk_buf vbc start  fine_load
Xfine4  vddl vss clk_buf vbc start  fine_load
Xfine5  vddl vss clk_buf vbc start  fine_load
Xfine6  vddl vss clk_buf vbc start  fine_load
Xfine7  vddl vss clk_buf vbc start  fine_load
Xfine8  vddl vss clk_buf vbc start  fine_load
Xfine9  vddl vss clk_buf vbc start  fine_load
Xfine10 vddl vss clk_buf vbc start  fine_load
Xfine11 vddl vss clk_buf vbc start  fine_load
Xfine12 vddl vss clk_buf vbc start  fine_load
Xfine13 vddl vss clk_buf vbc start  fine_load
Xfine14 vddl vss clk_buf vbc start  fine_load
Xfine15 vddl vss clk_buf vbc start  fine_load
Xmsbhi  vddl vss clk_buf      start  msb_load
Xmsblo  vddl vss clk_buf      start  msb_load

.control
set num_threads=1
save v(clk) v(clk_buf) i(vdd)
tran 5p 50n

let failed = 0
let tr = -1
let tf = -1
let dr = -1
let df = -1
meas tran dr trig v(clk) val=$&half rise=3 targ v(clk_buf) val=$&half rise=3
meas tran df trig v(clk) val=$&half fall=3 targ v(clk_buf) val=$&half fall=3
meas tran tr trig v(clk_buf) val=$&lowest rise=3 targ v(clk_buf) val=$&highest rise=3
meas tran tf trig v(clk_buf) val=$&highest fall=3 targ v(clk_buf) val=$&lowest fall=3
meas tran width trig v(clk_buf) val=$&half rise=3 targ v(clk_buf) val=$&half fall=3
meas tran idd avg i(vdd) from=20n to=50n
if dr <= 0 or df <= 0 or tr <= 0 or tf <= 0
  let failed = 1
end

let v = dr * 1e12
echo "delay_rise_ps         = $&v"
let v = df * 1e12
echo "delay_fall_ps         = $&v"
let v = tr * 1e12
echo "edge_rise_ps          = $&v"
let v = tf * 1e12
echo "edge_fall_ps          = $&v"
let v = width / 10n * 100
echo "duty_percent          = $&v"
let v = -idd * 1e6
echo "supply_ua             = $&v"
let v = failed
echo "measures_failed       = $&v"
.endc

.end
