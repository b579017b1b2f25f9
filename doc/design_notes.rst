=====================
gibfold design notes
=====================

1. Design failures and their fixes
==================================

Each entry gives what failed, its cause and the fix. The figures of
entries 1.10 to 1.15, of attempts 4 to 6 in section 2.1 and of sections
2.2, 2.3, 3.5, 4 and 5 come from `signoff sim` runs of single benches on
the working tree while the design changed. Runs made before the core was
drawn used its schematic, and later runs its extraction, as the sign-off
does, except where a run says otherwise. The figures of the converter as
it stands are in the README, from one CI run.

1.1 End pairs had no drive
--------------------------

The plan counted sixteen folder preamplifiers, but the balancing pairs of
folders 0 and 3 switch at transitions 66 and -2 and must be linear near the
ends of full scale, where they complete crossings 1 and 63. A pair held by a
fixed voltage cannot do that. Two more preamplifiers, on the ladder's end
pair (VREFP against VREFN and the reverse), now drive them, so the converter
has twenty folder preamplifiers and two coarse ones. The zc bench at tt with
no mismatch gave 0.070 LSB at crossing 1 and -0.071 LSB at crossing 63.

1.2 Bracketed device names cannot be probed
-------------------------------------------

ngspice cannot read operating-point parameters of devices whose names carry
a vector index, such as the division units XMD0P[15]. The trim bench
therefore reports the division units' drain-source voltage from node
voltages, and the saturation margin from the folder pair, its tail and the
preamplifier tail.

1.3 A sourced script must be a file of control lines
----------------------------------------------------

ngspice's shell command mangles backslashes, so the trim codes cannot be
written with printf from the deck. The adc bench writes them from Python as
a file whose first line is *ng_script, which source then runs as control
commands inside the stopped transient.

1.4 Icarus in d_cosim serves one analysis a process
---------------------------------------------------

A second analysis in the same ngspice process leaves the encoder with no
inputs. The adc bench therefore runs one transient, stopped after the trim
ramp and resumed for the sine after the trim codes are set.

1.5 DC sweeps restart every point under the sign-off settings
-------------------------------------------------------------

With ngspice in HSPICE compatibility (ngbehavior=hsa, as the sign-off tool
runs it), every point of a DC sweep of the front end needed dynamic gmin
stepping. The bias core alone showed it, with a source sweep that does not
reach it: 11 gmin steppings in 11 points, 4,136 iterations against 501 in
the default mode. Node sets on the bias (in gibfold_frontend) and on the
comparators reduced but did not remove it. The zc and trim benches
therefore use slow transient ramps with CLK held low. The zc ramp runs up
and down at 0.1 LSB/ns and averages the two crossings, which cancels the
front end's delay. The trim bench takes the fold from the same kind of ramp
and the trim DAC's current at each code from a code staircase at a fixed
input, and solves for each code's crossing. The nominal zc run at tt took
about 4 minutes with both ramps.

1.6 A wide DAC bit took another model bin
-----------------------------------------

The 16-unit trim bit was first drawn as one device of 16 fingers (W = 8 um,
nf = 16). The kit's model picks its width bin from the whole W, so that bit
did not carry sixteen units. In the first whole-converter run at tt the trim
search found every comparator 0.8 LSB off in the same sense, set codes of
11 and 12, and the sine then showed errors of about 2 LSB that alternated
with the fold. Each bit is now one unit-sized device with mult = 2^b, which
keeps the unit's bin. The kit scales a device's mismatch by
1/sqrt(W L mult), so a bit's current error is drawn as that of 2^b units
together, which is all the DAC's linearity depends on. The next run at tt
measured untrimmed errors of at most 0.40 LSB and set codes of 15 and 16.

1.7 An unknown clock level clocked the encoder twice
----------------------------------------------------

The first whole-converter run at tt gave 9.1 dB. The encoder's codes
repeated and skipped samples, while the comparator bits decoded in Python
gave 24.1 dB. The adc_bridge had a band between its two thresholds where
its output is unknown, and Verilog counts both 1 to X and X to 0 as falling
edges, so a clock edge that fell on a time point inside the band clocked
the encoder twice. The bridge now has one threshold at half the supply.

1.8 The sine source holds its phase before the delay
----------------------------------------------------

ngspice's SIN source gives VA sin(phase) before its delay, so a 10 degree
phase shifted the trim ramp by 5 LSB. The phase is zero, and the sine
starts 1.3 ns off the clock grid instead, so that no sample falls on
mid-scale.

1.9 The trapezoidal rule rang on the ammeter currents
------------------------------------------------------

With the default trapezoidal integration, the currents through the benches'
0 V ammeters alternated by about 2 uA from one time point to the next
(-9.45 and -11.55 uA around a true -10.5 uA on slice 0's trim current), and
the trim DAC looked non-monotonic in bit weight. The zc and trim decks now
use Gear integration, and the same DAC steps by 1.40 uA at every code.

1.10 The preamp drop followed the constant-gm current
------------------------------------------------------

The preamp tails mirrored the constant-gm core, so the load drop I R moved as
1/(mu R), 0.42 V at ss_cold and about 2.3 times that at ff_hot, and no
fixed ratio kept the division units saturated at ss_cold and the folder
tails saturated at ff_hot. The tails now mirror a reference current set by
VREFP - VREFN across two load-type res_high_po units in series (RB1, RB2),
held there by a one-stage amplifier (MO1 to MO4) that drives VBN. Each tail
carries the reference current through a load equal to RB1 and RB2 in
series, so the drop equals the reference
difference, 0.53 V, at every corner. The bias bench measured 119 to 123 uA
in a preamp tail over -40 to 85 C at tt. The loop's phase margin is 72 to
76 degrees in the stability bench.

1.11 Cascode and comparator biases came from the constant-gm current
--------------------------------------------------------------------

VCAS, the LV followers and VBC were fed from the constant-gm core, while the
tails follow the servo, which sets them about 1.8 times higher at ss_cold.
At ss_cold the comparator's input mirror was 0.13 V into triode and the
folder pairs about 25 mV. The VCAS diodes now carry a copy of the servo-set
tail at the division units' density, followers at the folder pair's density
place LVS at a pair's source, and RM sets LV about 0.3 V above it. RM
carries a copy of the preamp reference current, whose drop across a
resistor of the same kind no corner moves, and the part of the VCAS diode
current that MN6 does not take back. VBC is fed from a tail copy (MN9).

1.12 The comparator's input cascode did not fit at 85 C
--------------------------------------------------------

With the mirror on pfet_01v8_lvt, the input node sits one VSG below VDD.
At ff_hot that VSG is 0.35 V, and BSIM4 gives each of the mirror device and
its cascode a Vdsat near 0.2 V, so the two cannot both be saturated. The
headroom bench found the cascode 127 to 182 mV short at ff_hot for every
VBC tried (MP10 W = 1.5, 2.3, 3.6 and 6 um, cascodes of W = 14 and 28 um).
The input-side cascode is removed: the input device is a plain diode, and
the copy side keeps its cascode (MOCASP), which holds the latch swing off
the input. Both halves have the same structure, so the copy ratio's
dependence on VDS is common to both and cancels in the comparison. The
mirror devices were also made short and wide (W = 28, L = 0.5 um), which
lowers the input node's VSG to 0.55 V at tt and leaves the division units
their headroom at ss_cold.

1.13 The servo oscillated at -40 C
----------------------------------

After the tails were widened (W = 60 um) and the replica and sense devices
enlarged for matching, the servo's phase margin at tt and -40 C was -28
degrees, and the trim bench's DAC currents swung by 10 uA at about 20 MHz.
The stability bench had only run each corner at its own temperature. The
wide off-side mirror (MP18 at W = 181 um on 8 % of the tail) had put a pole
near 5 MHz, and the zero resistor R3 (L = 80 um) held the loop gain flat
near +9 dB up to 20 MHz. The off-side diode and its copy were made small
(MP13 W = 32 um, MP18 W = 29.1 um) and R3 shortened to 20 um. With the
dominant capacitors at 28 x 28 um the margin was 97 degrees at -40 C and
100 degrees at 27 C (tt), but the servo then settled too slowly for the
start-up row, and at 24 x 24 um it is 76 degrees at tt and -40 C. Two
project rows hold both loops at -40 and 85 C at every corner.

1.14 A stop set by a sourced script is ignored
----------------------------------------------

A small RC deck that set its next stop time from a sourced command file took
the file's alter commands but never stopped again, and ran to the end of its
transient. The adc search therefore sets each stop in its own control loop,
from a vector that the sourced file assigns.

1.15 Two processes solve the same operating point only on the same matrix
-------------------------------------------------------------------------

In the first two-process run at tt without mismatch, the operating points
of the search and the sine process differed by up to 6.9 uV on the
preamplifier outputs, although no mismatch was drawn. The sine process held
the fitted trim codes, the encoder's reset source and other sources that
the search process did not, so the two solved different matrices and Newton
stopped at different points within its tolerance. Both decks now hold the
same analog elements in the same order, every trim pin starts at code 16
and takes its fitted code at 1 ns, and the decks differ only in source
values after t = 0. The two tt samples with mismatch then agreed to better
than 1 nV on every compared node.

1.16 The core's wire-load capacitors are ideal elements
--------------------------------------------------------

The first LVS of the drawn core failed before any comparison, because the
core sheet still held its 40 estimated wire-load capacitors, which are
ideal elements with nothing drawn for them. The drawn core's wiring now
comes from its extraction, so the capacitors were deleted from the sheet.

1.17 Folder and array tracks met on the folder-output buses
-----------------------------------------------------------

The folder rows and the array rows overlap in height, and their metal 2
tracks both end on the folder-output buses in metal 3. Folder tracks at
a 0.8 um pitch came within 0.1 um of array tracks at the buses' vias
(met2.2, 100 errors in Magic and 10 in KLayout). The folder tracks now lie
on whole microns and the array tracks on half microns, the via landings
are 0.4 um square, and two landings of one net closer than 0.7 um are
joined. The tap ring's contact strips also overlapped at its corners
(mcon.2), so each strip's contacts now stop 0.5 um short of its ends.

1.18 A schematic fault stopped moving the simulated core
--------------------------------------------------------

The planted circuit fault drew one division unit at L = 3 um in the core
sheet. Once the core has its layout, every bench simulates the core
extracted from the layout, so the fault changed only a sheet that no bench
reads. The circuit fault now sits in a block that is still simulated from
its sheet: the OUTP load of the preamp cell drawn at L = 42.5 um instead of
47.2 um. A unit wired to the wrong output is planted in the layout script
instead, and LVS catches it.

1.19 Benches read core devices by their schematic names
-------------------------------------------------------

Once the core was simulated from its extraction, the start-up, bias and
trim benches stopped at their first probe of a core device
(xcore.xmt1_1 and the like), because the extraction numbers its devices
X0 to X339 and draws each tail as six fingers. This was seen in the
crossed-corner start-up runs before any CI run. The start-up and bias
benches now read the MSB path's tail, which has the core tails' size and
gate and keeps its name. The trim bench shows the core's 340 devices by
number, and its post script names each one from its nets in the run's
cells.spice (gibfold/headroom.py, core_names), so the headroom row still
covers every pair, tail finger and division unit of the drawn core.

1.20 The integrator flipped regenerating latches
------------------------------------------------

The clocked trip search did not repeat between solver settings
(section 3.2), and the pending list carried it as
comparator_decision_memory. The cause is the trapezoidal rule. A
regenerating latch grows as exp(t/tau) with tau of 50 to 70 ps, and the
rule multiplies such a mode by (1 + h/2tau)/(1 - h/2tau) each step, which
turns negative once the step h exceeds 2 tau. The search deck ran at
ngspice's default trtol of 7 with steps of up to 5 ns, so the step control
allowed 0.13 to 0.23 ns steps during regeneration, and every latch within
1 to 2 LSB of its trip was flipped in the same step. The sine deck was not
affected, because ngspice lowers trtol to 1 for the whole circuit once the
encoder's XSPICE bridges are in it. Every deck that clocks a latch now sets
`option trtol=1` itself. Sections 3.6 and 3.7 give the checks against
reference runs.

1.21 The search read before the front end had settled
-----------------------------------------------------

The search moved its level 3 ns after each edge and read the next decision
7 ns later, when a 2 LSB move still left 0.3 to 2.4 % of itself in the
folded signals. The level is now moved 2 ns after the edge, at the read,
and a move of more than 2 LSB is held one more cycle, whose decision is
discarded. benches/search_direction.py checks it. It searches comparators
2 and 5 twice, each probe read after a cycle parked 6 LSB above the probe
and then 6 LSB below it. At tt, sample 2, with the move at 2 ns but no held
cycle, the two directions differed by 0.063 LSB for both comparators. With
the held cycle they agreed exactly (5.685 and 4.626 LSB, 60 cycles,
12.0 CPU-minutes). Both runs are from the clock-low circuit of the CI run
of 1cf7808, before the VBC decoupling of section 10.

1.22 A search stop missed in a fresh clone
------------------------------------------

`make sim` in a fresh clone once ran past a search stop, read its decision
at the transient's end and failed with a message that named no cycle.
Every read instant is now a forced time point of the deck (a knot of a
0 V source) as well as a stop (section 1.27), the read instants are whole picoseconds so
that the deck's printed value and the bench's agree to the bit, and a step
that finds the transient stopped elsewhere ends the search with its cycle,
the time reached and the time due. `make sim` now runs the adc bench
through `signoff sim` at tt without mismatch, on the extracted core and the
tool's own header, as the sign-off does.

1.23 An option set while a transient is stopped is not applied
---------------------------------------------------------------

The model deck was first to take trtol 1 for its clocked part alone, from
an `option trtol=1` line between the stop at the end of the clock-low ramp
and the first resume. That run of tt sample 1 matched the deck without the
line point for point (2,067 time points, the same 208 decisions), so
ngspice keeps the options that a transient started with. The deck now sets
trtol for the whole run (section 3.6).

1.24 The reference search outlasts the bench's time limit
---------------------------------------------------------

The reference run of section 3.6, with time points every 10 ps through
each evaluation, was first made with `signoff sim`. The sign-off stopped
its process at the model bench's limit of 20 minutes, in the ninth cycle of
the search, and went on to the next sample. The reference runs were
therefore made by hand in a scratch copy, on the header and netlist that
`signoff sim` had written for each sample: `SIGNOFF_HEADER=H
SIGNOFF_NETLIST=N SIGNOFF_DIR=D python3 benches/model.py`, with H and N
the header.spice and cells.spice of that sample's run folder.

1.25 A probe left its latch undecided at the 2 ns read
------------------------------------------------------

The first CI run with the read at 2 ns stopped the search at ff_hot,
sample 1, in cycle 28: comparator 10's output stood at 1.27 V at the read,
between the logic levels, because the probe lay close enough to its trip
for the latch to regenerate late. A probe whose own output is undecided at
the read is now read once more 1 ns later at the same level, the next
level is held one more cycle, since the front end then has only 7 ns, and
a probe still undecided then fails the run by name. The outputs of the
comparators that are not probed are not judged.

1.26 A ramp knot printed to six digits fell past its window
-----------------------------------------------------------

The same CI run stopped at ss_cold, sample 2, because the rising pass
reached only 34.485 LSB of the 34.5 LSB that the curves need. The deck
printed the top knot at 8.20005e-07 s, 0.13 ps after the window end that
the bench computed, so the point at the top fell outside the pass, and
the step before it was 5 ns. Earlier runs had happened to place a point
between. The knots are now printed to twelve digits, and a pass takes the
points within 1 ps of its window (gibfold/ramp.py, EDGE_TOLERANCE).

1.27 A stop on time = T was stepped over at 2.434 us
----------------------------------------------------

The second CI run with the new search stopped at ff_hot, sample 1, in
cycle 80: the transient ran on to its end at 3.242 us past the stop at
2.434 us, although a knot of vmarks forced a time point there. An earlier
run at tt had stopped at the same instant a fraction of an ulp early, so
the time point landed next to the stop value rather than on it, and an
equality can miss it. Each stop is now `stop when time > T`, cleared with
`delete all` before the next is set, so it fires at the first point past
T wherever it lies, and the knot at T keeps that point 10 to 50 ps after
T. A read may come up to 500 ps late (STOP_WINDOW), because the decision
is held until the next edge. A first version stopped at T - 1 ps and
demanded the read within 50 ps of T. Its stops also came 10 to 50 ps
after T, so the next CI run failed its reads at 50 ps late. The ramp's
end is stopped the same way.

2. Limits and their attempts
============================

2.1 Trim step
-------------

The trim step row allows 0.3 LSB at the largest step and the span row needs
3 LSB on the smaller side. Because the fold flattens away from its crossing,
the crossing moves further per code near the ends of the trim range than at
its centre. Each attempt below is a trim bench run at tt at -40, 27 and
85 C, slices 0, 2 and 13.

Attempt 1. Unit current 0.70 uA at i = 0 (step of 1.40 uA at every code),
fold range 5.43 LSB. Span 3.82 LSB, largest step 0.489 LSB at 85 C, centre
step 0.21 LSB. The step grows from 0.21 LSB at the centre to 0.43 LSB at the
last code, because the crossing there sits 4 LSB from the fold's centre.
A scan of the measured fold against scaled copies of the measured DAC
currents gave, for a scale of 0.85, a span of 3.05 to 3.25 LSB and a largest
step of 0.29 to 0.31 LSB, so no unit current meets both rows at every
temperature with a fold of 5.4 LSB.

Attempt 2. The three trim lines scaled by 0.85 (unit 0.60 uA at i = 0),
fold range 5.43 LSB. Span 3.09 to 3.28 LSB, largest step 0.292 LSB at
-40 C, 0.294 LSB at 27 C and 0.315 LSB at 85 C (slice 13). The hot corner
missed because the servo lets the fold narrow to 5.36 LSB there.

Attempt 3. The servo's target ratio lowered from 3.078 to 2.82 (MP18 from
W = 49.248 to 45.17 um), which widens the fold to 5.90 LSB at 27 C, and the
trim lines scaled by a further 0.92 to keep the centre step. Span 3.06 to
3.25 LSB and largest step 0.264 to 0.280 LSB at tt from -40 to 85 C, both
met. The wider fold draws a folder tail of 122 uA at 27 C (157 uA at
-40 C), and the folder pair's saturation margin at -40 C became -9 mV,
which the corner work must recover. The zc bench's nominal crossing error
fell from 0.168 to 0.153 LSB.

