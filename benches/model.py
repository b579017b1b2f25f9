#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py: block runs, then the real-number model's figures
# ---------------------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gibfold import offsets  # noqa: E402
from gibfold.linearity import dnl, falling_steps, missing_codes  # noqa: E402
from gibfold.modelparams import (amplitudes, crossing_table, differential, fold_range, parameter_lines,  # noqa: E402
                                 pole_ns, read_codes, read_columns, read_trips, signal_sign, trim_table)
from gibfold.ramp import whole_ns  # noqa: E402
from gibfold.records import read_table, sample  # noqa: E402
from gibfold.skew import path_delay  # noqa: E402
from gibfold.sndr import sndr_db  # noqa: E402
from gibfold.transitions import COMPARATORS, MSB_HI_TRANSITION, comparator_of, ideal_level  # noqa: E402
from gibfold.trim import crossings_of, fit_trim  # noqa: E402

# ---------------------------------------------------------------------------
# Converter and block runs
# ---------------------------------------------------------------------------

LSB             = 15.625e-3
VCM             = 1.3
PERIOD          = 10e-9
START_CODE      = 16
TRIM_STEP_LSB   = 0.2
TRIM_POLARITY   = -1

SWEEP_LIMIT     = 35.0
SWEEP_STEP      = 0.05
SEARCH_LEVEL    = 0.5
BANDWIDTH_SLICE = 0
BANDWIDTH_LEVEL = ideal_level(34)
INJECTION_REACH = 16e-6
READ_DELAY      = 3e-9
CURRENT_LEAD    = 0.5e-9
MAX_STEP        = 2e-9

# Skew passes through transition 40 at the slew of the adc bench's sine there
SINE_FREQUENCY  = 7 / 64 / PERIOD
SINE_AMPLITUDE  = 0.5 * 10 ** (-1 / 20) / LSB
SKEW_LEVEL      = ideal_level(MSB_HI_TRANSITION)
SKEW_SPAN       = 4.0
SKEW_RATE       = 2 * np.pi * SINE_FREQUENCY * np.sqrt(SINE_AMPLITUDE ** 2 - SKEW_LEVEL ** 2)
SKEW_STEP       = 200e-12
SKEW_SETTLE     = 6e-9
MOVE_RATE       = 2e9
HOLD            = 10e-9
SKEW_SLICE      = comparator_of(MSB_HI_TRANSITION)

# Model runs
SINE_CYCLES     = 3997
SINE_SAMPLES    = 8192
RAMP_SAMPLES    = 65536

CELLS = ["gibfold_ladder", "gibfold_bias", "gibfold_preamp", "gibfold_core", "gibfold_msb_path",
         "gibfold_trimdac", "gibfold_comparator", "gibfold_msb_comparator", "gibfold_clock_driver"]
MODEL_SOURCES = [ROOT / "model" / "gibfold_model_runs.sv", ROOT / "model" / "gibfold_model.sv",
                 ROOT / "rtl" / "gibfold_encoder.sv"]

# Trim line of each interpolation position k mod 4, as in gibfold_analog
TRIM_LINE       = ["vbt0", "vbt1", "vbt2", "vbt1"]

# Encoder pin loads, sky130_fd_sc_hd__dfrtn_1: 18 capture and 6 output flip-flops
D_PIN_F         = 2.0e-15
CLOCK_PIN_F     = 1.8e-15
FLIP_FLOPS      = 24

CORE            = [f"va{k}{side}#branch" for k in range(COMPARATORS) for side in "pn"]
TOTAL           = [f"vi{k}{side}#branch" for k in range(COMPARATORS) for side in "pn"]
BITS            = [f"c{k}" for k in range(COMPARATORS)]
LATCHES         = [f"xcomp{SKEW_SLICE}.latchp", f"xcomp{SKEW_SLICE}.latchn", "xmsbhi.latchp", "xmsbhi.latchn"]


# ---------------------------------------------------------------------------
# Input plan of the transient: skew passes with CLK low, then the search level
# ---------------------------------------------------------------------------

