# gibfold

gibfold is a 6-bit, 100 MS/s folding and current-mode interpolating ADC for the
baseband of a low-IF receiver, on SKY130 with 1.8 V devices, at transistor level.
It converts a 1.0 V differential full scale (1 LSB is 15.625 mV) around a 1.3 V
common mode, with VREFP and VREFN at 1.3 V +- 0.265625 V. Clock, reference
voltages and input come from outside.

Four folders of four alternately connected NMOS pairs fold the input by four.
Their output currents are split by identical common-source division units and
summed, so sixteen folded currents 1 LSB apart come out of one stage. Sixteen
current comparators with a 5-bit trim DAC each give a cyclic code, two latched
comparators give the MSB, and a SystemVerilog encoder turns both into the code.
The preamplifier tails carry a current set by VREFP - VREFN across a resistor
of the loads' kind, so their load drop equals the reference difference at
every corner, and a range servo sets the folder tails so that the fold's
full-switching range stays near 5.8 LSB.

The core (folders and division array) is drawn in Magic by a script and
simulated from its extraction. A real-number SystemVerilog model, whose
parameters come from block runs of the transistors at the same corner and
sample, carries the long records (histogram, 48.8 MHz spectrum), and the
encoder goes through the stock OpenROAD flow on sky130_fd_sc_hd.

The code is defined only within the 1.0 V full scale: beyond it, it is not
clipped and can wrap to a code inside the range.

## Block diagram

```
INP,INN ─┬─> 20 preamps ──> core: 4 folders ──> 128 division units ──> 16 folded currents ──> 16 current comparators ─┐
         │        ^                     ^                                      ^ 16 trim DACs (TRIM pins)              │ C[15:0]
VREFP,N ─┼─> ladder, 68 segments      bias: preamp tail reference, range servo                                      v
         └─> 2 replica paths (preamp, pair, division node) ──> 2 MSB comparators ──> MSB_HI, MSB_LO ──> encoder ──> CODE[5:0]
CLK ──> clock driver ──> 18 comparators, encoder
```

## Results

The figures below come from one `.ci/run` of commit a8de94d in a clean
clone, generated from its
`build/signoff/gibfold/spec/values.csv` by `doc/plots/results_table.py
--markdown`. The core (folders and division array) is the extraction of
its layout in every bench that holds it, and the other analog blocks are
schematics with estimated wire loads. Mismatch samples use the kit's
statistical models with the tool's fixed seeds. ngspice's devices are
silent in a transient, so each SNDR holds a noise estimate from .noise,
added as power. The datasheet, doc/datasheet.rst, gives the same run in
more detail.

| Row | Limit | Figure | Runs | Corners | Source |
|---|---|---|---|---|---|
| zero_crossing | <= 0.6 LSB | 0.2426 to 0.3601 LSB | 8 | tt | schematic, extracted core |
| trim_span | >= 3 LSB | 3.031 to 3.38 LSB | 9 | tt, ss_cold, ff_hot | schematic, extracted core |
| trim_step | <= 0.3 LSB | 0.2606 to 0.294 LSB | 9 | tt, ss_cold, ff_hot | schematic, extracted core |
| function_typical | >= 29 dB | 34.64 to 34.98 dB | 2 | tt | schematic, extracted core |
| sndr | >= 29 dB | 34.64 to 35.85 dB | 6 | tt, ss_cold, ff_hot | schematic, extracted core |
| power | <= 24 mW | 16.81 to 18.1 mW | 2 | tt | schematic, extracted core |
| sndr_typical_stretch | >= 33 dB (stretch) | 34.64 to 34.98 dB | 2 | tt | schematic, extracted core |
| stability | >= 60 deg | 80.14 to 89.05 deg | 3 | tt, ss_cold, ff_hot | schematic, extracted core |
| startup | >= 0 and <= 1000 ns | 533.4 to 966.5 ns | 12 | tt, ss_cold, ff_hot | schematic, extracted core |
| model_dnl | <= 0.5 LSB | 0.2457 to 0.3431 LSB | 6 | tt, ss_cold, ff_hot | model |
| model_missing_codes | <= 0 | 0 | 6 | tt, ss_cold, ff_hot | model |
| model_monotonic | <= 0 | 0 | 6 | tt, ss_cold, ff_hot | model |
| model_trim_residual | <= 0.4 LSB | 0.2938 to 0.3227 LSB | 6 | tt, ss_cold, ff_hot | model |
| model_nyquist_stretch | >= 30 dB (stretch) | 25.61 to 27.22 dB | 6 | tt, ss_cold, ff_hot | model |
| model_agreement | <= 0.25 LSB | 0.0033 LSB | 1 | tt | schematic, extracted core |
| encoder_bench | <= 0 | 0 | 1 | tt | logic |
| encoder_reset | <= 0 | 0 | 1 | tt | logic |
| encoder_slack | >= 0 ns | 0.284 ns | 1 | tt | logic |
| encoder_route | <= 0 | 0 | 1 | tt | logic |
| startup_late_references | >= 10 uA | 21.2 to 56.61 uA | 12 | tt, ss_cold, ff_hot | schematic, extracted core |
| coarse_fine_skew | >= -0.4 and <= 0.4 ns | 0.278 to 0.355 ns | 6 | tt, ss_cold, ff_hot | schematic, extracted core |
| trim_search_coverage | >= 63 | 65 | 6 | tt, ss_cold, ff_hot | schematic, extracted core |
| headroom_margin | >= 50 mV | 50.7 to 130.7 mV | 9 | tt, ss_cold, ff_hot | schematic, extracted core |
| reference_stability | >= 60 deg | 64.55 to 69.34 deg | 3 | tt, ss_cold, ff_hot | schematic, extracted core |
| stability_temperature | >= 60 deg | 76.22 to 89.31 deg | 6 | tt, ss_cold, ff_hot | schematic, extracted core |
| reference_stability_temperature | >= 60 deg | 64.55 to 69.34 deg | 6 | tt, ss_cold, ff_hot | schematic, extracted core |
| reference_startup | >= 0 and <= 1000 ns | 176.3 to 222.3 ns | 12 | tt, ss_cold, ff_hot | schematic, extracted core |
| input_noise | <= 0.2 LSB | 0.02791 to 0.0487 LSB | 3 | tt, ss_cold, ff_hot | schematic, extracted core |
| bias_spread_folder_tail | sigma/mean <= 0.03 | 0.02299 | 1 | tt | schematic, extracted core |
| bias_spread_preamp_tail | sigma/mean <= 0.03 | 0.01833 | 1 | tt | schematic, extracted core |
| bias_spread_trim_line | sigma/mean <= 0.03 | 0.02759 | 1 | tt | schematic, extracted core |