After attempt 3 the trim bench met both rows at ff_hot (span 3.18 LSB,
largest step 0.295 LSB at 85 C) and at ss_cold for 27 and 85 C. At ss_cold
and -40 C slice 13 found no crossing at code 31, so both trim rows stay
open for the corner work.

Attempt 4. The reference-tracking preamp bias and the replica at 4 LSB,
with the servo ratio at 5.9 (fold range 6.2 to 6.3 LSB). At tt the span was
3.34 to 3.66 LSB and the largest step 0.277 to 0.318 LSB, the step missing
at 85 C.

Attempt 5. Servo ratio 7.3, fold range 5.72 to 5.94 LSB over every corner
and temperature. The span was 2.97 LSB at ss_cold and -40 C, the least,
and the largest step 0.3257 LSB at ff_hot and 85 C, so neither row held
everywhere. The ratio of the largest step to the least span over all nine
runs is 0.110, and a DAC scale factor can meet both rows only when that
ratio is at most 0.1. Two effects add up. The DAC's full-scale current
rises against the folder tail by 4 % from -40 to 85 C (MN28 and the trim
lines see other drain voltages than the tails, and the DAC units sit
0.28 V above their diodes when hot), and the end codes trip further out on
the flattening fold as the span grows. The trim rows stay open with these
figures. The next step is a trim line whose mirrors see the tails' drain
voltage.

Attempt 6. An operating-point run of the trim bench at each corner and at
-40, 27 and 85 C split the drift of the unit current against the folder
tail among the three mirrors of the trim line. All three ratios rose with
temperature and supply, and together they moved the unit current by 8.9 %
against the MSB path's tail from ss_cold at -40 C to ff_hot at 85 C.

Each mirror now sees the drain voltage of its reference. MN28 is one
folder tail finger (W = 10 um in place of 15 um), and a replica pair on
REPP and REPN (MN28A and MN28B, L = 0.7 um, W = 6 um) holds its drain at
the tails' drain level. MP22 to MP25 are lvt devices of L = 4 um in
fingers of about 5.3 um, and lvt cascodes gated by PT (MP22C to MP25C,
L = 2 um, in weak inversion with the bulk on the source) put the drains of
MP23 to MP25 at that of MP22. The lvt devices leave PT 0.27 V above the
replica pair's source at ss_cold and -40 C, which the pair needs. The VBT
diodes and every trim DAC bit have an lvt cascode on VBT (MK29 to MK31 and
MK0 to MK4, W = 4 um, L = 1 um), so that the DAC units' drains sit at the
diodes' drains whatever the comparator's input level. The bias bench reads
its trim line figure from MP23, now an lvt device.

The table below gives each mirror's current ratio as its spread over the
nine runs, with the old line's drain voltages against its reference's. The
old line's MN28 is compared with the MSB path's tail and the new one with a
core tail finger, because the single 60 um device of the MSB path moves by
1.9 % against the tails' 10 um fingers over the corners.

.. list-table::
   :header-rows: 1

   * - Mirror
     - Old line, drain voltage against reference
     - Old line, spread
     - New line, spread
   * - MN28 against a folder tail
     - 0.29 to 0.76 V against 0.45 to 0.74 V
     - 3.4 %
     - 0.08 %
   * - MP23 against MP22
     - 0.81 to 1.21 V against 1.13 to 1.42 V (source-drain)
     - 2.0 %
     - 0.52 %
   * - Trim DAC unit against a VBT diode
     - 0.71 to 1.09 V against 0.68 to 0.90 V
     - 3.0 %
     - 0.20 %

