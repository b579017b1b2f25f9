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
     - encoder flow (not built yet)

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
     - Both rows stay open in signoff/pending as extracted-core items until
       the zc and adc benches simulate the core extracted in the same run.
     - signoff/pending
   * - S3
     - A trim search over one 16 LSB window sees one crossing per
       comparator, while the trim fit needs all four.
     - Serious
     - The trim search ramps over the whole range, -35 to +35 LSB, and
       fits all four crossings of each comparator in one ngspice process.
     - adc bench, row trim_search_coverage