The drawn core passed its own configuration, `signoff run
signoff/core.toml`, in the same run: no DRC errors, an LVS match, and a
worst crossing error of the core alone of 0.244 LSB. Both configurations
ended in SIGNOFF PASS. Four planted faults were caught: the preamp load
drawn short (zero_crossing), the trim DAC's bit 3 drawn with half its
units (model_trim_residual), the bubble filter skipping the top comparator
(encoder_bench), and a division unit's drain on the neighbouring output
(LVS of the core). The model's 48.8 MHz stretch row is missed in every
sample. It does not gate the sign-off. Items still open are listed in
`signoff/pending`: the folder tail's spread passes on its ten samples
while a sensitivity estimate puts it near 3.9 %, the trim step is judged
without mismatch, the skew and trim residual rows fail on the fixed-seed
draw of a netlist with more bias devices although neither moves without
mismatch, and the CI's CPU time has not been cut (this run took 23
minutes on a machine about 2.5 times faster than that of the earlier
58-minute run, judged by the adc bench's CPU minutes).

## Commands

Each command below sets up its own Python environment in build/venv and
needs the tools listed under Tools and the SKY130 PDK under `$PDK_ROOT`.

`make sim` runs the whole converter at the typical corner with no mismatch,
as the sign-off runs it: `signoff sim` extracts the core, writes its
typical header and runs the adc bench (trim search, then a 64-sample sine
through the transistors and the encoder in d_cosim). It prints the bench's
figures (threshold errors, SNDR, power, skew), and its whole output (trim codes, predicted and searched
trip levels, sampled codes, CPU minutes) is left in
`build/signoff/gibfold.sim.adc/spec/adc/tt/command.log`. In a fresh clone
of commit ec764dd with an empty HOME, `make sim` took 28 minutes on a
machine that other runs were sharing (25.6 CPU-minutes for the bench) and
printed sndr_db = 34.443 and power_mw = 17.453.

`make test` builds the netlists, the core's layout and the encoder, and runs
the Python tests. It is the project's test command:

```
make test
```

`.ci/run` checks the tools, runs `make test`, and then runs `signoff run` on
every configuration in `signoff/`.

`make plots RUN=build/signoff/gibfold` redraws the datasheet's curves from a
whole sign-off run's folder and the core's picture from its layout.

## Tools

The project needs `signoff`, the sign-off command installed on the project's
machines (`signoff help`). Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. It also needs xschem, ngspice 45 with its XSPICE code
models, Icarus Verilog, Magic, netgen and KLayout for the core's layout,
Yosys and the OpenROAD flow scripts under `$FLOW_HOME` for the encoder,
GNU make, Python 3 with NumPy and pytest (and matplotlib for `make plots`),
and the SKY130 PDK under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and xschemrc |
| spice/ | front end, slice and converter levels above the leaves |
| layout/ | Magic script that draws the core |
| benches/ | ngspice decks, their post-processing, the converter, model, encoder and agreement benches |
| gibfold/ | measurement package: crossings, cyclic decoding, trim fit, SNDR, model parameters |
| model/ | real-number SystemVerilog model |
| rtl/, tb/ | encoder, its d_cosim wrapper and its Icarus testbenches |
| flow/ | the encoder's OpenROAD flow script, configuration and SDC |
| signoff/ | limits, configurations and the pending list |
| tests/ | pytest tests, cases and planted faults |
| doc/ | datasheet, design review record, design notes, plots and their scripts |