The unit current of the new line held within 0.79 % against a core tail
finger over the nine runs (2.2 % against the MSB path's tail). The first
trim run on it gave a least span of 2.974 LSB (ss_cold, -40 C) and a
largest step of 0.289 LSB (ff_hot, 85 C). Its DAC currents, scaled offline
by one factor, met both rows for factors of 1.008 to 1.020, and the three
trim lines (MP23 to MP25 with their cascodes) were scaled by 1.016. The
table below gives the trim bench on the scaled line, from
`signoff sim signoff/gibfold.toml trim -j 3 --out build/signoff/trim6` on
commit 32a3748.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Span (LSB)
     - Largest step (LSB)
     - Headroom margin (mV)
   * - tt
     - -40 C
     - 3.073
     - 0.265
     - 76.5
   * - tt
     - 27 C
     - 3.224
     - 0.278
     - 99.3
   * - tt
     - 85 C
     - 3.321
     - 0.293
     - 118.1
   * - ss_cold
     - -40 C
     - 3.031
     - 0.269
     - 50.9
   * - ss_cold
     - 27 C
     - 3.176
     - 0.277
     - 89.0
   * - ss_cold
     - 85 C
     - 3.269
     - 0.290
     - 108.7
   * - ff_hot
     - -40 C
     - 3.130
     - 0.267
     - 90.1
   * - ff_hot
     - 27 C
     - 3.292
     - 0.283
     - 112.4
   * - ff_hot
     - 85 C
     - 3.400
     - 0.297
     - 130.7

Both rows held at every corner and temperature, each with a margin of
about 1 %, and the ratio of the largest step to the least span is 0.098.
With the unit current fixed against the tail, the span still grows by
about 8 % from -40 to 85 C at each corner, because the fold's slope at its
crossings falls against the tail current as it warms. The hot step and the
cold span therefore remain the bounds of any scale factor. The headroom
row's least margin is the division units' at ss_cold and -40 C.

The stability and start-up benches on the same commit
(`signoff sim signoff/gibfold.toml stability startup -j 3 --corner
tt,ss_cold,ff_hot --out build/signoff/trim6b`) met every stability row
(servo phase margin 76.4 deg or more, reference loop 64.5 deg or more)
and the late-reference and reference start-up rows. The start-up row missed at 85 C, where the trim unit current
settled 1,255 ns after the supply at ss_cold with the 10 ns ramp, 1,122 ns
at tt and 1,033 ns at ss_cold with the 10 us ramp, against 1,000 ns (596 to
947 ns in the other runs, 526 to 857 ns in the CI run of 983253e). A rerun
of the worst case with VBT1 and PT saved showed PT within 1 % after 743 ns
and VBT1 after 1,183 ns. Each VBT line carries 16 units of 0.45 uA at 85 C,
and the DAC cascodes (4 um2 of gate each) have tripled the gate area it
charges.

The DAC and diode cascodes (MK0 to MK4 and MK29 to MK31) were then cut to
W = 1 um, L = 0.5 um, an eighth of their gate area. The table below gives
the trim and start-up benches on that netlist (commit effbfe2 on the
same branch, `signoff sim` of trim at every corner and temperature and of
startup at tt, ss_cold and ff_hot, build/signoff/trim7 and trim7s).

.. list-table::
   :header-rows: 1

   * - Row
     - Least or largest figure
     - Where
     - Range over the runs
   * - trim_span
     - 3.027 LSB
     - ss_cold, -40 C
     - 3.027 to 3.407 LSB
   * - trim_step
     - 0.298 LSB
     - ff_hot, 85 C
     - 0.265 to 0.298 LSB
   * - headroom_margin
     - 50.9 mV
     - ss_cold, -40 C
     - 50.9 to 130.7 mV
   * - startup
     - 964.6 ns
     - ss_cold, 85 C, 10 ns ramp
     - 532.8 to 964.6 ns
   * - startup_late_references
     - 22.9 uA
     - ss_cold, -40 C, 10 ns ramp
     - 22.9 to 56.5 uA
   * - reference_startup
     - 222.3 ns
     - ss_cold, -40 C, 10 us ramp
     - 176.3 to 222.3 ns

Every row is met. The trim rows hold by about 1 % and the start-up row by
35 ns, where the slow node is still PT, which carries the gates of MP22 to
MP25 and of their weak-inversion cascodes.

The trim rows are judged without mismatch. The trim bench was also run
once with ten fixed-seed mismatch samples at tt and 27 C (commit 44cb396,
from a scratch copy of signoff/gibfold.toml with two extra rows of ten
samples, build/trim_mismatch.toml). The sample with the widest folder
tail (134.3 uA, sample 6) gave a span of 3.084 LSB and a largest step of
0.287 LSB. Over the ten samples the span was 3.062 to 3.301 LSB and the
largest step 0.259 to 0.3077 LSB. The step of 0.3077 LSB is slice 0's last
code (30 to 31) in sample 4, where the slice's own offset moves its
crossing, so that the end codes trip further out on the flattening fold.
That sample would miss the step row, which keeps a margin of only about
1 % at the corners. signoff/pending lists it as trim_step_mismatch.

Until commit 1f5af77 the trim bench read the span by superposition. It
took the fold once, from the ramp at code 0, and placed the trip of every
other code by adding the DAC current that the code run reads with the
input held at -6 LSB. The slice's current at a code is not that sum, and
the gap grows with the code, so the centre of the trim range sat 0.04 LSB
off and the bench read 3.027 LSB where slice 0 spans 2.986 LSB. The bench
now runs ramps at codes 15, 16 and 31 as well, and reads the span from the
trips at codes 0, 15, 16 and 31. The step is still read by superposition.
The table below gives the direct figures on the netlist of 1f5af77
(`signoff sim signoff/gibfold.toml trim --corner tt,ss_cold,ff_hot`), with
the MSB path's tail current that the bench prints. These runs took each
code's ramp from its own operating point. The bench as committed runs the
three ramps in one transient to save two operating points, and on the same
netlist it gave 2.988 LSB at ss_cold and -40 C. On the netlist of
attempt 9 below the two forms agreed within 0.0014 LSB in every trip of
the nine runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Tail (uA)
     - Span, slices 0, 2, 13 (LSB)
     - Largest step, slices 0, 2, 13 (LSB)
   * - tt
     - -40 C
     - 217.5
     - 3.054, 3.136, 3.139
     - 0.245, 0.261, 0.265
   * - tt
     - 27 C
     - 129.9
     - 3.214, 3.267, 3.272
     - 0.263, 0.268, 0.278
   * - tt
     - 85 C
     - 87.3
     - 3.317, 3.363, 3.354
     - 0.280, 0.276, 0.294
   * - ss_cold
     - -40 C
     - 220.1
     - 2.986, 3.081, 3.073
     - 0.245, 0.261, 0.269
   * - ss_cold
     - 27 C
     - 132.9
     - 3.156, 3.225, 3.219
     - 0.260, 0.266, 0.277
   * - ss_cold
     - 85 C
     - 89.7
     - 3.257, 3.322, 3.300
     - 0.272, 0.273, 0.290
   * - ff_hot
     - -40 C
     - 210.5
     - 3.118, 3.181, 3.193
     - 0.251, 0.262, 0.268
   * - ff_hot
     - 27 C
     - 124.5
     - 3.285, 3.317, 3.333
     - 0.270, 0.272, 0.283
   * - ff_hot
     - 85 C
     - 83.3
     - 3.398, 3.423, 3.421
     - 0.288, 0.279, 0.298

Slice 0 misses the span row at ss_cold and -40 C. The span rises by about
9 % from -40 to 85 C at each corner and by about 4 % from ss to ff at each
temperature, while the ratio of the largest step to the least span
within one run stays near 0.088. Over the nine runs that ratio is 0.0998,
so no scale factor meets both rows with margin. The trim DAC's full scale
holds within 2.5 % of a fixed fraction of the tail. The fold's slope at
slice 0's crossing, against the tail, falls by 6 % from ss_cold at -40 C
to ff_hot at 85 C, where the fold range has widened from 5.58 to
5.88 LSB. The span therefore follows the slope, and the unit current must
fall against the tail when hot and at ff.

Attempt 7. A constant-gm share taken out of MP22 (MP27, gate on VP,
drain on PT). The constant-gm current rises against the tail when hot and
at ff, so the share takes more of MN28's current where the span is wide.
Operating points at the nine corners and temperatures (a scratch copy of
the bias bench), with the spans above scaled by the share, predicted a
ratio of 0.092 for MP27 at W = 1, L = 2 (1.3 uA at tt). The start-up bench
then missed at ss_cold, 85 C and the 10 ns ramp. The trim unit settled
1,016 ns after the ramp (964 ns before), because each VBT line slews on
its own current, which the share had reduced. A save of the line's nodes
showed MP22 and MP24 within 4 % of their final currents once MN28 was
within 2 %, at 800 ns, while the DAC unit on VBT1 reached 96 % only at
1,000 ns. The trim bench was not run.

Attempt 8. The whole line at twice its current: MN28 two folder tail
fingers (W = 20), MN28A and MN28B at W = 12, MP22 to MP25 and their
cascodes twice as wide, 32 diode units on each VBT line, MP27 at W = 2.4
(2.3 uA at tt), and the VBT lines 6 % wider again. The trim unit then
settled 869 ns after the 10 ns ramp at ss_cold and 85 C. The trim bench
gave a least span of 3.124 LSB (ff_hot, 85 C), a largest step of
0.2978 LSB (slice 13, ss_cold, -40 C) and a headroom margin of 50.0 mV
(ss_cold, -40 C). Both trim rows were met, but the share over-corrected,
and the step margin was 0.7 %. Comparing the 27 slice runs with those
before gave each slice's span as about the 1.3rd power of its unit current
and its largest step as about the square.

Attempt 9. MP27 at W = 1.6 (1.7 uA at tt) and the VBT lines 1.8 % narrower
than in attempt 8, chosen from those exponents, run by run and slice by
slice. The trim bench gave the figures below, and slice 0 still has the
least span and slice 13 the largest step in every run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Least span (LSB)
     - Largest step (LSB)
     - Headroom margin (mV)
   * - tt
     - -40 C
     - 3.150
     - 0.279
     - 76.5
   * - tt
     - 27 C
     - 3.234
     - 0.281
     - 99.3
   * - tt
     - 85 C
     - 3.222
     - 0.279
     - 118.1
   * - ss_cold
     - -40 C
     - 3.111
     - 0.287
     - 50.3
   * - ss_cold
     - 27 C
     - 3.228
     - 0.288
     - 89.0
   * - ss_cold
     - 85 C
     - 3.238
     - 0.287
     - 108.7
   * - ff_hot
     - -40 C
     - 3.174
     - 0.275
     - 90.1
   * - ff_hot
     - 27 C
     - 3.234
     - 0.275
     - 112.4
   * - ff_hot
     - 85 C
     - 3.188
     - 0.270
     - 130.7

On attempt 9 the span varied by 4 % over the corners and temperatures
(14 % before), the ratio of the largest step to the least span was 0.093,
and both trim rows held by about 4 %. The headroom row's least margin, the
division units' at ss_cold and -40 C, fell from 50.9 to 50.3 mV because the
DAC at code 0 carries 3.3 % more current there. On the same netlist the
start-up bench's worst case was 883.9 ns (ss_cold, 85 C, 10 us ramp), the
phase margins were 80.1 deg (servo) and 64.6 deg (reference loop) or more,
and the input noise was 0.049 LSB or less. The line drew about 0.1 mW more
at tt. With ten mismatch samples at tt and 27 C the largest step was
0.265 to 0.3007 LSB.

The .ci/run of commit 21a8612, which holds attempt 9, failed two rows on
their fixed-seed samples: coarse_fine_skew read 0.434 ns at ff_hot
sample 2 (0.382 ns at sample 1, limit 0.4 ns) and model_trim_residual
0.4186 LSB at ff_hot sample 1 (limit 0.4 LSB). The model bench at ff_hot
without mismatch gave the same skew (0.3214 ns) and the same crossing
errors (0.2187 LSB at most) on the netlists of 1f5af77 and 21a8612, so the
circuit did not move either row. The 49 devices added to the bias cell
shift the mismatch draw of every device after them in the netlist, so
each sample is another die. The ten-sample bias spreads at tt moved in the
same way, to 2.83 % (folder tail) and 2.36 % (preamp tail) from 2.30 and
1.83 %, although neither bias changed. On the new dies the skew at ff_hot
sits 61 and 113 ps above its value without mismatch, and at sample 1
comparator 11's four crossings spread over 0.53 LSB, which one trim code
cannot take out. Both rows therefore hold only on the draw of
the current netlist, and signoff/pending lists that as draw_margin.
Attempt 9 was not kept.

Attempt 10. The line of 1f5af77 with VBT0 (MP23 and MP23C) 1.2 % wider
and VBT1 (MP24 and MP24C) 1 % narrower, so that slices 0 and 13 share
the least span. Only widths change, so every mismatch draw stays as it
was, which the bias bench confirms (2.299, 1.833 and 2.759 % at tt, as in
the CI run of c10bcfd). The trim bench gave the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Least span (LSB)
     - Largest step (LSB)
     - Headroom margin (mV)
   * - tt
     - -40 C
     - 3.099
     - 0.261
     - 76.5
   * - tt
     - 27 C
     - 3.233
     - 0.273
     - 99.3
   * - tt
     - 85 C
     - 3.314
     - 0.288
     - 118.1
   * - ss_cold
     - -40 C
     - 3.031
     - 0.262
     - 50.7
   * - ss_cold
     - 27 C
     - 3.181
     - 0.272
     - 89.0
   * - ss_cold
     - 85 C
     - 3.260
     - 0.283
     - 108.7
   * - ff_hot
     - -40 C
     - 3.152
     - 0.262
     - 90.1
   * - ff_hot
     - 27 C
     - 3.293
     - 0.278
     - 112.4
   * - ff_hot
     - 85 C
     - 3.380
     - 0.294
     - 130.7

Both rows hold, the span by 1.0 % (slice 0, ss_cold, -40 C) and the step
by 2.0 % (slice 0, ff_hot, 85 C). The ratio of the largest step to the
least span is 0.097, so the two margins can only be traded against each
other. The .ci/run of commit a8de94d gave the same trim figures and ended
in SIGNOFF PASS on both configurations.

The trim bench measures slices 0, 2 and 13, so the other thirteen slices
were run outside CI in scratch copies of the deck, each with one slice's
outputs and trim line in slice 0's place and the input shifted by a
constant so that its crossing falls at slice 0's. At ss_cold and -40 C the
least span was 3.024 LSB (slice 8) on VBT0, 3.040 LSB (slice 15) on VBT1
and 3.075 LSB (slice 6) on VBT2, and at ff_hot and 85 C the largest step
was 0.295 LSB (slices 4 and 8), 0.293 LSB (slice 3) and 0.280 LSB. Slice 8
therefore spans 0.007 LSB less than the row's figure, and every slice
meets both rows. The slices on VBT0 and VBT2 were also run at ss_cold and
85 C and at ff_hot and -40 C, where every span was above 3.15 LSB and
every step below 0.29 LSB. The start-up bench at ss_cold gave
966.5 ns at 85 C after the 10 ns ramp (964.3 ns before), because VBT1 now
slews on 1 % less current. With ten mismatch samples at tt and 27 C
(`signoff sim signoff/gibfold.toml trim --corner tt --samples 10 --at
temp=27`) the least span was 3.031 to 3.260 LSB and the largest step
0.265 to 0.3167 LSB. Sample 4 misses the step row at slice 0, as it did
with 0.3077 LSB at commit 44cb396, now 2.9 % further out because VBT0
carries 1.2 % more current, so trim_step_mismatch stays in signoff/pending. The constant-gm
share of attempt 9 is the better line, and it waits until the skew and
the crossing spread have margin on other draws.

2.2 Bias matching
-----------------

The bias spread row holds each bias current's sigma to 3 % or less, from
the bias bench with ten mismatch samples at tt.

Attempt 1. The first converter's servo (replica at 2 LSB, one replica
preamp): folder tail 10.8 %, trim line 10.4 %, preamp tail 1.2 %.

Attempt 2. Replica at 4 LSB with two replica preamps, replica folder pair
at four times the area, sense mirrors MN24 and MN25 at 64 um2: folder tail
5.8 %, trim line 5.0 %. An operating-point sensitivity run at tt showed each
replica input device moving the tail by 1.6 %/mV, and the replica's load
resistors add about 2 % through their 0.3 % mismatch.

Attempt 3. Four replica preamps in parallel, half-current preamps (the
same gain and offset at half the power): folder tail 2.90 %, trim line
2.64 %, preamp tail 1.33 %. All three rows were met on that netlist. The
CI run of commit 7fcdf10, on the netlist with the later cascode and
headroom changes, which also change the order of the draws, gave 3.34 % for
the folder tail, so that row stays open. Ten samples estimate sigma only to
about a fifth.

Attempts 4 and 5 were made on a branch from commit 600ca91, before the
trim line of section 2.1, attempt 6, and neither was merged.

Attempt 4. Eight replica preamps in parallel instead of four, with the VBN
wire estimate lengthened to a row of 28 preamps (980 um, 147 fF). The bias
bench at tt gave a folder tail spread of 3.15 % (3.18 % with four), a
preamp tail spread of 2.32 % and a trim line spread of 2.81 %. The added
instances change the draws of every device that follows them in the
netlist. The bias cell comes before them and keeps its draws, and each
sample's folder tail moved by 1.8 uA (1.4 %) at most, so the replicas do
not set the spread.

An operating-point sensitivity run at tt without mismatch confirmed this.
Each device's threshold was moved by 1 mV and each resistor by 1 %, and
the change of the MSB path's tail was scaled by the kit's matching
constants. The ladder's bracketed resistors cannot be probed (section 1.2)
and are left out. With eight replicas the sum is 3.72 % (about 3.9 % with
four), and the table below gives its largest parts.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
     - Folder tail sigma
   * - Preamp reference device
     - MB
     - 2.31 %
   * - VCR and LR bias
     - MP6, MN7
     - 1.49 %
   * - Eight replica preamps
     - all devices and loads
     - 1.27 %
   * - Servo sense mirrors
     - MP12, MP13, MP16, MP18, MN24, MN25
     - 1.25 %
   * - Constant-gm core
     - MP1, MP2, MN1, R1
     - 1.22 %
   * - Replica folder pair
     - MN18, MN19
     - 0.75 %
   * - Replica pair tail and the MSB path's tail
     - MN20, MT
     - 0.68 %
   * - Reference amplifier
     - MO1 to MO4, RB1, RB2
     - 0.67 %

MB moves the folder tail by 2.0 %/mV, because it sets VBN and with it the
current, and so the swing, of every replica preamp, which the servo
follows. Without the replica preamps and the MSB path's tail the bias cell
alone gives 3.47 %, so no replica count meets the row.