def ramp_plan():
    knots, windows = [(0.0, SEARCH_LEVEL), (2 * HOLD, SEARCH_LEVEL)], {}

    def go(level, rate, name=None, step=None):
        time, last = knots[-1]
        arrive = time + abs(level - last) / rate
        if step:
            # Knots every step force time points through the pass and the delay after it
            for moment in np.arange(time + step, arrive + SKEW_SETTLE, step):
                if abs(moment - arrive) > step / 4:
                    knots.append((moment, last + (level - last) * min((moment - time) / (arrive - time), 1)))
        knots.append((arrive, level))
        knots.append((arrive + HOLD, level))
        knots.sort()
        if name:
            windows[name] = (time, arrive + HOLD)

    go(SKEW_LEVEL - SKEW_SPAN, MOVE_RATE)
    go(SKEW_LEVEL + SKEW_SPAN, SKEW_RATE, name="skew_up", step=SKEW_STEP)
    go(SKEW_LEVEL - SKEW_SPAN, SKEW_RATE, name="skew_down", step=SKEW_STEP)
    go(SEARCH_LEVEL, MOVE_RATE)
    return knots, windows


KNOTS, WINDOWS  = ramp_plan()
RAMP_END        = whole_ns(KNOTS[-1][0], later_ns=1)
FIRST_EDGE      = RAMP_END + 10e-9
SEARCH_END      = FIRST_EDGE + (offsets.cycles() + 1) * PERIOD


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def wire_loads(path, nodes):
    """Wire-load capacitors of a SPICE level with its port names mapped to this deck's nets."""
    pattern = re.compile(r"^(cw\w+)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
    lines = []
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line)
        if match:
            name, plus, minus, value = match.groups()
            lines.append(f"{name} {nodes.get(plus.upper(), plus)} {nodes.get(minus.upper(), minus)} {value}")
    if not lines:
        raise ValueError(f"{path} holds no wire loads")
    return lines


def slice_lines(k, own_code=False):
    line = TRIM_LINE[k % 4]
    nodes = {"VBT": line, "VBC": "vbc", "INP": f"s{k}p", "INN": f"s{k}n", "VSS": "0"}
    loads = [f"{text.split()[0]}_{k} {' '.join(text.split()[1:])}"
             for text in wire_loads(ROOT / "spice" / "gibfold_slice.spice", nodes)]
    bits = " ".join(f"bit{b}_{k}" if own_code else f"bit{b}" for b in range(5))
    return [
        f"va{k}p n{k}p o{k}p 0",
        f"va{k}n n{k}n o{k}n 0",
        f"xtrim{k} vdd 0 {bits} n{k}p n{k}n {line} gibfold_trimdac",
        f"iinj{k} n{k}p n{k}n dc 0",
        f"vi{k}p s{k}p n{k}p 0",
        f"vi{k}n s{k}n n{k}n 0",
        f"xcomp{k} vdd 0 s{k}p s{k}n clk_buf c{k} cb{k} vbc gibfold_comparator",
        *loads,
    ]


def analog_loads():
    nodes = {"CLK_BUF": "clk_buf", "VSS": "0", "MSB_HI": "msb_hi", "MSB_LO": "msb_lo",
             **{f"C{k}": f"c{k}" for k in range(COMPARATORS)}}
    return wire_loads(ROOT / "spice" / "gibfold_analog.spice", nodes)


def pwl(knots, scale):
    return "PWL(" + " ".join(f"{time:.6g} {level * scale:.6g}" for time, level in knots) + ")"


def code_bits(vdd, code, suffix=""):
    return [f"bbit{b}{suffix} bit{b}{suffix} 0 v = {vdd} * (floor(({code} + 0.5) / {2 ** b}) "
            f"- 2 * floor(({code} + 0.5) / {2 ** (b + 1)}))" for b in range(5)]


