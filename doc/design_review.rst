=============================
gibfold design review record
=============================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below was shown with a worked case.
The table gives the case, its severity, the fix taken into the design and the
bench or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input mirror puts the comparator input near 0.6 V at tt
       and 0.43 V at ss_cold, so the division unit below it leaves
       saturation.
     - Serious
     - pfet_01v8_lvt low-voltage cascode mirror in the comparator,
       nfet_01v8 in the folders and the division array, preamplifier load
       drop of 0.5 V or more at ss_cold.
     - trim bench (saturation margin printed at every corner and
       temperature), adc bench at ss_cold
   * - R2
     - Under a constant-gm bias the fold range scales as 1/(mu R), from
       about x0.6 at ss_cold to x1.5 at ff_hot, so the trim loses codes at
       ss_cold and the end crossings split at ff_hot.
     - Serious
     - Range servo in gibfold_bias: a replica preamplifier and folder pair
       at a fixed 2 LSB input set the folder tail. The trim unit is a fixed
       fraction of that tail.
     - trim bench (fold range printed), stability bench at every corner
   * - R3
     - One trim step is two unit currents, not one, and the crossing slope
       differs by interpolation position, so a bench on slice 0 alone can
       pass while slice 2 fails.
     - Serious
     - Step counted as two units. Unit current scaled by position through
       three bias lines. Slices 0, 2 and 13 are measured and the worse is
       printed.
     - trim bench (trim_span, trim_step), model trim residual
   * - R4
     - A square-law fold of +-3 LSB misplaces every i = 1 and i = 3
       crossing by 0.28 LSB, which a current trim cannot remove.
     - Serious
     - Fold range held between 5 and 6 LSB with the folder pairs in strong
       inversion. Folders 0 and 3 take their balancing pairs at transitions
       66 and -2, each driven by its own preamplifier on the ladder's end
       pair.
     - zc bench (nominal crossing error and crossings 1 and 63 printed)
   * - R5
     - An overrange clamp on any disagreement of coarse and fine bits fired
       inside full scale when the fine path lagged.
     - Serious
     - The encoder clamps only fine states 0 to 3 with MSB_HI = 1 (to 63)
       and 28 to 31 with MSB_LO = 0 (to 0).
     - encoder bench cases at codes 22 to 25, 38 to 41 and both overranges,
       adc bench SNDR
   * - R6
     - The coarse comparators led the fine path by about 1.7 ns, more than
       the 8 LSB synchronisation margin at 48.8 MHz.
     - Serious
     - Replica paths (preamplifier, folder pair and division node) ahead of
       the MSB comparators.
     - adc bench (coarse-to-fine skew printed)
   * - R7
     - The plan's runs needed at least 235 CPU-minutes, and one converter
       cycle might take 1 to 4 s.
     - Serious
     - One cycle is timed at ss_cold before run lengths are fixed. The adc
       bench runs six times in all and the circuit faults aim at DC rows.
     - design notes (cycle time), sign-off run times
   * - R8
     - The power table's comparator line was low for a 1:1 mirror.
     - Minor
     - 2:1 mirror and a new total.
     - adc bench (power_mw)
   * - R9
     - The encoder captured on the edge that starts the next decision, with
       a hold margin of about 0.1 ns at ff_hot that d_cosim cannot show.
     - Minor
     - Capture on the falling edge of CLK_BUF, input delays in the SDC.
     - flow bench (worst_slack_ns, hold at the fast corner), row encoder_slack

2. Second review cases
======================

A second reading of the plan raised three more cases. Their handling is
given below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - References that arrive after the supply leave the servo's replica
       balanced, so the servo drives the folder tails to zero and may stay
       there, while a start-up row that measures settling to the final value
       passes at once.
     - Serious
     - A share of the folder tail current comes from the constant-gm core
       and cannot be removed by the servo. The start-up bench applies the
       references last and fails any final current outside its range.
     - startup bench, row startup_late_references
   * - S2
     - The zero-crossing and SNDR rows are required on the extracted core
       but would be judged on the schematic core, so wiring resistance in
       the division array could be missed.
     - Serious
     - The core is drawn (layout/gibfold_core.tcl) and has its layout key
       in signoff/gibfold.toml, so zc, trim, noise, adc and the model
       bench simulate the core extracted in the same run. The extraction
       is capacitance only, so the array's wiring resistance was estimated
       by hand (a few hundredths of an LSB, design notes section 6), and
       the core's own crossing row in signoff/core.toml bounds its share.
     - zc and adc benches, row core_crossing
   * - S3
     - A trim search over one 16 LSB window sees one crossing per
       comparator, while the trim fit needs all four.
     - Serious
     - The trim search ramps over the whole range, -35 to +35 LSB, and
       fits all four crossings of each comparator in one ngspice process.
     - adc bench, row trim_search_coverage