Attempt 5. On top of attempt 4, MB was drawn as four units of a preamp
tail's size (W = 20, L = 0.5 um), each at one tail's current and each its
own instance, with three more reference load pairs in parallel with RB1
and RB2, so that the drop still equals VREFP - VREFN and VBN keeps its
relation to the tails at every corner. The stability bench then summed the
four units' gm for the reference loop. MB's part fell from 2.31 % to
1.16 % and the estimate to 3.14 %, but the ten samples, a fresh draw
because the new instances come early in the netlist, gave 3.62 % for the
folder tail and 3.18 % for the trim line. The remaining 3.14 % has no
dominant part. MP6 and MN7 weigh 1.49 % because the replica followers
(MN16, MN17) carry only the difference of their currents, 2.8 uA of 17.4
and 20.2 uA, and a larger follower current is the next step. The
stability, start-up and trim benches met their rows with attempt 5 at tt,
ss_cold and ff_hot (trim at tt only), and it cost about 1.1 mW with
attempt 4.

Neither attempt brings the estimate under 3 %, and both cost power, so
neither was merged. The netlist with the new trim line of section 2.1
draws anew after the bias cell's changed devices, and there the ten
samples give a folder tail spread of 2.30 %, a preamp tail spread of
1.83 % and a trim line spread of 2.76 % (`signoff sim
signoff/gibfold.toml bias` at tt on commit b5c4483). The row is therefore
met on this draw, while the sensitivity estimate of about 3.9 % says that
the folder tail's sigma is still likely above 3 %. signoff/pending keeps
that as the project item bias_spread_estimate.

2.3 Saturation margin
---------------------

The project's headroom row holds the least saturation margin at 50 mV or
more at every corner and temperature. The chain from VDD to VSS (comparator
mirror, division unit, folder pair, folder tail) has least room at ss_cold
and -40 C, where the servo sets the folder tail to 215 uA (128 uA at tt,
27 C) to hold the fold range, so the margin is shared there between the
folder pairs and the division units by the LV level. Each attempt below is
a trim bench run at ss_cold and -40 C.

Attempt 1. RM of L = 45 um, VCAS diodes fed from PT: pairs 26 mV, division
units 83 mV.

Attempt 2. Division units and the VCAS diodes at W = 16 um, six VCAS diode
units fed by MP5 at W = 240, L = 1 um, RM of L = 49 to 52 um: pairs 35 to
37 mV, division units 77 to 79 mV. RM moved the split far less than its
drop, because LV also takes the difference of the MP5 and MN6 currents and
MP5 sits 0.2 V under VDD at this corner.

Attempt 3. MP5 at W = 480, L = 0.5 um, so that it stays saturated: pairs
-15 mV, division units 134 mV. The stronger MP5 still delivered 12 % less
than MN6 takes, and that difference, 25 uA, came out of RM's current.

Attempt 4. MP5 back at W = 240, L = 1 um, MN6 narrowed from 56.25 to
52 um so that RM carries the reference copy and a part of the diode
current: pairs 66 mV, division units 46 mV, and at tt and -40 C pairs
78 mV, division units 125 mV. MN6 at 52.7 um shares the ss_cold margin
between the two.

Comparators during evaluation. With CLK high the latch's winner rises to
VDD, so its cascode (MOCASP or MOCASN) goes into triode and its copy device
(MOUTP or MOUTN) carries no current. That side leaves saturation by design
and is left out of the row by name (EVALUATED in gibfold/headroom.py). The
loser's copy device and cascode carry the loser's current for the whole
evaluation, while the kickback of the eighteen latches lifts VBC by 0.12 to
0.15 V and takes that rise off the copy device's drain-source voltage.

The trim bench judges them in an evaluation run after its trim sweep. A
second transient starts from a clock-low operating point with every trim
code at 16 and gives two evaluations 20 ns apart, the first at -6.5 LSB and
the second at +9.5 LSB. Each fine comparator has one transition between the
two levels and decides both ways. The measured slices 0, 2 and 13 sit 5.5
LSB or more from their trips, so they decide both ways with any offset that
the trim span can cancel, and the bench fails if one of them loses on one
side only. It also fails if any of the eighteen comparators ends an
evaluation with less than 0.5 V between its latch nodes, or if a vector is
missing. For each evaluation and comparator the loser's copy device and
cascode are judged by the least of |vds| - |vdsat| while CLK_BUF is above
half its swing. The whole evaluation is judged because the loser never
leaves saturation by design and a comparator near its trip regenerates
late. In the nine runs below, every losing copy device had its least
margin after regeneration, 2.3 to 5.0 ns after the rising edge, and at
85 C at the falling edge itself, where its margin was still falling.

The input level sets the loser's current, so a comparator near its trip is
the worst case. A clocked staircase at tt and 27 C, run outside the bench
without the sign-off's .spiceinit (16 evaluations 10 ns apart from -6 to
+9 LSB in 1 LSB steps, code 16, points forced every 25 ps), gave slice 0's
losing copy device 86.4 mV in the evaluation at its trip and 116.3 mV seven
evaluations later, 7 LSB away, at 40.5 uA against 34.2 uA. The peak of VBC
fell by 5 mV between the two. The two levels of the bench put slices 7
and 8 0.5 LSB from their trips in both evaluations, and the row takes the
least over all eighteen comparators. The measured slices alone read about
20 mV higher.

In a first version the second evaluation came 10 ns after the first. At tt
and 27 C slices 6 and 7 then decided against their settled input, because
the comparator inputs need about 7 ns to settle after the 16 LSB step (in a
clock-low run slice 6's input difference was +1.9 mV at the second edge and
-11.6 mV settled). The clock therefore skips one evaluation, and both
evaluations follow a longer reset than at 100 MS/s. In the staircase the
peak of VBC fell from 1.006 V in the first evaluation to 0.976 V in the
sixteenth, so evaluations after a long reset give the lower margins.

The evaluation run sets trtol=1 after the trim sweep, so the sweep keeps its
own settings. The settings were compared on the evaluation run alone at tt and 27 C, in
ngspice runs outside signoff on the netlist and .spiceinit that `signoff
sim` wrote. The table gives the analysis time, the time points and the least
margin of a losing copy device.

.. list-table::
   :header-rows: 1

   * - Setting
     - Evaluations
     - Analysis
     - Points (rejected)
     - Least margin
   * - trtol=1
     - 10 ns apart
     - 73.7 s
     - 319 (113)
     - 67.5 mV
   * - Points forced every 25 ps for 1.6 ns after each edge, trtol 7
     - 10 ns apart
     - 84.3 s
     - 683 (13)
     - 66.6 mV
   * - Steps of 10 ps (reference)
     - 10 ns apart
     - 163.0 s
     - 1,806 (41)
     - 67.9 mV
   * - trtol=1 (used)
     - 20 ns apart
     - 52.9 s
     - 335 (108)
     - 71.8 mV
   * - Steps of 10 ps (reference)
     - 20 ns apart
     - 205.2 s
     - 2,806 (39)
     - 72.2 mV

With trtol=1 the largest step in the first 1.5 ns of an evaluation was
131 ps. Against the reference at 20 ns all 36 decisions agreed, every
losing copy device read 0.39 to 0.43 mV lower, and the cascodes, whose least
margin falls at the peak of the loser's latch node during regeneration,
read up to 14.5 mV higher at 0.61 to 0.81 V.

The results of `signoff sim signoff/gibfold.toml trim --corner tt` (and
ss_cold, ff_hot) on the working tree are listed below. The clock-low margin
is the least of the folder pairs, division units, comparator mirrors and
cascodes, preamp pairs and tails, and the evaluation margin is the least
losing copy device, slice 7 in every run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Span
     - Largest step
     - Clock low
     - Comparators clock low
     - Evaluation
     - Row
   * - tt
     - -40 C
     - 3.0725 LSB
     - 0.2653 LSB
     - 76.5 mV
     - 165.4 mV
     - 75.8 mV
     - 75.8 mV
   * - tt
     - 27 C
     - 3.2258 LSB
     - 0.2780 LSB
     - 99.3 mV
     - 150.9 mV
     - 71.8 mV
     - 71.8 mV
   * - tt
     - 85 C
     - 3.3261 LSB
     - 0.2940 LSB
     - 118.1 mV
     - 136.8 mV
     - 65.7 mV
     - 65.7 mV
   * - ss_cold
     - -40 C
     - 3.0269 LSB
     - 0.2686 LSB
     - 50.9 mV
     - 158.9 mV
     - 82.6 mV
     - 50.9 mV
   * - ss_cold
     - 27 C
     - 3.1741 LSB
     - 0.2767 LSB
     - 89.0 mV
     - 145.1 mV
     - 77.9 mV
     - 77.9 mV
   * - ss_cold
     - 85 C
     - 3.2701 LSB
     - 0.2901 LSB
     - 108.7 mV
     - 131.4 mV
     - 71.3 mV
     - 71.3 mV
   * - ff_hot
     - -40 C
     - 3.1312 LSB
     - 0.2676 LSB
     - 90.1 mV
     - 172.3 mV
     - 68.3 mV
     - 68.3 mV
   * - ff_hot
     - 27 C
     - 3.2955 LSB
     - 0.2833 LSB
     - 112.4 mV
     - 156.8 mV
     - 65.1 mV
     - 65.1 mV
   * - ff_hot
     - 85 C
     - 3.4067 LSB
     - 0.2979 LSB
     - 130.7 mV
     - 141.6 mV
     - 59.1 mV
     - 59.1 mV

The evaluation margin is the row's least figure in eight of the nine runs,
and 59.1 mV at ff_hot and 85 C is the least over all. At tt and ss_cold
the span, the step and every clock-low margin equal those of runs of the
bench before this change to four digits. At ff_hot no run was made before
the change. The three runs at tt took 17 min 20 s of CPU against 12 min 25 s
before (user and system time of the command with -j 2), about 98 s more a
run, and those at ss_cold and ff_hot 16 min 13 s and 16 min 52 s.

To win that time back the trim sweep became two runs. The ramp runs to
350 ns at steps of 2 ns as before, and the codes run at steps of 5 ns from a
second clock-low operating point at the ramp's last level. A whole sweep at
5 ns (standalone run as above, tt and 27 C) moved slice 0's largest step
from 0.2634 to 0.2567 LSB, while the codes of that run spliced onto the 2 ns
ramp gave the 2 ns figures to four digits, so only the ramp needs the short
steps. Taking every second point of the 2 ns ramp moved the largest step by
up to 0.0027 LSB, which is the order of the interpolation error that the
ramp's steps leave in the step figure. With the split sweep the three runs
at tt took 12 min 48 s of CPU, and they gave the same steps and evaluation
margins as the runs in the table, and spans lower by at most 0.0002 LSB
(3.3259 LSB at 85 C). A standalone run at ss_cold and -40 C agreed in the
same way (span 3.0268 LSB). The split sweep has not been run at ss_cold and
ff_hot through `signoff sim`.

3. Run lengths
==============

3.1 The adc bench
-----------------

The adc bench runs two ngspice processes on the same analog deck. Both decks
hold the same elements in the same order and include the same header, so
both draw the same mismatch. The bench shows it in every run: both processes
solve the clock-low operating point at t = 0 with zero input and every trim
pin at code 16, and mismatch_identity_uv is the largest difference of VBN,
the replica outputs and the 32 preamplifier outputs between them. The run
fails above 10 uV, while another draw moves each preamplifier output by
millivolts. The servo's nodes were first compared too, at 1 uV, but at
ff_hot the two processes solved VTAIL, VCAS, VBC and the VBT lines 30 to
316 uV apart on the same draw (CI run of commit 7fcdf10), because behind the
loop's DC gain they converge only to tens of uV, while the preamplifier
outputs agreed to 5.6 uV. The
sign-off header sets the seed with .option seed, and the kit draws its
mismatch with AGAUSS in each device's instance parameters, in netlist order.
The encoder's XSPICE elements sit after the analog deck and drew nothing
that changed the operating point.

The search process has no encoder. With CLK held low, the input ramps from
-35 to +35 LSB and back at 0.1 LSB/ns, and every slice's differential
input-node voltage, V(xadc.s<k>p) - V(xadc.s<k>n), is recorded against the
input with the trim DACs at code 16. The mean of the two passes cancels the
front end's delay. Before that ramp the input passes transition 40 up and
down at 1.88 LSB/ns, the sine's slew at that level, and the zero crossings
of the latch-node voltages of slice 6 and of MSB_HI give the two path
delays. Each delay is the mean over both passes, which cancels the path's
offset, and skew_ns is the fine delay less the coarse one.

The clock then starts and one comparator is probed a cycle, at its crossing
among transitions 24 to 39, in a snake order of level so that the input
moves by about 1 LSB a cycle. The first probe is at the ramp's zero, the
search then steps outward by 0.2, 0.4, 0.8 LSB and so on until the decision
changes, and then halves the bracket down to 0.05 LSB. The Python bench
picks each level while the transient is stopped, 3 ns after the clock edge.
The trip level found is turned into the input-node voltage at which that
comparator trips, read off the ramp's curve, and all four of its crossings
are solved from the same curve, so that their slopes and signs come out by
themselves. gibfold/trim.py then fits the trim codes.

The sine process holds the fitted codes from 1 ns and runs the encoder in
d_cosim. Its codes are read from an eprvcd dump of the encoder's outputs,
which needs no DAC bridges in the transient. Each comparator output carries
2.0 fF and CLK_BUF carries 43 fF, the D and CLK_N pins of the 24 flip-flops
(sky130_fd_sc_hd__dfrtn_1) that rtl/gibfold_encoder.sv holds.

3.2 Simulator settings
----------------------

Each setting was first timed on a 65 ns clocked run of the search deck at
tt without mismatch (6.5 cycles), then checked on whole runs at tt with mismatch. The table
gives the profile runs.

