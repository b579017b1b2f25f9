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

## Block diagram

```
INP,INN ─┬─> 20 preamps ──> core: 4 folders ──> 128 division units ──> 16 folded currents ──> 16 current comparators ─┐
         │        ^                     ^                                      ^ 16 trim DACs (TRIM pins)              │ C[15:0]
VREFP,N ─┼─> ladder, 68 segments      bias: preamp tail reference, range servo                                      v
         └─> 2 replica paths (preamp, pair, division node) ──> 2 MSB comparators ──> MSB_HI, MSB_LO ──> encoder ──> CODE[5:0]
CLK ──> clock driver ──> 18 comparators, encoder
```

## Results

The figures below come from one `.ci/run` of commit 48df20a in a clean
clone (`signoff run signoff/gibfold.toml`, 29 minutes on eight cores), on
the schematic: xschem netlists with estimated wire loads. Nothing is drawn
or extracted yet, and the model does not exist yet. Mismatch samples use
the kit's statistical models with the tool's fixed seeds. ngspice's devices
are silent in a transient, so each SNDR holds a noise estimate from .noise
(0.028 to 0.051 LSB rms), added as power.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| zero_crossing | <= 0.6 LSB | 0.160 to 0.337 LSB, 8 samples | tt | schematic |
| trim_span | >= 3 LSB | 2.94 to 3.59 LSB, missed at ss_cold and -40 C | every corner, -40, 27 and 85 C | schematic |
| trim_step | <= 0.3 LSB | 0.249 to 0.326 LSB, missed at tt and ff_hot, 85 C | every corner, -40, 27 and 85 C | schematic |
| function_typical | >= 29 dB | 33.38 and 34.87 dB | tt, 2 samples | schematic |
| sndr | >= 29 dB | 31.40 to 36.09 dB | every corner, 2 samples each | schematic |
| power | <= 24 mW | 17.82 and 16.99 mW | tt, 2 samples | schematic |
| sndr_typical_stretch | >= 33 dB (stretch) | 33.38 and 34.87 dB | tt, 2 samples | schematic |
| stability | >= 60 deg | 80.7 to 90.0 deg | every corner | schematic |
| startup | <= 1000 ns | 522 to 857 ns | every corner, -40 and 85 C, 10 ns and 10 us ramps | schematic |
| headroom_margin | >= 50 mV | 50.0 to 130.1 mV | every corner, -40, 27 and 85 C | schematic |
| coarse_fine_skew | within +-0.4 ns | 0.151 to 0.193 ns | every corner, 2 samples each | schematic |
| reference_stability | >= 60 deg | 64.5 to 69.3 deg | every corner, also at -40 and 85 C | schematic |
| stability_temperature | >= 60 deg | 76.7 to 89.9 deg | every corner, -40 and 85 C | schematic |
| reference_startup | <= 1000 ns | 176 to 215 ns | as startup | schematic |
| startup_late_references | >= 10 uA | 23.0 to 56.2 uA | as startup | schematic |
| bias_spread_folder_tail | sigma <= 3 % | 3.34 %, missed | tt, 10 samples | schematic |
| bias_spread_preamp_tail | sigma <= 3 % | 1.74 % | tt, 10 samples | schematic |
| bias_spread_trim_line | sigma <= 3 % | 2.71 % | tt, 10 samples | schematic |
| input_noise | <= 0.2 LSB | 0.029 to 0.051 LSB | every corner | schematic, .noise estimate |
| trim_search_coverage | >= 63 | 65 | every corner, 2 samples each | schematic |

The same run printed untrimmed worst threshold errors of 1.48 to 1.89 LSB
and predicted trimmed ones of 0.24 to 0.31 LSB, and noiseless SNDR of 31.4
to 36.1 dB. The planted division-unit fault was caught by zero_crossing
(0.76 to 1.00 LSB). Rows still open, with their reasons, are listed in
`signoff/pending`.

## Commands

Each command below sets up its own Python environment in build/venv and
needs the tools listed under Tools and the SKY130 PDK under `$PDK_ROOT`.

`make sim` runs the whole converter at the typical corner with no mismatch
(trim search, then a 64-sample sine through the transistors and the encoder
in d_cosim) and prints the trim codes, the SNDR, the power and the sampled
codes. It takes about 20 CPU-minutes.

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