3. Findings on the first converter and the revised plan
=======================================================

The first converter was reviewed after it landed, and the plan revised for
its findings was reviewed once more. The table gives each finding's case,
severity, fix and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - VBC came from the constant-gm current, which falls at ss_cold while
       the mirror current rises, so the comparator's input mirror was
       0.13 V into triode at ss_cold.
     - Serious
     - VBC is fed from a copy of the servo-set folder tail. The input-side
       cascode is removed: at 85 C the pfet_01v8_lvt mirror's VSG (0.35 V
       at ff_hot) cannot hold two saturated devices. The copy side keeps its
       cascode against kickback.
     - trim bench, row headroom_margin
   * - R11
     - VCAS and the LV followers ran from the constant-gm current and in
       weak inversion, which put every folder pair at the edge of
       saturation, and the preamp drop fell to 0.42 V at ss_cold.
     - Serious
     - The VCAS diodes carry a servo-set current at the division units'
       density. Followers at the folder pair's density set LVS at a pair's
       source, and a reference-current drop across RM sets LV 0.3 V above
       it, independent of corner.
     - trim bench, row headroom_margin
   * - R12
     - The SNDR figures held no noise and did not say so.
     - Serious
     - Noise bench (.noise on the front end with its slices, KLU off) at
       every corner, with the res_high_po share printed. The adc bench
       folds the estimate into sndr_db and prints the noiseless figure.
     - noise bench, adc bench
   * - R13
     - No wire loads on the long nets of the SPICE levels, and the skew was
       taken at input nodes that differ between coarse and fine comparators.
     - Serious
     - Estimated wire loads on preamp outputs, ladder taps, bias lines,
       CLK_BUF and comparator outputs. The MSB comparators have the fine
       comparator's input stage and a dummy trim DAC at code 16. Skew is
       taken at the latch inputs.
     - adc bench (skew_ns)
   * - R14
     - The overrange clamp has 4 LSB of margin against skew, not 8.
     - Serious
     - Skew held under 0.4 ns at every corner. Encoder bench cases at codes
       28 to 35 with the coarse bits skewed by up to 4 LSB.
     - adc bench (skew_ns), encoder bench (failures), row encoder_bench
   * - R15
     - The whole-converter bench took an hour a run.
     - Serious
     - Trip levels from a clock-low ramp and a short clocked search without
       the encoder, and the sine in a second process with the encoder. With
       the extracted core, the model and the agreement bench the whole CI
       still exceeds its budget, which stays open as ci_run_time.
     - design notes (CPU minutes of every bench), signoff/pending
   * - R16
     - The bias benches loaded the bias lines with fewer devices than the
       converter has, and the start-up bench did not meter VBC.
     - Minor
     - The stability, start-up and bias benches simulate the whole
       converter with CLK low, so every line carries its own loads. VBC's
       current is metered.
     - stability, startup and bias benches
   * - R17
     - The code behind the adc figures had no tests, and a cut record gave
       figures without complaint.
     - Minor
     - Each reader checks that its record covers its last sampling instant
       and whole window, with known-answer tests.
     - pytest
   * - R18
     - Power was near its limit and its spread between samples was not
       explained.
     - Minor
     - Power re-tabulated from the netlists in the design notes. The spread
       came mostly from the folder tails, whose sigma the bias matching
       brought from 12 % to 3.3 %.
     - adc bench (power_mw)
   * - R19
     - A new user could not run the tests from the README.
     - Minor
     - Two README commands that set up their own Python environment.
     - README
   * - R20
     - Four leaf sheets came from a schematic writer.
     - Minor
     - The writer is removed and the sheets are the sources.
     - repository
   * - R21
     - No fixed preamp drop holds at both ss_cold and ff_hot under a
       constant-gm tail.
     - Serious
     - The preamp tails mirror a reference current set by VREFP - VREFN
       across two load-type resistors, held by a one-stage amplifier, so the
       drop is the reference difference (0.53 V) at every corner. The new
       loop has its own stability and start-up rows.
     - stability bench (reference_stability), startup bench
       (reference_startup)
   * - R22
     - With the input common mode at 1.2 V the end preamp tails were in
       triode at ss_cold.
     - Serious
     - Input common mode 1.3 V. Margins are taken at -31 and +31 LSB and
       at a fold peak.
     - trim bench, row headroom_margin
   * - R23
     - The run-time levers of R15 did not close the budget.
     - Serious
     - The start-up bench's 10 us ramps run at a 10 ns largest step, and
       the model bench's sine and skew passes at fewer forced time points,
       each checked against a reference run. The CI took 53 minutes in
       the run of 1cf7808 against 65 before, still over 45, which stays
       open as ci_run_time.
     - design notes (CPU minutes, cuts), signoff/pending
   * - R24
     - The held balancing pairs are in triode by design.
     - Minor
     - Left out of the headroom row by name.
     - trim bench
   * - R25
     - The preamp count in the plan was wrong.
     - Minor
     - Power re-tabulated from the netlists.
     - design notes
   * - R26
     - The bias currents spread with mismatch (folder tail sigma 12 %).
     - Serious
     - The replica is driven at 4 LSB instead of 2 by four preamps in
       parallel, the replica folder pair has four times the area, and the
       sense mirrors are larger. A bias bench prints the spread. The folder
       tail's sigma is 2.3 % over its ten samples in the CI run of 1cf7808,
       while a sensitivity estimate gives about 3.9 %, kept open as
       bias_spread_estimate.
     - bias bench, rows bias_spread_*