.. list-table::
   :header-rows: 1

   * - Setting
     - Analysis
     - Iterations
     - Time points
     - Used
   * - Sparse, reltol 1e-3 (default)
     - 49.9 s
     - 2,873
     - 377
     - reference
   * - KLU
     - 33.9 s
     - 2,761
     - 379
     - yes
   * - KLU, reltol 2e-3
     - 38.2 s
     - 2,979
     - 333
     - no
   * - HSPICE compatibility (hs), Sparse
     - 72.4 s
     - 2,466
     - 373
     - no

In the HSPICE compatibility mode the netlist expanded in 13 s against 88 s,
but each iteration cost 29 ms against 17 ms, so the default mode stays.
The clock-low part runs with a maximum step of 5 ns instead of 2 ns, and the
ramp's zero crossings moved by at most 0.001 LSB. The skew passes get knots
every 50 ps, which force their time points whatever the maximum step.
Reading the codes from the eprvcd dump in place of DAC bridges was not
timed on its own.

Whole runs at tt with mismatch (samples 1 and 2) compared the settings in
use (KLU, 5 ns in the clock-low part) with a reference run (Sparse, 2 ns),
both with the codes read from the eprvcd dump. The table below gives both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Reference, sample 1 / 2
     - KLU and 5 ns, sample 1 / 2
   * - Trim codes, comparators 0 to 15
     - 17 19 15 15 13 16 16 14 18 19 18 16 14 12 21 13 /
       17 14 16 16 13 15 13 15 14 17 12 19 16 17 16 14
     - 17 18 15 13 12 16 19 13 17 17 18 17 14 13 14 14 /
       17 12 19 16 15 16 16 15 11 16 12 17 16 15 16 13
   * - Untrimmed error (LSB)
     - 1.010 / 0.935
     - 0.874 / 1.154
   * - Predicted trimmed error (LSB)
     - 0.247 / 0.339
     - 0.329 / 0.436
   * - SNDR (dB)
     - 33.554 / 32.652
     - 34.011 / 32.267
   * - Power (mW)
     - 22.690 / 19.096
     - 22.690 / 19.096
   * - Skew (ns)
     - 0.085 / 0.067
     - 0.085 / 0.067
   * - Search cycles
     - 87 / 91
     - 85 / 92

The ramp's predicted trip levels agreed to 0.001 LSB, and power, skew and
the operating point agreed exactly, but the trim codes did not, and the
SNDR moved by +0.46 and -0.39 dB with them. The clocked decisions are not a
fixed function of the input level: the same comparator at the same level
decided differently in the two runs, and its searched trip level moved by
up to 1.21 LSB (comparator 14, sample 1). While one comparator was probed at
its trip level, its neighbours one and two slices away decided against
their own searched trip level in 5 to 15 % of such cycles at tt, 0.3 to
2.2 LSB from it. A single wrong or
history-dependent decision sends a bisection into the wrong bracket, so the
trim codes are not yet reproducible to one code, and the comparison of the
settings cannot hold to the same codes until the search is.

A trial search probed the comparators in rising order only, after a preset
cycle below the lowest probe and 16 warm-up cycles, so that every probe had
the same history in both runs (108 cycles). Run with KLU and with Sparse on
sample 1, comparator 6 decided differently on its first probe, and the trip
levels still differed by up to 1.06 LSB. The preset level of that trial,
-12.2 LSB, lay near comparator 2's crossing at transition 20. The trial
order was not kept.

Both runs of that comparison flipped latches in the integrator, which was
the cause of these differences (section 1.20), and the settings now in use
are checked against a reference run in section 3.7.

3.3 CPU time
------------

The table below gives the CPU minutes of whole runs with two runs going at
once on the eight cores, beside the other workers' simulations. Each
ngspice process spends about 1.25 minutes reading the kit and expanding the
netlist and solving the operating point.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss_cold
   * - Clock-low ramps (OP excluded)
     - 1.1 min
     - 1.1 min
   * - One clocked cycle, no encoder
     - 4.8 to 5.0 s
     - 5.2 to 5.5 s
   * - Search cycles
     - 85 and 92
     - 107 and 96
   * - Search process
     - 9.7 and 10.0 min
     - 12.7 and 11.2 min
   * - One sine cycle, with the encoder
     - 6.6 to 7.3 s
     - 7.1 to 7.3 s
   * - Sine process (71 cycles)
     - 9.0 and 9.8 min
     - 9.6 and 9.5 min
   * - Whole run
     - 18.7 and 19.8 min
     - 22.2 and 20.6 min

The sine cycle keeps about 113 time points with the encoder against about
80 without it. The first converter's run took 55 to 62 minutes.

3.4 CPU minutes in CI
---------------------

The table below gives each bench's minutes a run at ss_cold (at tt for the
benches that run only there) and its CPU minutes over all runs, in the CI
run of commit a8de94d in a clean clone, with every run of the sign-off
going at once on the eight cores, measured as for the earlier run below.
The whole .ci/run took 23 minutes, with 141 CPU-minutes of user and
system time, and the spec check 919 s. This machine ran the adc bench in
10.8 to 12.9 CPU-minutes against 27.8 to 31.2 in the run of c10bcfd, so
the fall is the machine's. The trim bench's ramps at codes 15, 16 and 31
add about 8 s of CPU a run (149.6 against 141.3 s for the bench of
1f5af77, at ss_cold and -40 C, two runs side by side on this machine).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - CPU minutes
   * - adc
     - 6
     - 10.9 and 12.9 (ss_cold)
     - 69.6
   * - trim
     - 9
     - 1.4 to 1.9 (ss_cold)
     - 14.2
   * - model
     - 6
     - 2.8 and 3.1 (ss_cold)
     - 14.4
   * - startup
     - 12
     - 0.4 to 0.7 (ss_cold)
     - 6.6
   * - zc
     - 8
     - 0.7 to 0.9 (tt)
     - 6.3
   * - stability
     - 9
     - 0.2 to 0.5 (ss_cold)
     - 2.9
   * - agreement
     - 1
     - 1.9 (tt)
     - 1.9
   * - flow (two threads, wall time)
     - 1
     - 1.5 (tt)
     - 1.5
   * - noise
     - 3
     - 0.6 (ss_cold)
     - 1.1
   * - bias
     - 10
     - 0.1 to 0.2 (tt)
     - 1.1
   * - encoder
     - 1
     - 0.0 (tt)
     - 0

The next table gives the same for the CI run of commit c10bcfd in a clean
clone, on a slower machine, with every run of the sign-off
going at once on the eight cores. Each ngspice run is one thread, so its
wall time is taken as its CPU time, from its run folder's file times. The
adc, model and agreement benches print their own CPU minutes, and the flow
runs on two threads, so its figure is wall minutes. The spec check took
2,510 s and the whole CI 58 minutes, with 366 CPU-minutes of user and
system time for .ci/run (244 in the CI run of 0183fbd). The fault re-runs
had not all finished when this table was made.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Minutes a run
     - CPU minutes
   * - adc
     - 6
     - 28.6 to 30.3 (ss_cold)
     - 177
   * - trim
     - 9
     - 4.0 to 5.8 (ss_cold)
     - 45
   * - model
     - 6
     - 5.7 to 6.0 (ss_cold)
     - 34
   * - startup
     - 12
     - 1.5 to 2.1 (ss_cold)
     - 21
   * - zc
     - 8
     - 2.4 to 2.8 (tt)
     - 20
   * - stability
     - 9
     - 0.6 to 1.9 (ss_cold)
     - 10
   * - agreement
     - 1
     - 5.2 (tt)
     - 5
   * - flow (two threads, wall time)
     - 1
     - 3.8 (tt)
     - 4
   * - noise
     - 3
     - 1.8 (ss_cold)
     - 3
   * - bias
     - 10
     - 0.2 to 0.5 (tt)
     - 3
   * - encoder
     - 1
     - 0.1 (tt)
     - 0

The spec check's runs add up to about 322 CPU-minutes against about 263
in the CI run of 1cf7808, and the six adc runs to 177 against 142. Each
adc run's search process took 15.4 to 18.0 CPU-minutes against 11.8 to
12.6 in the CI run of b9f6625 the same day, which stopped on time = T.
The stop at the first point past T and its forced points are the likely
cause of the 3.5 CPU-minutes, but no run has isolated them, and they are
the first lever to look at.
The trim bench's evaluation run added about 1.3 CPU-minutes a run.

The earlier figures of this section, from the CI run of 1cf7808, follow.
The spec check's runs add up to about 263 CPU-minutes, and the six adc
runs alone to 142. The planted faults run after the spec check and at the
same time as each other, and the model fault takes its row corner by
corner, two runs at a time, so the fault check lasts three model runs
(17 minutes) with most of the cores idle. The CI therefore misses its
budget of 45 minutes, and the item ci_run_time stays in signoff/pending.
The levers left are the adc bench's search process (11 to 14 minutes a
run) and its three ngspice processes, each of which spends about 75 s
reading and expanding the netlist in ngspice's default mode (section
3.5), and the model bench, whose three rounds set the fault check's
length.

The CI run of commit 983253e, before the cuts of section 3.5 and with the
trim line of the time, took 65 minutes (spec check 2,480 s, about
315 CPU-minutes, with 6.6 to 7.4 minutes for each 10 us start-up ramp and
6.6 to 7.7 minutes for each model run). The earlier CI run of commit
48df20a, on the schematic core and without the model, the agreement bench
or the flow, took 29 minutes (spec check 1,630 s).

3.5 Cuts for the CI budget
--------------------------

Each cut below shortens a run without changing what it measures, and was
checked against a reference run of the same netlist. The references are the
start-up and adc runs of the CI run of commit 600ca91 (that run was stopped
in its spec check after these runs had finished) and a `signoff sim` of the
model bench at tt on commit 600ca91.

The start-up bench's 10 us supply ramps ran at the 2 ns largest step that
the settling window needs, about 5,750 time points of the whole converter,
and took 6.6 to 7.4 minutes a run in CI against 1.2 to 1.6 minutes for the
10 ns ramps. The largest step is now 10 ns for the slow ramp. Edges still
force small steps, because the references and the supply are PWL sources.
The table below compares the two at tt and ss_cold (`signoff sim
signoff/gibfold.toml startup --corner tt,ss_cold --at supply_rise=10u`).
Each run took about 1.4 minutes with four runs at once.

.. list-table::
   :header-rows: 1

   * - Corner and temperature
     - Settling, 2 ns
     - Settling, 10 ns
     - Tail with equal references, 2 ns
     - Tail with equal references, 10 ns
     - Reference start-up, 2 ns
     - Reference start-up, 10 ns
   * - tt, -40 C
     - 634.7 ns
     - 633.0 ns
     - 32.17 uA
     - 32.17 uA
     - 192.9 ns
     - 193.3 ns
   * - tt, 85 C
     - 745.4 ns
     - 744.7 ns
     - 44.14 uA
     - 44.14 uA
     - 179.3 ns
     - 180.9 ns
   * - ss_cold, -40 C
     - 776.7 ns
     - 774.3 ns
     - 26.55 uA
     - 26.55 uA
     - 214.9 ns
     - 222.3 ns
   * - ss_cold, 85 C
     - 856.5 ns
     - 856.0 ns
     - 36.67 uA
     - 36.67 uA
     - 186.3 ns
     - 190.8 ns

The settling times moved by 2.4 ns at most and the reference start-up by
7.5 ns at most, against a limit of 1,000 ns, and the currents not at all.

The model bench's 48.8 MHz sine now steps its input 25 times a clock
period instead of 50, and still reads each code 4 ns after the rising
edge. The model holds the input linear between events, so the coarser steps
only bend the sine into chords, a gain error of about 0.1 %. At tt the
model part of the run fell from 1.83 to 1.17 CPU-minutes, every figure
other than sndr_48m_db stayed the same to four digits (residual 0.3863
against 0.3862 LSB at sample 2), and sndr_48m_db moved from 27.24 and
27.68 dB to 27.10 and 27.55 dB (`signoff sim signoff/gibfold.toml model
--corner tt`).

The model bench's skew passes now force a time point every 100 ps instead
of every 50 ps. In the same comparison the skew moved from 0.2923 and
0.2884 ns to 0.2922 and 0.2884 ns, the largest residual from 0.3862 to
0.3858 LSB, and the block runs fell from 3.9 to 3.4 to 3.5 CPU-minutes.
Both cuts together take a model run at tt from 6.0 to 4.65 CPU-minutes.
Fewer bisections in the offset search (8 instead of 10) would save two
cycles, but leave a bracket of 125 nA where the agreement measurement
was built on 31 nA, so they were not taken.

A coarser DC sweep (0.1 LSB instead of 0.05 LSB) saved only 5 of the
sweep's 106 s and was not kept. About 75 s of every ngspice process in the
model and adc benches goes to reading and expanding the netlist in
ngspice's default mode: the model's deck took 81 s to an operating point
(2.2 s of it analysis) in the default mode and 10.6 s with ngbehavior=hs.
HSPICE compatibility is no cure, because there the same 140 ns transient
took 102 s of analysis against 87 s, and every DC sweep point needs gmin
stepping (section 1.5).

The adc bench's clock-low ramp was tried at 0.2 LSB/ns instead of 0.1 LSB/ns.
At its 5 ns largest step the points then lie 1 LSB apart, and the up pass
ended 0.53 LSB short of the 34.5 LSB that the curves need, so the search
stopped. Keeping 0.5 LSB a point would need a 2.5 ns step and as many time
points as before, so the ramp was left as it was. The same trial showed
that the ramp's stop time, computed as whole nanoseconds times 1e-9, came
out one unit in the last place above the 854 ns that the deck prints, so
the record seemed to end early. The adc and model benches now divide by
1e9, which gives the printed value, and their present stop times are
unchanged.

