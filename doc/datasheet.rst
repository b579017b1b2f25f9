=====================================================
gibfold: 6-bit 100 MS/s folding and interpolating ADC
=====================================================

1. Description
==============

gibfold is a 6-bit, 100 MS/s analog-to-digital converter for the baseband
of a low-IF receiver, on SKY130 with 1.8 V devices. It converts a 1.0 V
differential full scale (1 LSB is 15.625 mV) around a 1.3 V common mode.

A resistor ladder between VREFP and VREFN gives the references of
twenty preamplifiers. Four folders of four alternately connected NMOS
pairs fold the input by four, and 128 identical common-source division
units split and sum their output currents, so sixteen folded currents
1 LSB apart come out of one stage. Sixteen current comparators, each with
a 5-bit trim DAC at its input, give a cyclic code of 32 states. Two latched
comparators on replica paths give the MSB, and the encoder turns both into
the output code with bubble suppression on all sixteen bits. The
preamplifier tails carry a current set by VREFP - VREFN across a resistor
of the loads' kind, and a range servo holds the fold's full-switching
range near 5.8 LSB at every corner.

The folders and the division array (the core) are drawn and extracted.
The other analog blocks are simulated from their schematics with
estimated wire loads, and the encoder is taken through the kit's stock
OpenROAD flow on sky130_fd_sc_hd.

2. Pins
=======

The converter's pins are listed below. TRIM[5k + 4 : 5k] is the trim code
of comparator k, with TRIM[5k] its least significant bit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V supply and ground
   * - INP, INN
     - input
     - differential input, 1.3 V common mode
   * - VREFP, VREFN
     - input
     - references, 1.3 V + 0.265625 V and 1.3 V - 0.265625 V
   * - CLK
     - input
     - 100 MHz sampling clock, 50 % duty
   * - TRIM[79:0]
     - input
     - trim codes of the sixteen fine comparators, static
   * - RST_N
     - input
     - asynchronous reset of the encoder, active low
   * - CODE[5:0]
     - output
     - output code, registered on the falling edge of CLK

3. Operating conditions
=======================

The converter is specified over the conditions below. The corners of
its sign-off combine them as listed in section 4.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.71 V
     - 1.8 V
     - 1.89 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Input common mode
     -
     - 1.3 V
     -
   * - Differential full scale
     -
     - 1.0 V peak to peak
     -
   * - Sampling clock
     -
     - 100 MHz
     -

The code is defined only within full scale. Beyond it the code is not
clipped and can wrap to a code inside the range.

4. Performance
==============

The figures below come from one `.ci/run` of commit a8de94d in a clean
clone (`signoff run signoff/gibfold.toml`), read from its spec/values.csv
by doc/plots/results_table.py. The core (folders and division array) is
the extraction of its layout in every bench that holds it, and the other
analog blocks are simulated from their schematics with estimated wire
loads. Mismatch samples use the kit's statistical models with the tool's
fixed seeds. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-40 C, high resistance and capacitance) and ff_hot (ff, 1.89 V, 85 C,
low resistance and capacitance), and the trim, start-up and stability
benches also run each corner at -40 and 85 C.

4.1 Conversion
--------------

The rows of the converter on transistors are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Runs
     - Corners
     - Source
   * - zero_crossing
     - <= 0.6 LSB
     - 0.2426 to 0.3601 LSB
     - 8
     - tt
     - schematic, extracted core
   * - trim_span
     - >= 3 LSB
     - 3.031 to 3.38 LSB
     - 9
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - trim_step
     - <= 0.3 LSB
     - 0.2606 to 0.294 LSB
     - 9
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - function_typical
     - >= 29 dB
     - 34.64 to 34.98 dB
     - 2
     - tt
     - schematic, extracted core
   * - sndr
     - >= 29 dB
     - 34.64 to 35.85 dB
     - 6
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - power
     - <= 24 mW
     - 16.81 to 18.1 mW
     - 2
     - tt
     - schematic, extracted core
   * - sndr_typical_stretch
     - >= 33 dB (stretch)
     - 34.64 to 34.98 dB
     - 2
     - tt
     - schematic, extracted core
   * - coarse_fine_skew
     - >= -0.4 and <= 0.4 ns
     - 0.278 to 0.355 ns
     - 6
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - trim_search_coverage
     - >= 63
     - 65
     - 6
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - input_noise
     - <= 0.2 LSB
     - 0.02791 to 0.0487 LSB
     - 3
     - tt, ss_cold, ff_hot
     - schematic, extracted core