4. Findings on the whole converter
==================================

The whole converter was reviewed after it passed its sign-off, from the
netlists, the layout script and the benches, with short simulations of the
reviewers' own. The table gives each finding's case, severity, fix and the
run that covers it. Findings marked open are not taken into the design yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R27
     - At ngspice's default trtol of 7 and steps up to 5 ns, the
       trapezoidal rule flipped every latch within 1 to 2 LSB of its trip
       in one step longer than twice the latch's 50 to 70 ps time
       constant, so searched trips, trim codes and model offsets moved
       between solver settings.
     - Serious
     - Every deck that clocks a latch runs at trtol = 1, checked against a
       reference run with 10 ps time points through each evaluation and
       reltol 1e-4. comparator_decision_memory is off the pending list.
     - adc, model and agreement benches; reference run in the design
       notes, sections 3.6 and 3.7
   * - R28
     - The search moved the input 3 ns after the edge, so an expansion
       move of 3.2 to 6.4 LSB left up to 0.15 LSB unsettled at the next
       decision.
     - Serious
     - The level is read and moved 2 ns after the edge, which leaves the
       front end 8 ns, and a move of more than 2 LSB is held one more
       cycle. Trips searched after 6 LSB jumps from above and from below
       agree exactly.
     - benches/search_direction.py run in the design notes, section 1.21
   * - R29
     - The kickback of eighteen comparators lifted VBC by 0.12 to 0.15 V in
       every evaluation and pulled its clock-low level down over 16 cycles.
     - Serious
     - A 1.8 pF MOS capacitor from VBC to VDD in every comparator and a
       generator with 12 times the current hold VBC within 15.4 mV in an
       evaluation. The search and the sine decide first after seven
       clocked cycles. The headroom row covers the losing side's copy and
       cascode devices during evaluation.
     - trim bench (headroom_margin), startup and stability benches,
       benches/blocks/vbc_kickback.py in the design notes, section 10
   * - R30
     - The core's tail current returns through thin metal 1 to one VSS
       label.
     - Serious
     - Open, with the core's redraw.
     -
   * - R31
     - Unequal gate tracks spread the folders' delay by 90 ps, and the
       output buses couple unevenly.
     - Serious
     - Open, with the core's redraw.
     -
   * - R32
     - The folder pairs are not drawn to match.
     - Serious
     - Open, with the core's redraw.
     -
   * - R33
     - The core's bench cannot tell its layout from its schematic.
     - Serious
     - Open, with the core's redraw.
     -
   * - R34
     - The agreement row is handed the transistors' own crossings.
     - Serious
     - Open, with the model's rework.
     -
   * - R35
     - The encoder bench passes an unknown code.
     - Serious
     - Open, with the model's rework.
     -
   * - R36
     - `make sim` missed a stop of its search in a fresh clone and failed
       without saying where.
     - Serious
     - `make sim` runs the adc bench through `signoff sim` at tt without
       mismatch, on the extracted core and the tool's header. Every read is
       a forced time point, and a late stop ends the search with its cycle
       and both times.
     - `make sim` run in a fresh clone (README), pytest
   * - R37
     - The model's bandwidth is never checked.
     - Minor
     - Open, with the model's rework.
     -
   * - R38
     - Comments and figures that no run reproduces.
     - Minor
     - The VBC, reset device and SR latch notes of the comparator and bias
       sheets now give measured figures. The model's and the core's figures
       are open with their rework.
     - comparator and bias sheets
   * - R39
     - The copy pair sets most of the comparator's untrimmed offset.
     - Minor
     - No row requires a fix. The search starts each bisection where the
       copy currents cross on the clock-low ramp, which already holds the
       pair's offset. The pair's size is open until the comparator is
       drawn.
     - adc bench (predicted and searched trips printed)
   * - R40
     - The converter wraps beyond full scale.
     - Serious
     - Open, with the overrange comparators.
     -
   * - R41
     - Overrange comparators on the ladder's end pair would leave no
       margin.
     - Serious
     - Open, with the overrange comparators.
     -