3.6 Regeneration in the clocked block runs
------------------------------------------

The comparators regenerate with a time constant of 48 to 68 ps. A growing
mode is multiplied by (1 + h/2tau)/(1 - h/2tau) a step under the
trapezoidal rule and by 1/(1 - h/tau) under backward Euler, so once the
step h exceeds about 2 tau (trapezoidal) or tau (Euler, and Gear by the
same analysis) the integrator itself can flip a latch that sits close to
its trip. ngspice lowers trtol from 7 to 1 for the whole circuit when a
deck holds XSPICE devices, and its log then says "Reducing trtol to 1 for
xspice 'A' devices". The model and agreement decks hold none, their logs
have no such line, and both ran at trtol 7 with Gear integration and a
2 ns largest step. In the model bench's search at tt sample 1 the largest
step in the first 1.5 ns after each rising edge was 94 to 164 ps.

Both cures were timed on the model bench at tt sample 1, each run by hand
on the header and netlist that `signoff sim signoff/gibfold.toml model
--corner tt` wrote for that sample, one run a core beside other work. The
table below gives the block runs' ngspice process.

.. list-table::
   :header-rows: 1

   * - Setting
     - Largest step, first 1.5 ns
     - Time points
     - Iterations
     - Analysis
     - Block runs, CPU
   * - trtol 7 (before)
     - 94 to 164 ps
     - 2,067
     - 12,567
     - 172 s
     - 4.41 min
   * - trtol 1
     - 58 to 79 ps
     - 3,076
     - 15,737
     - 243 s
     - 5.75 min
   * - Points every 25 ps through 1.5 ns
     - 13 ps
     - 5,294
     - 20,135
     - 318 s
     - 6.79 min

Forced points cost more, because ngspice cuts the step to a tenth of the
spacing after every breakpoint: they took about 280 time points in the
first 1.6 ns of each cycle, against 80 with trtol 1. Both gave the same
trim codes. The deck now sets `.option trtol=1`, and the agreement bench
takes it with the same deck.

Two cuts offset the added time points, each checked against the reference
below:

- The offset search takes 10 cycles instead of 13. The warm-up probe and
  the two probes at the ends of the reach are gone. The first probe is the
  centre, and every comparator is searched with the sign of its folded
  current from the fold sweep, which the bench had required the searched
  polarity to match. A comparator whose trip lies beyond the reach, or
  which decides with the other polarity, leaves one end of its bracket
  where it started, and the search fails as before. The last bracket is
  still 62.5 nA of input current wide. In the reference runs of both
  samples the warm-up probe decided as the first bisection at the same
  centre for all 16 comparators, while under the old settings comparator
  13 of sample 2 did not.
- The skew passes force a time point every 200 ps instead of 100 ps, which
  takes the clock-low ramp from 983 to 543 time points. The skew moved by
  0.0002 ns at most.

With trtol 1 and both cuts the block runs take about as many iterations as
before (12,490 against 12,567 at sample 1, 12,397 against 12,200 at
sample 2).

A longer largest step in the clock-low parts was not taken, because the
holds and moves there take about 70 of the 2,067 points. The fold sweep
(41 s of analysis for 1,401 points) stays at 0.05 LSB, because it gives
the crossings as the zc bench finds them. Expanding the netlist takes
about 110 s of every process (369,974 lines with the kit's mismatch
models), which the bench does not control.

The reference run repeats the bench at tt with `.option reltol=1e-4` and a
PWL source whose knots force a time point every 10 ps from 0.1 ns before
each rising edge to 5 ns after it, on the old search and the old skew
knots, in a scratch copy run by hand (section 1.24). The table below
compares the figures of the bench before the change, of the bench as it
stands (trtol 1 and the cuts above) and of the reference, for samples 1
and 2. Trip deviations are those of the searched trip currents from the
reference's.

.. list-table::
   :header-rows: 1

   * - Figure, sample 1 / sample 2
     - Before (trtol 7)
     - trtol 1 and cuts
     - Reference
   * - Trim codes, comparators 0 to 15
     - 9 16 14 19 14 18 14 10 18 17 13 14 15 14 20 16 /
       16 18 24 13 17 5 17 18 19 13 16 18 18 16 12 15
     - 9 16 14 19 14 18 14 10 18 17 13 14 16 14 20 16 /
       16 17 24 12 17 5 17 18 18 13 16 18 17 16 12 15
     - 9 16 14 19 14 18 14 10 18 17 13 14 16 14 20 16 /
       16 17 24 12 17 5 17 18 18 13 16 18 17 16 12 15
   * - Largest trip deviation from the reference (nA)
     - 313 / 1120
     - 67 / 85
     - 0 / 0
   * - Trim codes unlike the reference's
     - 1 / 4
     - 0 / 0
     - 0 / 0
   * - offset_max_ua (uA)
     - 9.5698 / 14.6066
     - 9.5012 / 14.2712
     - 9.5025 / 14.3559
   * - residual_untrimmed_max_lsb (LSB)
     - 1.4209 / 2.3653
     - 1.4110 / 2.3123
     - 1.4112 / 2.3256
   * - model_trim_residual (LSB)
     - 0.2829 / 0.2909
     - 0.2741 / 0.2656
     - 0.2735 / 0.2661
   * - model_dnl (LSB)
     - 0.2861 / 0.2155
     - 0.3211 / 0.2594
     - 0.3211 / 0.2604
   * - model_missing_codes
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - model_monotonic (falling steps)
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - 48.8 MHz SNDR, sndr_48m_db (dB)
     - 26.970 / 26.917
     - 26.881 / 26.984
     - 26.886 / 26.984
   * - skew_ns (ns)
     - 0.2872 / 0.2973
     - 0.2873 / 0.2975
     - 0.2872 / 0.2973
   * - Search cycles
     - 13 / 13
     - 10 / 10
     - 13 / 13
   * - Block runs: time points
     - 2,067 / 2,013
     - 2,142 / 2,117
     - 30,149 / 30,141
   * - Block runs: iterations
     - 12,567 / 12,200
     - 12,490 / 12,397
     - 87,610 / 86,342
   * - Block runs: CPU minutes
     - 4.41 / 4.29
     - 5.26 / 5.01
     - 24.91 / 23.36

Under the old settings the trips differed from the reference by up to
1.12 uA (sample 2), 18 times the last bracket, five of the 32 trim codes
were off by one, and model_trim_residual was 0.009 and 0.025 LSB off. With
trtol 1 and the cuts the codes are the reference's, the trips lie within
85 nA (less than 0.015 LSB), and the printed model figures lie within
0.014 LSB, 0.005 dB and 0.0002 ns of the reference's. The remaining difference is that of two
bisections on different probe grids, each good to its last bracket plus
the settling of the measured current.

The before column comes from `signoff sim signoff/gibfold.toml model
--corner tt -j 2` on commit fd57d1f, the other two from runs by hand.
The CPU time of one deck moves with the machine's load: the old deck of
sample 2 took 165 s of analysis in the run above and 205 s in a later run
by hand, with the same 12,200 iterations. Runs by hand close in time gave
the totals below, as the bench prints them.

.. list-table::
   :header-rows: 1

   * - Model run at tt, CPU minutes
     - Sample 1
     - Sample 2
   * - Before (trtol 7, 13 cycles)
     - 5.36
     - 6.12
   * - trtol 1 and cuts
     - 6.16
     - 6.32

The iterations are the same to 2 % and the time points 4 to 5 % more, but
the CPU time measured 0.2 and 0.8 minutes more a run, so it is not shown
that the model bench's CPU time has not grown. The agreement bench
(`signoff sim signoff/gibfold.toml agreement --corner tt`) gave a largest
gap of 0.0042 LSB at transition 40 before and 0.0033 LSB at transition 40
after, with 14,709 and 14,027 iterations and 5.33 and 5.55 CPU-minutes.
Its trim codes moved from 15 (14 and 16 for comparators 14 and 15) to 16
(15 for comparators 14 and 15), because at trtol 7 the integrator had
moved the nominal trips across a code boundary.

3.7 Regeneration in the adc bench
---------------------------------

The adc bench's search deck holds no XSPICE device, so it ran at
ngspice's default trtol of 7 (section 1.20), and the sine deck at 1. Both
decks now set `option trtol=1`. Forced time points every 25 ps through the
first 1.5 ns of each evaluation were not tried in the adc bench, because
they cost 6.79 CPU-minutes against 5.75 in the model bench's block runs
(section 3.6). The choice was checked at tt, mismatch sample 2, against a
reference run of the same bench with reltol 1e-4 and a time point every
10 ps from 50 ps before each rising edge to 100 ps after the read
(`python3 benches/adc.py --reference`, with the header and netlist that
`signoff sim signoff/gibfold.toml adc --corner tt` wrote for sample 2).
The old settings are those of commit 0183fbd, as in the CI run of
1cf7808: trtol 7, the level moved 3 ns after the edge, and each bisection
started where the input-node voltages cross. The new settings and the
reference are those of commit e406a52, which move the level at 2 ns and
start where the copy currents cross (section 1.21 and R39 of the design
review record). All three runs simulate the circuit of 1cf7808,
before the VBC decoupling of section 10 and without the held cycle of
section 1.21, so that they differ only in their settings. The table gives
their figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Old settings
     - trtol 1
     - Reference
   * - Search cycles
     - 89
     - 80
     - 77
   * - Comparator 5, searched trip (LSB)
     - 4.239
     - 4.626
     - 4.625
   * - Comparator 2, searched trip (LSB)
     - 5.634
     - 5.685
     - 5.698
   * - Largest trip difference from the reference (LSB)
     - 0.665 (comparator 11)
     - 0.050 (comparator 8)
     -
   * - Trim codes, comparators 0 to 15
     - 17 16 24 14 17 3 19 18 19 15 16 14 16 16 15 15
     - 16 17 25 12 17 5 17 18 18 13 16 18 17 16 12 15
     - 16 17 25 12 17 5 17 18 19 13 16 18 18 16 12 15
   * - Codes off the reference
     - 11 of 16, up to 4 codes
     - 2 of 16, one code each
     -
   * - Untrimmed error (LSB)
     - 2.761
     - 2.374
     - 2.375
   * - Predicted trimmed error (LSB)
     - 0.333
     - 0.287
     - 0.286
   * - SNDR without noise, own codes (dB)
     - 32.721
     - 34.525
     - 34.464
   * - Skew (ns)
     - 0.297
     - 0.297
     - 0.297
   * - Search analysis time
     - 1,044 s
     - 830 s
     - 4,260 s

Every searched trip of the new settings lies within 0.05 LSB of the
reference's, and every code within one. The reference's sine with the new
settings' codes gave the same 64 codes as the new settings' own sine, so
the sine's integration moves nothing, and the SNDR moves only through the
trim codes: with its own codes, one higher at comparators 8 and 12, the
reference gave 34.464 dB, 0.061 dB from the new settings' 34.525 dB. The
reference sine with the new codes held two time points that wrote the same
time in its power record, and its power was not compared. Comparator 5 trips at
4.63 LSB and comparator 2 at 5.69 to 5.70 LSB under both settings that
resolve the regeneration, where the old search closed comparator 5 at
4.24 LSB. The old and new searches ran at the same time on a loaded
machine, the old one at a lower priority, so their analysis times compare
only roughly.

3.8 The first converter
-----------------------

One clock cycle of the whole converter (gibfold_analog with the encoder in
d_cosim, about 1,000 transistors) was timed before the run lengths were
fixed. At ss_cold (ss, 1.71 V, -40 C, high resistors and capacitors) a
65 ns transient took 79 s of analysis, 861 time points and 3,584
iterations, so about 12 s a cycle, with five other simulations sharing the
eight cores. At tt a 60 ns transient took 34 s (756 time points), about
5.6 s a cycle, of which the encoder's bridges and d_cosim added about half
against the same circuit without them (22.5 s, 397 time points). Netlist
expansion took 100 s in ngspice's default mode and 3.4 s in the HSPICE
compatibility that the sign-off tool sets.

From these figures the trim search ramps -35 to +35 LSB at 0.4 LSB a
cycle (175 cycles), so that every comparator sees all of its crossings, and
the sine takes 64 samples after 6 cycles of latency and settling, about
260 cycles in one transient. The zc and trim benches use slow ramps with
the clock held low, at about 0.1 LSB/ns.

Under the sign-off settings the first converter runs at tt with mismatch
took about 35 minutes to reach the end of the trim ramp, about 11.7 s a
cycle. The same 60 ns profile run took 78 s of analysis in HSPICE
compatibility and 48 s in ngspice's default mode (3,301 against 2,957
iterations, 13 against 10 ms a matrix load), while expansion took 4 s
against 74 s. The adc bench therefore runs its ngspice with its own
start-up file in the default mode. Gear integration was slower here
(92 s, 1,042 time points).

The first whole CI run in a clean clone took 72 minutes on the eight
cores. The spec check took 4,117 s, and within it each of the six adc runs
took 55 to 62 minutes (ss_cold the longest), with all six and the other
benches running at once. The planted fault re-ran the zc row in 187 s. This
is above the 30 to 45 minutes that CI aims at, and the adc bench is where
time must be saved next: the encoder's bridges double its time points.

4. Power
========