def block_deck(folder, header, netlist, vdd, own_codes=False, after=()):
    """The block runs' deck. With own_codes, slice k's code is v(code) + v(code{k}), so that
    vcode{k} can move one slice; the lines in `after` run at the end of the control block."""
    outputs = " ".join(f"o{k}p o{k}n" for k in range(COMPARATORS))
    bits = code_bits(vdd, "v(code)")
    if own_codes:
        for k in range(COMPARATORS):
            bits += [f"vcode{k} code{k} 0 dc 0", *code_bits(vdd, f"v(code) + v(code{k})", f"_{k}")]
    search = f"shell {sys.executable} {Path(__file__).resolve()} --search {folder}"
    reads = "\n".join(f"  let b{k} = c{k}[last]" for k in range(COMPARATORS))
    echo = " ".join(f"$&b{k}" for k in range(COMPARATORS))
    lines = [
        "model: block runs of one mismatch sample for the real-number model",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "gibfold_frontend.spice"}"',
        "",
        "* Supply, references and clock",
        f"vdd vdd_source 0 {vdd}",
        "rdd vdd_source vdd 0.1",
        f"vrefp refp_source 0 {VCM + 17 * LSB}",
        f"vrefn refn_source 0 {VCM - 17 * LSB}",
        "rrefp refp_source vrefp 10",
        "rrefn refn_source vrefn 10",
        f"vclk clk_source 0 PULSE(0 {vdd} {FIRST_EDGE - 50e-12:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        "rclk clk_source clk 50",
        "",
        "* Balanced input, 50 ohm each side: DC sweeps, AC and the transient's plan",
        f"vlevel level 0 dc 0 ac 1 {pwl(KNOTS, LSB)}",
        f"vcmp inp_cm 0 {VCM}",
        "einp inp_source inp_cm level 0 0.5",
        "rinp inp_source inp 50",
        f"vcmn inn_cm 0 {VCM}",
        "einn inn_source inn_cm level 0 -0.5",
        "rinn inn_source inn 50",
        "",
        "* Trim code of every slice, from one swept level",
        f"vcode code 0 dc {START_CODE}",
        *bits,
        "",
        "* Front end and clock driver",
        f"xfront vdd 0 inp inn vrefp vrefn {outputs} hip hin lop lon vbt0 vbt1 vbt2 vbc gibfold_frontend",
        "xclock vdd 0 clk clk_buf gibfold_clock_driver",
        "",
        "* Slices: core ammeter, trim DAC, injection, comparator ammeter, comparator",
        *(line for k in range(COMPARATORS) for line in slice_lines(k, own_codes)),
        "",
        "* Coarse comparators with their dummy DACs at mid code",
        "xmsbhi vdd 0 hip hin clk_buf msb_hi vbc gibfold_msb_comparator",
        "xmsblo vdd 0 lop lon clk_buf msb_lo vbc gibfold_msb_comparator",
        "xdummyhi vdd 0 0 0 0 0 vdd hip hin vbt0 gibfold_trimdac",
        "xdummylo vdd 0 0 0 0 0 vdd lop lon vbt0 gibfold_trimdac",
        "",
        "* Wire loads of gibfold_analog, and the encoder's pins",
        *analog_loads(),
        *(f"cload{k} c{k} 0 {D_PIN_F:.3g}" for k in range(COMPARATORS)),
        f"cloadhi msb_hi 0 {D_PIN_F:.3g}",
        f"cloadlo msb_lo 0 {D_PIN_F:.3g}",
        f"cloadclk clk_buf 0 {FLIP_FLOPS * CLOCK_PIN_F:.3g}",
        "",
        "* Gear integration: the trapezoidal rule rings from point to point on the ammeter currents",
        ".option method=gear",
        "",
        "* trtol 1: at the default of 7 the steps grew past the latches' time constant during",
        "* regeneration, and the integrator itself flipped latches near their trip",
        ".option trtol=1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "option klu",
        "",
        "* Fold: the input swept with every slice at the start code",
        f"save {' '.join(CORE)}",
        f"dc vlevel {-SWEEP_LIMIT * LSB:.9g} {SWEEP_LIMIT * LSB:.9g} {SWEEP_STEP * LSB:.9g}",
        f"wrdata sweep.txt {' '.join(CORE)}",
        "",
        "* Trim DACs: every code at the search level",
        f"alter vlevel dc = {SEARCH_LEVEL * LSB:.9g}",
        f"save {' '.join(CORE)} {' '.join(TOTAL)}",
        "dc vcode 0 31 1",
        f"wrdata codes.txt {' '.join(CORE)} {' '.join(TOTAL)}",
        "",
        f"* Bandwidth: slice {BANDWIDTH_SLICE} at a crossing",
        f"alter vlevel dc = {BANDWIDTH_LEVEL * LSB:.9g}",
        f"save vi{BANDWIDTH_SLICE}p#branch vi{BANDWIDTH_SLICE}n#branch",
        "ac dec 20 1e6 2e10",
        f"let gain = mag(vi{BANDWIDTH_SLICE}p#branch - vi{BANDWIDTH_SLICE}n#branch)",
        "wrdata bandwidth.txt gain",
        "",
        "* Skew passes with CLK low, then the clocked offset search, one step a cycle",
        f"alter vlevel dc = {SEARCH_LEVEL * LSB:.9g}",
        f"save inp inn {' '.join(LATCHES)} {' '.join(TOTAL)} {' '.join(BITS)}",
        f"stop when time = {RAMP_END:.6g}",
        f"tran 20p {SEARCH_END:.6g} 0 {MAX_STEP:.6g}",
        f"wrdata ramp.txt inp inn {' '.join(LATCHES)}",
        search,
        "source search.cmd",
        # The loop sets each stop itself: ngspice ignores a stop that a sourced script sets.
        "let cycle = 0",
        f"while cycle < {offsets.cycles() + 1}",
        "  if searching = 0",
        "    break",
        "  end",
        "  stop when time = $&tnext",
        "  resume",
        "  let last = length(time) - 1",
        "  let now = time[last]",
        reads,
        f"  echo $&now {echo} > decision.txt",
        "  " + search,
        "  source search.cmd",
        "  let cycle = cycle + 1",
        "end",
        f"wrdata search.txt {' '.join(TOTAL)} {' '.join(BITS)}",
        *after,
        "rusage time totiter accept",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Offset search, one step a cycle, run by ngspice