ngspice's devices are silent in a transient, so each SNDR holds a noise
estimate from .noise (input_noise), added as power. The noiseless SNDR of
the same runs was 34.69 to 35.88 dB.

The trim span is the smaller distance from the untrimmed trip (the mean of
codes 15 and 16) to the trip at code 0 or 31, each trip read on its own
ramp with CLK held low. The step is read from the code-0 ramp with each
code's DAC current added. The least span is 3.031 LSB (slice 0, ss_cold,
-40 C) and the largest step 0.294 LSB (slice 0, ff_hot, 85 C), so both
rows hold with margins of 1 to 2 %. The other slices, run outside CI at
those two corners, give 3.024 LSB (slice 8) and 0.295 LSB at worst. The
trim line holds its unit current at a fixed fraction of a folder tail
(within 0.8 % over the corners and temperatures), while the fold's slope
at the crossings falls against the tail when hot and at ff. The span
therefore grows by about 9 % from -40 to 85 C, and a wider span at the
cold corner would take a larger step at the hot one.

4.2 Bias, loops and headroom
----------------------------

The rows of the bias loops, the start-up and the saturation margins are
listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Runs
     - Corners
     - Source
   * - stability
     - >= 60 deg
     - 80.14 to 89.05 deg
     - 3
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - startup
     - >= 0 and <= 1000 ns
     - 533.4 to 966.5 ns
     - 12
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - startup_late_references
     - >= 10 uA
     - 21.2 to 56.61 uA
     - 12
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - headroom_margin
     - >= 50 mV
     - 50.7 to 130.7 mV
     - 9
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - reference_stability
     - >= 60 deg
     - 64.55 to 69.34 deg
     - 3
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - stability_temperature
     - >= 60 deg
     - 76.22 to 89.31 deg
     - 6
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - reference_stability_temperature
     - >= 60 deg
     - 64.55 to 69.34 deg
     - 6
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - reference_startup
     - >= 0 and <= 1000 ns
     - 176.3 to 222.3 ns
     - 12
     - tt, ss_cold, ff_hot
     - schematic, extracted core
   * - bias_spread_folder_tail
     - sigma/mean <= 0.03
     - 0.02299
     - 1
     - tt
     - schematic, extracted core
   * - bias_spread_preamp_tail
     - sigma/mean <= 0.03
     - 0.01833
     - 1
     - tt
     - schematic, extracted core
   * - bias_spread_trim_line
     - sigma/mean <= 0.03
     - 0.02759
     - 1
     - tt
     - schematic, extracted core

The folder-tail spread (bias_spread_folder_tail) is measured on the MSB
path's tail, which has the core tails' size and gate, over ten fixed-seed
samples. An operating-point sensitivity estimate from the kit's matching
constants puts its sigma near 3.9 %, above the ten samples' 2.3 %, so the
spread of a given die can exceed the row's 3 %. The trim line's current
follows a folder tail's (section 4.1), so its spread
(bias_spread_trim_line) can also exceed 3 %. The start-up row's worst case
is 966.5 ns at ss_cold and 85 C after the 10 ns supply ramp.

4.3 Model and logic
-------------------