The static supply and reference currents below were counted from the
netlists, with each device's current from one operating point of the whole
converter at tt, 1.8 V and 27 C, no mismatch, CLK held low (a scratch run of
the bias bench's circuit on the working tree). The clock driver and the
latches add their dynamic share, which the adc bench's power_mw includes.

.. list-table::
   :header-rows: 1

   * - Block
     - Count
     - Current
     - Power
   * - Preamplifiers (16 folder, 2 end pair, 2 coarse, 4 replica), two tails each
     - 48 tails of 60.7 uA
     - 2.91 mA
     - 5.25 mW
   * - Folder tails
     - 20 of 129 uA
     - 2.59 mA
     - 4.65 mW
   * - Coarse paths (one pair and four held pairs each)
     - 10 of 129 uA
     - 1.29 mA
     - 2.33 mW
   * - Comparator copy branches (16 fine, 2 coarse)
     - 18 of 81 uA
     - 1.47 mA
     - 2.64 mW
   * - Trim DACs (16 and 2 dummies)
     - 18 x 31 units of 0.67 uA
     - 0.37 mA
     - 0.67 mW
   * - Bias cell (servo, VCAS, VBC and trim lines, reference amplifier)
     - rest of the supply current
     - 1.11 mA
     - 2.00 mW
   * - VREFP (ladder 62.3 uA, preamp reference 65.5 uA)
     - 
     - 0.13 mA
     - 0.20 mW
   * - Total, static
     - 
     - 9.87 mA
     - 17.7 mW

The table was counted before the trim line of section 2.1, attempt 6,
which raised the trim unit at tt to about 0.71 uA and cut MN28's own
branch by a third. The adc bench gave 16.56 and 17.86 mW at tt in the CI
run of commit 1cf7808, with the dynamic share.

The first converter's spread of 3.6 mW between its two tt samples came from
the folder tails (sigma 12 %), which set the folder, coarse path, comparator
and trim currents together. In the CI run of commit 1cf7808 the bias
bench's ten samples gave that sigma as 2.3 % (section 2.2) and spread the
supply current by sigma 0.18 mA (0.3 mW).
The preamplifiers run at half their former current with loads of twice the
resistance, which keeps their gain and offset and saved 5.3 mW. The coarse
paths' held pairs are kept at full size, because the division node's
density sets the coarse path's delay against the fine path's.

5. Crossed corners
==================

The bias loops' and the front end's shortest benches were run once outside CI at the crossings that
the specification's ranges allow, from a configuration that adds four
corners to the locked ones (ss, 1.71 V, 85 C; ff, 1.71 V, -40 C; tt with
high resistors and capacitors; tt with low ones), with `signoff sim` on the
working tree. The table below gives the stability and trim figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Servo margin
     - Reference loop margin
     - Trim span
     - Largest step
     - Least saturation margin
     - Folder tail
   * - ss, 1.71 V, 85 C
     - 93.7 deg
     - 76.1 deg
     - 3.32 LSB
     - 0.294 LSB
     - 106.8 mV
     - 88.3 uA
   * - ff, 1.71 V, -40 C
     - 91.6 deg
     - 74.0 deg
     - 3.14 LSB
     - 0.266 LSB
     - 84.6 mV
     - 204.6 uA
   * - tt, high R and C, 27 C
     - 103.6 deg
     - 74.6 deg
     - 3.21 LSB
     - 0.279 LSB
     - 85.7 mV
     - 135.5 uA
   * - tt, low R and C, 27 C
     - 84.8 deg
     - 76.0 deg
     - 3.35 LSB
     - 0.291 LSB
     - 114.1 mV
     - 117.8 uA

The stability and trim benches met all their rows at these corners. The
stability runs at ss and ff were made with the servo's dominant capacitors
at 28 x 28 um, before they were cut to 24 x 24 um for the start-up row.

These trim figures come from the trim line before section 2.1, attempt 6.
On the new line the trim bench was run again at ff with 1.71 V and at tt
with high and with low resistors and capacitors (commit 44cb396,
`signoff sim -j 4 build/crossed.toml trim --corner
ff_cold_low,tt_passive_high,tt_passive_low`). The bench sets -40, 27 and
85 C itself, and at ss with 1.71 V it repeats the ss_cold runs of CI. The
least span was 3.028 LSB (tt with high R and C, -40 C), the largest step
0.299 LSB (ff with 1.71 V, 85 C) and the least saturation margin 64.7 mV
(tt with high R and C, -40 C), so both trim rows and the headroom row held
there too, with the margins of the locked corners.

The start-up, zc and noise benches were later run once at each of the same
four corners, with one run for each bench and corner, from a scratch copy of
signoff/gibfold.toml with the four corners added::

    signoff sim -j 1 build/crossed.toml zc --corner CORNER --samples 0
    signoff sim -j 1 build/crossed.toml noise --corner CORNER --samples 0
    signoff sim -j 4 build/crossed.toml startup --corner CORNERS

The zc bench ran without mismatch, so its figure is the nominal worst
crossing error. The zc and noise runs used the extracted core. The start-up
bench ran its own four combinations at each corner (-40 and 85 C, 10 ns
and 10 us supply ramps), so the corner's temperature does not enter its
figures. The adc bench was not run at these corners. The table below gives
the figures, with the worst settling and reference start-up times and the
least folder tail over the four combinations.

.. list-table::
   :header-rows: 1

   * - Corner
     - Start-up settling
     - Folder tail, equal references
     - Reference start-up
     - Worst crossing error, nominal
     - Input noise
   * - ss, 1.71 V, 85 C
     - 964.6 ns
     - 22.9 uA
     - 222.3 ns
     - 0.190 LSB
     - 0.047 LSB
   * - ff, 1.71 V, -40 C
     - 779.0 ns
     - 38.7 uA
     - 209.2 ns
     - 0.209 LSB
     - 0.032 LSB
   * - tt, high R and C, 27 C
     - 888.8 ns
     - 27.1 uA
     - 200.9 ns
     - 0.181 LSB
     - 0.038 LSB
   * - tt, low R and C, 27 C
     - 812.3 ns
     - 40.0 uA
     - 194.7 ns
     - 0.215 LSB
     - 0.042 LSB

Every start-up and noise figure meets its row. The nominal crossing
errors are within 0.02 LSB of the 0.195 LSB that zc gives with the
extracted core at tt (section 6), so most of the 0.6 LSB of the
zero_crossing row is still left for mismatch, which was not run here.

The start-up bench first could not run on the extracted core, because it
read the folder tail from the schematic's device XMT1_1 in gibfold_core,
and Magic's extraction names the tail's fingers X0, X1 and so on. Those
runs ended with an ngspice error, and the sign-off tool voided them. The
bench now reads the MSB path's tail (section 1.19), and the start-up
columns of the table above come from a later run on the extracted core
and the trim line of section 2.1, attempt 6 (commit 44cb396, from a
scratch copy of signoff/gibfold.toml with the four corners added). The
start-up bench sets -40 and 85 C itself, so at ss with 1.71 V it repeats
the ss_cold figures of the CI run of commit 1cf7808, and its worst
settling, 964.6 ns, is that of the 10 ns ramp at 85 C.

The noise run at ff and -40 C needed dynamic gmin stepping at each of its
operating points and took about three times as long as at the other
corners, but it converged at the crossing as elsewhere.

6. The drawn core
=================

layout/gibfold_core.tcl draws the four folders and the division array in
Magic, with the kit's transistor generator for each device and explicit
wires. Metal 1 runs vertically (device strips and gate stubs), metal 2
horizontally (tracks) and metal 3 vertically (buses). `make layout` runs
it and writes build/layout/gibfold_core.mag and a GDS for the picture.

The division array has ten rows of 18 units at a 6 um by 20 um pitch. The
first and last rows and the first and last unit of every row are dummies,
with gate, source and drain on the tap strip below them. Folder f's
outputs hold rows f and 7 - f, P in the even columns of one row and in the
odd columns of the other, so each folder output's sixteen units have their
centroid at the array's centre, and the P and N units of one slice sit
side by side. Each unit's source strip lands on one of two folder-output
tracks over its row, and its drain strip on one of twelve output tracks.
The twenty folder pairs with their tails sit in five rows of four to the
left, each tail drawn as six fingers of 10 um. Every row has a p+ tap
strip below it, and a tap ring closes the cell.

The core was checked in its own configuration, signoff/core.toml, with
`signoff run signoff/core.toml` on the working tree before this section was
written. The table gives its figures.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Area
     - 48,466 um^2 (238 um by 204 um)
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no errors
   * - LVS
     - match (340 extracted devices, dummies and fingers merged)
   * - Wiring capacitance, folder outputs
     - 125 to 156 fF (the sheet's estimate was 50 fF)
   * - Wiring capacitance, core outputs
     - 68 to 81 fF (the estimate was 100 fF)
   * - Core alone, worst crossing error, 8 samples at tt
     - 0.148 to 0.244 LSB (0.083 LSB without mismatch)
   * - zc with the extracted core, 8 samples at tt
     - 0.247 to 0.343 LSB (0.195 LSB without mismatch)
   * - adc with the extracted core, 2 samples at tt
     - SNDR 33.77 and 33.87 dB, skew 0.289 and 0.293 ns, 16.93 and 17.79 mW
   * - adc CPU time a run, tt, under the load of other runs
     - 27.4 and 30.2 min (the sine alone 14.8 and 15.7 min)

The zc and adc figures come from `signoff sim` of each bench at tt on the
working tree, with the core extracted in the same run. The folder outputs
carry three times the estimated capacitance, mostly the 30 to 40 fF
between a folder's P and N tracks, which run side by side across two
array rows. This slows the fine path, and the skew at tt rose from about
0.15 ns on the schematic core to 0.29 ns. With the extracted netlist's
1,257 capacitors an adc run at tt took 27.4 and 30.2 CPU-minutes, against
19.4 to 20.8 minutes on the schematic core in the CI run of 48df20a.

The core-alone bench drives its 36 inputs from the
bench with square-law preamps (0.933 V saturated swing, fully switched at
0.388 V of input difference, 1.317 V common mode, as the front end gives
them at tt) through 7.86 kOhm, the preamp load. Its row, core_crossing,
takes the core's share of the crossing budget: sigma = 0.09 LSB from the
folder pairs, tails, balancing pairs and division units, taken at
3.1 sigma, plus the 0.1 LSB systematic share, so at most 0.38 LSB.

The extraction is capacitance only, so the wiring resistance of the
array is not simulated. It was estimated by hand instead. A folder-output
track is 0.3 um of metal 2 (about 0.125 Ohm a square), and its eight units
in a row lie 12 um apart, each carrying about 20 uA towards the bus. The
farthest unit's source then sits about 2.8 mV above the nearest one's,
which moves its current by about 2.8 % at the units' gm/I of about 10 per
volt. The P and N units of a slice sit side by side on matching tracks, so
most of this cancels in the differential current. The part that remains
changes an interpolation weight by about 1 %, which moves a crossing by a
few hundredths of an LSB.

7. The real-number model
========================

model/gibfold_model.sv builds each folded signal from the ladder's tap
levels, square-law folder pairs of one fold range and the (4 - i, i)
division, with folder 3 crossed into folder 0. Each fold segment is moved
so that its crossing lands on the transistors' crossing error, after the
model's own systematic error is taken out. Each comparator adds its trim
DAC's measured current at its code and subtracts its own current offset.
One pole acts on the sixteen folded signals and on the coarse level, and
the skew is a delay on the slower path. rtl/gibfold_encoder.sv is
instantiated as it is.

The model bench takes the parameters from one ngspice process a sample, on
one netlist, in this order:

1. a DC sweep of the input over +-35 LSB in 0.05 LSB steps, for the
   crossings as zc finds them;
2. a DC sweep of the code through behavioural bit sources, for every
   slice's DAC current at all 32 codes;
3. an AC run of slice 0 at transition 34, for the pole;
4. the clock-low skew passes at transition 40, as in the adc bench;
5. a clocked search of all sixteen comparators' trip currents at once: a
   current source across each comparator's inputs, 0 V ammeters at the
   inputs, and ten bisections over +-32 uA, one a cycle, at trtol 1
   (section 3.6).

Failures met while it was built, with their causes and fixes:

- Evaluating the folder equations at every input event took 2 ms a
  sample, so a 65,536-sample ramp ran 134 s. The signals are now tabulated
  at 0.02 LSB at the start (interpolation error under 1e-4 LSB), and the
  ramp takes about 14 s and the sine, at 50 events a period, about 45 s.
  A hundred events a period moved the ideal model's SNDR by 0.01 dB and
  doubled the time. The sine now takes 25 events a period (section 3.5).
- The first sample of the ramp was decided before the skew-delayed input
  reached the fine path, which counted as one falling step. Records now
  start 64 samples early.
- At ss_cold the comparator offsets reached 15 uA against a search reach
  of +-20 uA. The reach is now +-32 uA, with one more bisection.
- At trtol 7 the integrator flipped latches near their trip, which moved
  searched trips by up to 1.12 uA and trim codes by one (section 3.6).
- The planted model fault was first to be the DAC's top bit drawn at half
  its units, on the assumption that codes sit near 16 and trim it out. The
  codes in fact spread from 7 to 25. Bit 3 drawn at half its units was
  kept, because its steps at codes 7/8, 15/16 and 23/24 also lie near mid
  code.

The 48.8 MHz stretch SNDR (26.7 to 28.1 dB) is set by the pole, at 114 to
130 MHz. Without the pole the same model gives 36.75 dB, and without the
skew it stays at 28.0 dB. The pole is measured on the folded current and
applied after the fold, while part of it (the preamplifier's) lies ahead
of the fold in the circuit, so this figure is a pessimistic bound. The
offset search does not repeat to better than 2.2 uA (about 0.28 LSB)
between two runs of the same samples, which moved trim codes by up to 2
and the residual by 0.04 LSB. The DC and AC runs agreed exactly. Those
runs were at trtol 7. At trtol 1 the searched trips lie within 85 nA of a
reference run and the trim codes are the reference's (section 3.6).

8. The encoder's flow
=====================

flow/encoder_flow.py takes the encoder through the stock OpenROAD flow on
sky130_fd_sc_hd with the kit's slow (ss_100C_1v60) and fast (ff_n40C_1v95)
views, a 5 % early and late derate on cells and nets, and a 100 MHz clock
captured on the falling edge. The comparator inputs have input delays of
3 ns max and 0 ns min against the rising edge, which leaves 2 ns of setup
and 5 ns of hold. Port budgets count from the mean clock arrival at the
registers, so the SDC is sourced again after the clock tree is built
(SKIP_CTS_REPAIR_TIMING = 1 with a POST_CTS_TCL hook). The flow clears
SDC_FILE before that step, so the hook reads the constraints under its own
name, ENCODER_SDC. The stock KLayout DRC deck asks for four threads, so the
script runs a copy set to one thread.

The first run missed setup by 0.33 ns at the slow corner. The kit's full
adders (fa_2) in the count of ones cost about 1.1 ns each there, and the
path from the capture registers to the code registers took 9.7 ns, which
resizing after the tree could not recover. With the adder map switched off
(ADDER_MAP_FILE empty), ABC maps the count from plain gates, and the worst
setup slack became 1.04 ns. The design has 229 cells after synthesis and
2,462 um^2 routed at 36 % utilisation.

The reset test asserts rst_n from an unknown level with the comparator
inputs unknown, then with them at 0, releases rst_n between clock edges
and samples the code eight times. A copy of the encoder whose output
register has no reset gave 30 unknown bits, which shows that the test
catches a missing reset.

9. Agreement of the model with the transistors
==============================================

benches/agreement.py reuses the model bench's block deck in one ngspice
process at tt without mismatch. After the clocked offset search, a shell
step fits the model from that run's records, computes the trim codes and
gets the model's trip levels from Icarus. It then sets each slice's code
source with alter lines, zeroes the injection sources and sweeps the input
at DC with CLK low from -34.5 to +33.5 LSB in 0.05 LSB steps (1,361
points). A transistor transition level is where a comparator's
differential input current (core plus trim DAC) crosses that comparator's
measured trip current. The crossing nearest the ideal level within 4 LSB
is taken by linear interpolation, and a cubic through the four neighbouring
points agreed with it to 4e-6 LSB. The 64 levels compared are transitions
0 to 63. The model also gives transition -1, one LSB below full scale,
which is not compared. The search's stop points are deleted before the
trimmed sweep, because they would also halt a DC sweep.

The model and the transistors use the same offset measurement, so the
search's run-to-run spread of about 2 uA cancels, and the figure tests the
model's fold shape between crossings and the trim current's dependence on
level. In its first run at tt (`signoff sim` on the agreement branch, 8.44
CPU-minutes) the largest gap was 0.0049 LSB, at transition 40. The trim
codes moved the transistor levels by up to 0.39 LSB, the model and the
transistors differed by at most 0.011 LSB before trim, and after trim the
transistor levels lay within 0.255 LSB of ideal.

10. Cascode bias of the comparators
===================================

VBC, the gate of the comparators' input cascodes (MOCASP and MOCASN in the
sixteen fine and two coarse comparators), comes from the bias cell: MN9, of
one folder tail's size (W = 60 um, L = 1.3 um, gate on VTAIL, 134 uA at tt),
pulls through the lvt diode MP10 (W = 42.4 um, L = 2 um) from VDD. Each
comparator decouples VBC locally with MDECAP, a pfet_01v8_lvt of W = 240 um,
L = 1 um in 24 fingers, gate on VBC and source, drain and body on VDD. That
is about 1.8 pF a comparator and 32 pF in all, beside the 1 pF MIM capacitor
XC9 in the bias cell, the 36 cascode gates and 197 fF of estimated wire.

10.1 Kickback and the size of the decoupling
--------------------------------------------

In each evaluation the winning side's cascode goes into triode as its copy
node rises toward VDD, and each comparator puts about 40 fC on VBC. With
only XC9, the cascode gates and the wire, VBC rose by 172 to 178 mV in
every evaluation, and rectification in MP10 pulled its value before each
edge 49 to 63 mV below the clock-low level over 14 to 23 cycles.
Eighteen kicks of 40 fC need about 36 pF in all for a rise of 20 mV, so
the MOS capacitor was sized at 240 um^2 a comparator.

The MOS capacitor's gate-to-channel voltage must keep it inverted at every
corner. VBC is lowest at ss_cold (0.47 to 0.53 V), where an nfet with its
gate on VBC and its channel on VSS is not inverted, while VDD - VBC is
MP10's own VSG and so always above an lvt pfet's threshold. The table below
gives the small-signal capacitance of a 10 um x 1 um device at each
corner's clocked VBC before the change (AC at 1 MHz, a scratch deck in
build/vbc/capdev).

.. list-table::
   :header-rows: 1

   * - Corner, VBC
     - nfet_01v8 on VSS
     - nfet_01v8_lvt on VSS
     - pfet_01v8_lvt on VDD
     - pfet_01v8 on VDD
   * - tt, 0.791 V
     - 74.7 fF
     - 75.2 fF
     - 74.8 fF
     - 52.6 fF
   * - ss_cold, 0.466 V
     - 41.6 fF
     - 54.3 fF
     - 76.4 fF
     - 67.1 fF
   * - ff_hot, 1.105 V
     - 79.1 fF
     - 78.5 fF
     - 72.8 fF
     - 40.1 fF

The pfet_01v8_lvt stays within 5 % over the corners and was chosen. L =
1 um keeps the channel's RC well under the kickback's edges.

10.2 Generator current
----------------------

A capacitor to VDD holds VBC near VDD at power-up, and MN9 must then pull it
down by one VSG. With the decoupling and the first generator (MN9 W =
4.9 um, 7 to 16.5 uA; MP10 W = 3.2 um), the start-up bench at ss_cold and
85 C left VBC at 1.271 V 1 us after the 10 ns ramp and at 0.988 V after
the 10 us ramp, against an operating point of 0.828 V (whole converter,
CLK low, build/vbc/op), and still falling at the end of the run. MN9's
7 uA slews about 36 pF at 0.2 V/us, and MP10's transconductance of 32 uS
gives a settling time constant near 1 us. The start-up row did not see it
(963.96 ns), because it meters VBC only through MN9's current. In the
clocked transient at tt the value before each edge was still falling
after 40 cycles (2.2 mV by then).

MN9 and MP10 were therefore scaled by 12.2: MN9 is one folder tail
(W = 60 um), and MP10 is W = 42.4 um, 8 % above the scaled 39.2 um, because
the scaled pair set VBC 16 to 25 mV lower (the narrow devices' thresholds
differ from the wide ones', in operating points of the whole converter
with CLK low, build/vbc/op). VBC with CLK low then moved by +1.1 mV at tt,
-6.7 mV at ss_cold and +8.5 mV at ff_hot (section 10.3). MP10's
transconductance is 446 uS at ss_cold and 85 C, a time constant of about
80 ns on 36 pF. MN9 carries 134 uA at tt and 27 C, and 85.6 to 221.5 uA
over the start-up bench's corners and temperatures (6.8 to 16.5 uA
before). Because the current scales with MN9's width, the bias cell takes
about 0.22 mW more at tt.