# ---------------------------------------------------------------------------

def read_decision(path, when, vdd):
    fields = Path(path).read_text().split()
    if len(fields) != 1 + COMPARATORS:
        raise ValueError(f"{path}: expected the time and {COMPARATORS} bits, got {len(fields)} fields")
    values = np.array(fields, dtype=float)
    if abs(values[0] - when) > 50e-12:
        raise ValueError(f"{path}: decision read at {values[0]:.6g} s, expected {when:.6g} s")
    bits = values[1:]
    if np.any((bits > 0.2 * vdd) & (bits < 0.8 * vdd)):
        raise ValueError(f"{path}: comparator outputs between logic levels: {bits}")
    return (bits > vdd / 2).astype(int)


def search_level_currents(folder):
    """Input current (A) of every comparator at the search level and the start code, from the code sweep."""
    codes, data = read_columns(folder / "codes.txt", CORE + TOTAL, "v-sweep")
    total = differential(data[:, len(CORE):])
    return total[int(np.argmin(np.abs(codes - START_CODE)))]


def search_step(folder, vdd):
    state_path = folder / "search.json"
    if state_path.exists():
        state = json.loads(state_path.read_text())
        cycle = len(state["log"])
        offsets.record(state, read_decision(folder / "decision.txt", edge(cycle) + READ_DELAY, vdd))
    else:
        # The injection sits across the inputs, so it moves the difference by twice its value.
        # Every comparator is searched with the folded currents' sign from the fold sweep.
        volts, core = read_columns(folder / "sweep.txt", CORE, "v-sweep")
        sign = signal_sign(volts / LSB, differential(core))
        state = offsets.start((-search_level_currents(folder) / 2).tolist(), INJECTION_REACH, [sign] * COMPARATORS)

    probe = offsets.next_probe(state)
    state_path.write_text(json.dumps(state))
    if probe is None:
        commands = ["let searching = 0"]
    else:
        cycle = len(state["log"])
        commands = [f"alter iinj{k} dc = {value:.6e}" for k, value in enumerate(probe)]
        commands += ["let searching = 1", f"let tnext = {edge(cycle) + READ_DELAY:.12g}"]
    (folder / "search.cmd").write_text("*ng_script\n" + "\n".join(commands) + "\n")