The real-number model takes its parameters from block runs of the
transistors at the same corner and sample. Its rows, the agreement of its
transition levels with the transistors' and the encoder's rows are listed
below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Runs
     - Corners
     - Source
   * - model_dnl
     - <= 0.5 LSB
     - 0.2457 to 0.3431 LSB
     - 6
     - tt, ss_cold, ff_hot
     - model
   * - model_missing_codes
     - <= 0
     - 0
     - 6
     - tt, ss_cold, ff_hot
     - model
   * - model_monotonic
     - <= 0
     - 0
     - 6
     - tt, ss_cold, ff_hot
     - model
   * - model_trim_residual
     - <= 0.4 LSB
     - 0.2938 to 0.3227 LSB
     - 6
     - tt, ss_cold, ff_hot
     - model
   * - model_nyquist_stretch
     - >= 30 dB (stretch)
     - 25.61 to 27.22 dB
     - 6
     - tt, ss_cold, ff_hot
     - model
   * - model_agreement
     - <= 0.25 LSB
     - 0.0033 LSB
     - 1
     - tt
     - schematic, extracted core
   * - encoder_bench
     - <= 0
     - 0
     - 1
     - tt
     - logic
   * - encoder_reset
     - <= 0
     - 0
     - 1
     - tt
     - logic
   * - encoder_slack
     - >= 0 ns
     - 0.284 ns
     - 1
     - tt
     - logic
   * - encoder_route
     - <= 0
     - 0
     - 1
     - tt
     - logic

The model takes each transition's crossing from the front end's DC sweep,
so model_agreement does not test its fold and interpolation equations.

The 48.8 MHz SNDR of the model (a stretch row) is set by the folder
bandwidth, which the model applies as one pole after the fold. In the
circuit, part of that pole lies ahead of the fold, so the figure is a
pessimistic bound.

5. Trim
=======

Each fine comparator has a 5-bit binary current DAC at its input, whose
code is set from a trip-level measurement at the same corner and sample.
The measurement takes every slice's differential current from a slow ramp
with CLK held low and each comparator's current offset from a short
clocked search, and fits one current offset to each comparator's four
crossings. The worst threshold errors before and after trim are given
below, from the adc bench (transistors) and the model bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Transistors, untrimmed
     - Transistors, trimmed (predicted)
     - Model, untrimmed
     - Model, trimmed
   * - tt
     - 1
     - 1.654 LSB
     - 0.274 LSB
     - 1.649 LSB
     - 0.295 LSB
   * - tt
     - 2
     - 1.580 LSB
     - 0.298 LSB
     - 1.523 LSB
     - 0.313 LSB
   * - ss_cold
     - 1
     - 1.796 LSB
     - 0.287 LSB
     - 1.799 LSB
     - 0.294 LSB
   * - ss_cold
     - 2
     - 1.586 LSB
     - 0.308 LSB
     - 1.521 LSB
     - 0.323 LSB
   * - ff_hot
     - 1
     - 1.600 LSB
     - 0.299 LSB
     - 1.607 LSB
     - 0.315 LSB
   * - ff_hot
     - 2
     - 1.643 LSB
     - 0.289 LSB
     - 1.541 LSB
     - 0.300 LSB

The transistors' trimmed figure is predicted by the adc bench from the
measured currents and offsets with the fitted codes, and the model's is
the figure of the row model_trim_residual (at most 0.4 LSB).

The trim curve below shows the trip level of slices 0, 2 and 13 against
the code, from the trim bench at tt and 27 C. The dots place each code's
trip by adding its DAC current to the code-0 fold, and the rings are the
trips read on their own ramps at codes 0, 15, 16 and 31.

.. image:: trim_curve.png

6. Curves
=========

The spectrum below is that of the 64-sample coherent sine at 10.9375 MHz
through the transistors and the encoder, at tt (sample 1).

.. image:: spectrum.png

The INL and DNL below come from the model after trim, at tt (sample 1),
from its 65,536-sample ramp.

.. image:: model_transfer.png

7. Layout
=========

The core (four folders with their balancing pairs and tails, and the 128
division units with dummies at the array's edges) is drawn in Magic by
layout/gibfold_core.tcl. Its figures, from signoff/core.toml in the same
CI run, are given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
   * - Area
     - 48,466 um^2 (238 um by 204 um)
   * - DRC (the kit's KLayout deck and Magic's full rules)
     - no errors
   * - LVS (Magic and netgen)
     - match
   * - core_crossing, core alone, 8 samples at tt (at most 0.38 LSB)
     - 0.148 to 0.244 LSB
   * - Planted layout fault (a unit's drain on the neighbouring output)
     - caught by LVS

.. image:: core_layout.png