The start-up bench now prints VBC's final voltage, the time of its last
exit from a 2 mV band, and its distance from its final value 1 us after
the ramp (vbc_level_v, vbc_level_settle_ns and vbc_level_error_1us_mv).
These figures have no row. The expected range of MN9's current in that
bench is 40 to 300 uA.

10.3 VBC in a clocked transient
-------------------------------

benches/blocks/vbc_kickback.py builds the adc bench's converter deck
(benches/adc.py, converter()) with a constant input at mid-scale, every
comparator at trim code 16, and 40 clock cycles from 60 ns, with `option
trtol=1` for the latches' regeneration. It reads VBC's clock-low value just
before the first edge, its value 0.1 ns before each edge, its rise in each
cycle above that value, and the number of cycles until the value before
the edge stays within 2 mV of the last cycle's. The extracted core of the
sign-off was used (build/vbc/gibfold_core.extracted.spice, copied from a
`signoff sim` run). Each corner took one command::

    python3 benches/blocks/vbc_kickback.py --corner CORNER \
        --core build/vbc/gibfold_core.extracted.spice --out build/vbc/after

The table below gives the figures on the netlists of commit fd57d1f
(before) and on the changed ones (after).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, after
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - Clock-low VBC
     - 0.8477 V
     - 0.8488 V
     - 0.5288 V
     - 0.5221 V
     - 1.1544 V
     - 1.1629 V
   * - Final VBC before an edge
     - 0.7912 V
     - 0.8436 V
     - 0.4661 V
     - 0.5161 V
     - 1.1049 V
     - 1.1586 V
   * - Drift over the warm-up
     - 56.5 mV
     - 5.2 mV
     - 62.7 mV
     - 6.0 mV
     - 49.5 mV
     - 4.3 mV
   * - Largest rise in an evaluation
     - 175.2 mV
     - 15.2 mV
     - 172.0 mV
     - 15.4 mV
     - 177.5 mV
     - 14.9 mV
   * - Cycles until within 2 mV of final
     - 19
     - 6
     - 14
     - 5
     - 23
     - 7

VBC now moves at most 15.4 mV in an evaluation, against 20 mV allowed.
The same runs gave the latch nodes of slice 6 at the end of reset as
43.6 mV with 43.6 uA in the reset device at tt (65.4 mV at 66.4 uA at
ss_cold, 30.8 mV at 31.5 uA at ff_hot), which the comparators' notes now
give in place of 40 mV at 55 uA. The SR latches' load is 51 fF of wire
and a 2.0 fF flip-flop pin on C0 and C15 and 57 fF and a pin on MSB_HI and
MSB_LO, from the analog level's wire estimates.

The adc bench takes its first decision only after VBC has settled: the
search's first read follows seven clocked cycles at the first probe's
level, and the sine's first sample is decided at the eighth edge
(benches/adc.py, VBC_SETTLE_CYCLES). Seven is the worst count of the table
above, at ff_hot.

10.4 Start-up and stability
---------------------------

The start-up and stability benches were run at every corner on the
changed netlists (`signoff sim signoff/gibfold.toml stability startup -j 3
--corner tt,ss_cold,ff_hot --out build/signoff/vbc_final`, extracted core,
other cells from their schematics). Every row was met. The table below
gives the worst figure of each row at each corner over the bench's own
temperatures and ramps, and VBC's settling, which has no row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Start-up settling (startup, at most 1,000 ns)
     - 847.3 ns
     - 964.3 ns
     - 741.5 ns
   * - Folder tail, equal references (startup_late_references, at least 10 uA)
     - 32.2 uA
     - 21.2 uA
     - 40.6 uA
   * - Reference start-up (reference_startup, at most 1,000 ns)
     - 193.35 ns
     - 222.3 ns
     - 185.3 ns
   * - Servo phase margin at the corner (stability)
     - 89.0 deg
     - 80.1 deg
     - 85.0 deg
   * - Reference loop margin at the corner (reference_stability)
     - 67.5 deg
     - 64.6 deg
     - 69.3 deg
   * - Servo margin, -40 and 85 C (stability_temperature)
     - 76.2 deg
     - 80.1 deg
     - 77.5 deg
   * - Reference loop margin, -40 and 85 C (reference_stability_temperature)
     - 65.0 deg
     - 64.6 deg
     - 65.7 deg
   * - VBC's last exit from 2 mV of its final value
     - 877.3 ns
     - 977.5 ns
     - 797.6 ns
   * - VBC's distance from its final value 1 us after the ramp
     - 0.47 mV
     - 1.54 mV
     - 0.22 mV

Against the same start-up runs before the change (commit fd57d1f, the
same command at each corner), settling moved by 1.9 ns or less in every
run (964.55 ns before at ss_cold, 85 C, 10 ns ramp, which still sets the
margin) and the reference start-up by 0.01 ns or less. The folder tail
with equal references fell from 22.9 to 21.2 uA (-7.5 %) at ss_cold,
-40 C, 10 ns ramp, and rose by 1.1 % at tt, -40 C, 10 ns ramp. It is
read 175 ns after the ramp, while the bias is still settling, and the
cause of the change was not traced. Every other start-up figure moved by
less than 1 %. At tt the servo margin went from 89.43 to 89.05 deg and
the reference loop's stayed at 67.50 deg (stability was run before the
change at tt only). VBC's own settling ends within the 1 us window in
every run, with 22 ns to spare at ss_cold, 85 C and the 10 us ramp.

Because VBC's level moved by up to 8.5 mV, the trim bench was run at
ss_cold, where the headroom row is tightest (`signoff sim
signoff/gibfold.toml trim --corner ss_cold -j 3 --out
build/signoff/vbc_trim`). Its rows were met: span 3.027 LSB and
headroom margin 50.9 mV (division units) at -40 C, as in section 2.1, and
largest step 0.290 LSB at 85 C. The comparators' own least margin
was 131.2 mV. The trim bench was not run at tt or ff_hot.

10.5 Failures met
-----------------

1. The first device considered, an nfet with its gate on VBC and its
   channel on VSS, is not inverted at ss_cold, where VBC sits at 0.47 to
   0.53 V (table in section 10.1). The capacitor was taken from VBC to VDD
   with a pfet_01v8_lvt.
2. With the decoupling and the first generator, VBC was still 0.44 V
   above its operating point 1 us after a 10 ns ramp at ss_cold and 85 C,
   while every bias current, and so the start-up row, had settled
   (section 10.2). MN9 and MP10 were scaled by 12.2, and MP10 was widened
   by a further 8 % to keep VBC's level.