def comparator_offsets(folder, vdd):
    """Trip current (A) and polarity of every comparator, checked against the run's record."""
    state = json.loads((folder / "search.json").read_text())
    log = state["log"]
    if state["pending"] is not None or len(log) < offsets.cycles():
        raise ValueError(f"the search stopped after {len(log)} of {offsets.cycles()} cycles")
    # The record ends at the last read, so the bits are checked just before it
    reads = edge(np.arange(len(log))) + READ_DELAY - 50e-12
    before = edge(np.arange(len(log))) - CURRENT_LEAD
    time, data = read_table(folder / "search.txt", TOTAL + BITS, stop=reads[-1])
    bits = sample(time, data[:, len(TOTAL):], reads) > vdd / 2
    for cycle, (_, logged) in enumerate(log):
        if list(bits[cycle].astype(int)) != logged:
            raise ValueError(f"cycle {cycle}: the search logged bits {logged}, the record holds {bits[cycle].astype(int)}")
    currents = differential(sample(time, data[:, :len(TOTAL)], before))
    return offsets.thresholds(state, currents)


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

def skew_ns(folder):
    """Fine (slice 6) less coarse (MSB_HI) latch delay at transition 40."""
    time, data = read_table(folder / "ramp.txt", ["inp", "inn", *LATCHES], start=0.0, stop=RAMP_END)
    level = (data[:, 0] - data[:, 1]) / LSB
    fine = path_delay(time, level, SKEW_LEVEL, data[:, 2] - data[:, 3], WINDOWS["skew_up"], WINDOWS["skew_down"])
    coarse = path_delay(time, level, SKEW_LEVEL, data[:, 4] - data[:, 5], WINDOWS["skew_up"], WINDOWS["skew_down"])
    return (fine - coarse) * 1e9


def model_parameters(folder, vdd):
    """The model's parameter lines and a summary of the block runs."""
    volts, core = read_columns(folder / "sweep.txt", CORE, "v-sweep")
    levels, core = volts / LSB, differential(core)
    sign = signal_sign(levels, core)
    errors = crossing_table(levels, core)

    codes, data = read_columns(folder / "codes.txt", CORE + TOTAL, "v-sweep")
    trims = trim_table(codes, differential(data[:, len(CORE):]), differential(data[:, :len(CORE)]))

    frequency, gain = read_columns(folder / "bandwidth.txt", ["gain"], "frequency")
    pole = pole_ns(frequency, gain[:, 0])

    trips, _ = comparator_offsets(folder, vdd)

    skew = skew_ns(folder)
    fold = fold_range(levels, core, sign)
    swing = amplitudes(levels, core)
    lines = parameter_lines(VCM + 17 * LSB, VCM - 17 * LSB, fold, pole, skew,
                            [value * 1e6 for value in swing], errors,
                            sign * trims * 1e6, [sign * value * 1e6 for value in trips])
    summary = {"crossing_error_max_lsb": max(abs(errors[j]) for j in errors if j >= 1),
               "fold_range_lsb": fold, "pole_ns": pole, "skew_ns": skew,
               "offset_max_ua": max(abs(value) for value in trips) * 1e6}
    return lines, summary


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

def run_model(folder, binary, params, codes, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    arguments = [f"+model_params={params}", f"+trim_codes={folder / 'codes.txt'}"]
    arguments += [f"+{name}={folder / (name + '.txt')}" for name in outputs]
    with open(folder / "vvp.log", "w") as log:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "vvp.log").read_text(errors="replace")
    if done.returncode != 0 or "gibfold_model_runs: done" not in text:
        sys.exit(f"model: the model run in {folder} failed (exit {done.returncode}); see {folder / 'vvp.log'}")


def threshold_errors(trips):
    return {j: level - ideal_level(j) for j, level in trips.items()}


def trim_codes(errors):
    codes = []
    for k in range(COMPARATORS):
        code, _ = fit_trim({j: errors[j] for j in crossings_of(k)}, k, START_CODE, TRIM_STEP_LSB, TRIM_POLARITY)
        codes.append(code)
    return codes


