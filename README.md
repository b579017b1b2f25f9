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

The figures below come from one `.ci/run` of commit 5b2f3d7 in a clean
clone (`signoff run signoff/gibfold.toml`), on the schematic: xschem
netlists with estimated wire loads. Nothing is drawn or extracted yet, and
the model does not exist yet. Mismatch samples use the kit's statistical
models with the tool's fixed seeds.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| zero_crossing | <= 0.6 LSB | 0.360 LSB, worst of 8 samples | tt | schematic |
| trim_span | >= 3 LSB | 3.06 to 3.40 LSB | tt, ff_hot, ss_cold at 27 and 85 C | schematic |
| trim_step | <= 0.3 LSB | 0.259 to 0.295 LSB | tt, ff_hot, ss_cold at 27 and 85 C | schematic |
| function_typical | >= 29 dB | 35.86 and 36.36 dB | tt, 2 samples | schematic |
| sndr | >= 29 dB | 33.08 to 36.36 dB | tt, ss_cold, ff_hot, 2 samples each | schematic |
| power | <= 24 mW | 18.79 and 22.38 mW | tt, 2 samples | schematic |
| sndr_typical_stretch | >= 33 dB (stretch) | 35.86 dB | tt, 2 samples | schematic |
| stability | >= 60 deg | 76.2 to 77.6 deg | tt, ss_cold, ff_hot | schematic |
| startup | <= 1000 ns | 306 to 473 ns | every corner, -40 and 85 C, 10 ns and 10 us ramps | schematic |

The same run printed a nominal (no mismatch) crossing error of 0.153 LSB,
and a coarse-to-fine skew of 0.01 to 0.02 ns at tt and ff_hot but 0.66 to
0.71 ns at ss_cold. The trim rows found no crossing for slice 13 at code 31
at ss_cold and -40 C.

Rows still open, with their reasons, are listed in `signoff/pending`.

## Commands

Each command below sets up its own Python environment in build/venv and
needs the tools listed under Tools and the SKY130 PDK under `$PDK_ROOT`.

`make sim` runs the whole converter at the typical corner with no mismatch
(trim search, then a 64-sample sine through the transistors and the encoder
in d_cosim) and prints the trim codes, the SNDR, the power and the sampled
codes. It takes about 20 CPU-minutes.

`make test` builds the netlists and the encoder and runs the Python tests.

The test command, which CI calls, is:

```
bash .ci/run
```

It installs what it needs, runs `make test`, and runs `signoff run` on every
configuration in `signoff/`.

## Tools

The project needs `signoff`, the sign-off command installed on the project's
machines (`signoff help`). Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`. It also needs xschem, ngspice 45 with its XSPICE code
models, Icarus Verilog, GNU make, Python 3 with NumPy and pytest, and the
SKY130 PDK under `$PDK_ROOT`.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and xschemrc |
| spice/ | front end, slice and converter levels above the leaves |
| benches/ | ngspice decks, their post-processing, the converter bench |
| gibfold/ | measurement package: crossings, cyclic decoding, trim fit, SNDR |
| rtl/, tb/ | encoder, its d_cosim wrapper and its Icarus testbench |
| signoff/ | limits, configuration and the pending list |
| tests/ | pytest tests, cases and planted faults |
| doc/ | design review record and design notes |