def worst(errors):
    return max(abs(errors[j]) for j in errors if j >= 1)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def prepare(folder):
    """Header and netlist from sign-off, or the typical corner when run by hand."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        header.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                          ".temp 27\n.param vdd=1.8\n")
    if not netlist:
        netlist = folder / "cells.spice"
        netlist.write_text("".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in CELLS))
    return Path(header).resolve(), Path(netlist).resolve()


def simulate(folder, deck, required):
    """One ngspice process in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    (folder / "deck.sp").write_text(deck)
    # ngspice's default mode, not the HSPICE compatibility of the sign-off's decks,
    # in which every DC sweep point of the front end needed gmin stepping
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = (folder / "ngspice.log").read_text(errors="replace")
    lost = [name for name in required if not (folder / name).exists()]
    if done.returncode != 0 or "Error" in text or lost:
        sys.exit(f"model: the simulation in {folder} failed (exit {done.returncode}, missing {lost}); "
                 f"see {folder / 'ngspice.log'}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--search", type=Path, help="take one step of the offset search in this folder")
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.search:
        search_step(args.search, vdd)
        return

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = prepare(folder)

    # Block runs, one ngspice process on one netlist
    blocks = folder / "blocks"
    simulate(blocks, block_deck(blocks, header, netlist, vdd),
             ["sweep.txt", "codes.txt", "bandwidth.txt", "ramp.txt", "search.txt", "search.json"])
    cpu_blocks = cpu_seconds()
    try:
        lines, summary = model_parameters(blocks, vdd)
    except (OSError, ValueError) as error:
        sys.exit(f"model: the block runs gave no parameters: {error}")
    params = folder / "model.params"
    params.write_text("\n".join(lines) + "\n")

    # Model: trip points at the start code, trim codes from them, then every run
    binary = folder / "gibfold_model_runs.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "gibfold_model_runs", "-o", str(binary),
                            *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if built.returncode != 0:
        sys.exit(f"model: iverilog failed:\n{built.stdout}{built.stderr}")
    untrimmed_run, trimmed_run = folder / "untrimmed", folder / "trimmed"
    run_model(untrimmed_run, binary, params, [START_CODE] * COMPARATORS, ["trips"])
    try:
        untrimmed = threshold_errors(read_trips(untrimmed_run / "trips.txt"))
        codes = trim_codes(untrimmed)
    except (OSError, ValueError) as error:
        sys.exit(f"model: no trim codes from the untrimmed trip points: {error}")
    run_model(trimmed_run, binary, params, codes, ["trips", "ramp", "sine"])
    try:
        trimmed = threshold_errors(read_trips(trimmed_run / "trips.txt"))
        ramp = read_codes(trimmed_run / "ramp.txt", RAMP_SAMPLES)
        sine = read_codes(trimmed_run / "sine.txt", SINE_SAMPLES)
        figures = {
            "dnl_max_lsb": float(np.max(np.abs(dnl(ramp)))),
            "missing_codes": len(missing_codes(ramp)),
            "nonmonotonic_steps": falling_steps(ramp),
            "residual_max_lsb": worst(trimmed),
            "residual_untrimmed_max_lsb": worst(untrimmed),
            "sndr_48m_db": sndr_db(sine, SINE_CYCLES, SINE_SAMPLES),
        }
    except (OSError, ValueError) as error:
        sys.exit(f"model: the model's records are unusable: {error}")
    cpu_total = cpu_seconds()

    print("trim codes: " + " ".join(map(str, codes)))
    for name, value in summary.items():
        print(f"{name} = {value:.4f}")
    print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.4f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"nonmonotonic_steps = {figures['nonmonotonic_steps']}")
    print(f"residual_untrimmed_max_lsb = {figures['residual_untrimmed_max_lsb']:.4f}")
    print(f"residual_max_lsb = {figures['residual_max_lsb']:.4f}")
    print(f"sndr_48m_db = {figures['sndr_48m_db']:.3f}")
    print(f"CPU minutes: block runs {cpu_blocks / 60:.2f}, model {(cpu_total - cpu_blocks) / 60:.2f}, "
          f"total {cpu_total / 60:.2f}")


if __name__ == "__main__":
    main()
