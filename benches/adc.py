#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# adc.py: trim search and coherent sine through the whole converter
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
from gibfold import search  # noqa: E402
from gibfold.power import window_power  # noqa: E402
from gibfold.ramp import crossing_level, curve_value, mean_curves, trip_levels, whole_ns  # noqa: E402
from gibfold.records import read_table, sample  # noqa: E402
from gibfold.skew import path_delay  # noqa: E402
from gibfold.noise import noise_figures, sndr_with_noise  # noqa: E402
from gibfold.sndr import sndr_db  # noqa: E402
from gibfold.transitions import COMPARATORS, MSB_HI_TRANSITION, comparator_of, fold_index, ideal_level  # noqa: E402
from gibfold.trim import crossings_of, fit_trim  # noqa: E402
from gibfold.vcd import read_vcd, word_at  # noqa: E402

# ---------------------------------------------------------------------------
# Converter and signal
# ---------------------------------------------------------------------------

LSB             = 15.625e-3
VCM             = 1.3
PERIOD          = 10e-9
SINE_CYCLES     = 7
SAMPLES         = 64
AMPLITUDE       = 0.5 * 10 ** (-1 / 20)
FREQUENCY       = SINE_CYCLES / SAMPLES / PERIOD
START_CODE      = 16
# The latches' kickback settles VBC within 2 mV of its clocked level after
# 5 to 7 clocked cycles, so both processes take their first decision at the
# 8th edge or later.
VBC_SETTLE_CYCLES = 7
TRIM_STEP_LSB   = 0.2
TRIM_POLARITY   = -1

# ---------------------------------------------------------------------------
# Search process: clock-low ramps, then the clocked search
# ---------------------------------------------------------------------------

RAMP_LIMIT      = 35.0
RAMP_RATE       = 0.1e9
MOVE_RATE       = 2e9
HOLD            = 15e-9
SKEW_LEVEL      = ideal_level(MSB_HI_TRANSITION)
SKEW_SPAN       = 4.0
SKEW_STEP       = 50e-12
SKEW_SETTLE     = 6e-9
# The sine's slew in LSB/s where it passes transition 40
SKEW_RATE       = 2 * np.pi * FREQUENCY * np.sqrt((AMPLITUDE / LSB) ** 2 - SKEW_LEVEL ** 2)
SEARCH_LEAD     = 8e-9
# The decision is read, and the next level set, 2 ns after the edge: every
# latch has decided by then, and the front end gets 8 ns to settle before
# the next edge, against 7 ns at 3 ns, where an expansion move left up to
# 0.15 LSB behind.
READ_DELAY      = 2e-9
# After a larger move the level is held one more cycle and that decision
# discarded: 8 ns after a 6 LSB move the front end still lagged by about
# 0.03 LSB.
HOLD_MOVE_LSB   = 2.0
# A probe close enough to its trip can leave the latch undecided at the read.
# It is read once more this much later at the same level, and the next level
# is then held one more cycle.
LATE_READ       = 1e-9
# A stop fires at the first time point past its instant, which the knot
# there keeps within tens of picoseconds. The decision is held for 8 ns, so
# a read this much late is harmless.
STOP_WINDOW     = 500e-12
SEARCH_CYCLES   = 160
GRID            = np.arange(-RAMP_LIMIT + 0.5, RAMP_LIMIT - 0.5 + 1e-9, 0.01)
SEARCHED        = {comparator_of(j): j for j in range(24, 40)}
RAMP_MAX_STEP   = 5e-9


def ramp_plan():
    """Knots (time, level in LSB) of the clock-low input and the named windows between them."""
    knots, windows = [(0.0, 0.0), (2 * HOLD, 0.0)], {}

    def go(level, rate, hold=HOLD, name=None, step=None):
        time, last = knots[-1]
        arrive = time + abs(level - last) / rate
        if step:
            # Knots every step force time points through the pass and the delay after it
            for moment in np.arange(time + step, arrive + SKEW_SETTLE, step):
                if abs(moment - arrive) > step / 4:
                    knots.append((moment, last + (level - last) * min((moment - time) / (arrive - time), 1)))
        knots.append((arrive, level))
        if hold:
            knots.append((arrive + hold, level))
        knots.sort()
        if name:
            windows[name] = (time, arrive + hold)

    go(SKEW_LEVEL - SKEW_SPAN, MOVE_RATE)
    go(SKEW_LEVEL + SKEW_SPAN, SKEW_RATE, name="skew_up", step=SKEW_STEP)
    go(SKEW_LEVEL - SKEW_SPAN, SKEW_RATE, name="skew_down", step=SKEW_STEP)
    go(-RAMP_LIMIT, MOVE_RATE)
    go(RAMP_LIMIT, RAMP_RATE, hold=0, name="up")
    go(-RAMP_LIMIT, RAMP_RATE, hold=0, name="down")
    go(0.0, MOVE_RATE)
    return knots, windows


KNOTS, WINDOWS  = ramp_plan()
RAMP_END        = whole_ns(KNOTS[-1][0], later_ns=1)
CLOCK_START     = whole_ns(RAMP_END + SEARCH_LEAD)
FIRST_EDGE      = CLOCK_START + VBC_SETTLE_CYCLES * PERIOD
SEARCH_END      = FIRST_EDGE + (SEARCH_CYCLES + 1) * PERIOD


def whole_ps(seconds):
    """An instant in whole picoseconds, so that it equals the value that the deck prints
    and ngspice stops at."""
    return np.round(seconds * 1e12) / 1e12


def read_time(cycle):
    return whole_ps(FIRST_EDGE + cycle * PERIOD + READ_DELAY)


# ---------------------------------------------------------------------------
# Sine process
# ---------------------------------------------------------------------------

SINE_FIRST_EDGE = 5e-9
ENCODER_DELAY   = 2
# The sine starts 1.3 ns off the clock grid so that no sample lands on mid-scale.
# Its own phase stays zero, because ngspice holds VA sin(phase) before the delay.
SINE_START      = SINE_FIRST_EDGE + (VBC_SETTLE_CYCLES - 2) * PERIOD + 1.3e-9
FIRST_SAMPLE    = int(np.ceil((SINE_START - SINE_FIRST_EDGE) / PERIOD)) + 1
RESET_RELEASE   = SINE_FIRST_EDGE + 1.5 * PERIOD
SINE_END        = SINE_FIRST_EDGE + (FIRST_SAMPLE + SAMPLES + ENCODER_DELAY) * PERIOD

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

LEVELS = ["gibfold_frontend", "gibfold_slice", "gibfold_analog"]
ENCODER = ROOT / "build" / "rtl" / "gibfold_encoder_cosim.vvp"

BITS            = [f"c{k}" for k in range(COMPARATORS)]
CODE_BITS       = [f"q{bit}" for bit in reversed(range(6))]
INPUT_NODES     = [f"xadc.s{k}{side}" for k in range(COMPARATORS) for side in "pn"]
LATCH_NODES     = ["xadc.xslice6.xcomp.latchp", "xadc.xslice6.xcomp.latchn",
                   "xadc.xmsbhi.latchp", "xadc.xmsbhi.latchn"]
# The copy pair sets most of a comparator's offset, so the search starts
# where the two copy currents cross on the clock-low ramp.
COPY_CURRENTS   = [f"@m.xadc.xslice{k}.xcomp.xmout{side}.msky130_fd_pr__pfet_01v8_lvt[id]"
                   for k in range(COMPARATORS) for side in "pn"]
# Another mismatch draw moves every preamp output by millivolts. The servo's
# nodes (VTAIL, VCAS, VBC, the VBT lines) are left out: behind the loop's
# DC gain they converge only to tens of uV, and at ff_hot the two processes
# solved them 30 to 316 uV apart on the same draw.
IDENTITY_NODES  = (["xadc.xfront.vbn", "xadc.xfront.repp", "xadc.xfront.repn"]
                   + [f"xadc.xfront.pre{k}{side}" for k in range(COMPARATORS) for side in "pn"])
IDENTITY_LIMIT  = 10e-6
SOLVER          = ["option klu", "option trtol=1"]
# Reference settings: 10 ps time points through each regeneration and the
# read after it, and a tenfold tighter reltol
REFERENCE       = ["option reltol=1e-4"]
REFERENCE_STEP  = 10e-12
REFERENCE_SPAN  = READ_DELAY + 100e-12
TRIM_SWITCH     = 1e-9

# Encoder pin loads, sky130_fd_sc_hd__dfrtn_1: 18 capture and 6 output flip-flops
D_PIN_F         = 2.0e-15
CLOCK_PIN_F     = 1.8e-15
FLIP_FLOPS      = 24


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def converter(header, netlist, vdd, first_edge, knots, amplitude, codes, marks):
    """Analog deck of both processes, equal element for element so that both draw the same
    mismatch and solve the same operating point. Only source values differ, and none at t = 0.

    marks are instants at which a time point is forced, by a knot of a source that carries 0 V.
    """
    trims = " ".join(f"trim{n}" for n in range(5 * COMPARATORS))
    switch = TRIM_SWITCH
    pins = []
    for k in range(COMPARATORS):
        for bit in range(5):
            start, final = vdd * code_bits(START_CODE)[bit], vdd * code_bits(codes[k])[bit]
            pins.append(f"vtrim{5 * k + bit} trim{5 * k + bit} 0 "
                        f"PWL(0 {start} {switch:.6g} {start} {switch + 100e-12:.6g} {final})")
    return [
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT / "spice" / level}.spice"' for level in LEVELS),
        "",
        "* Supply, references and clock",
        f"vdd vdd_source 0 {vdd}",
        "rdd vdd_source vdd 0.1",
        f"vrefp refp_source 0 {VCM + 17 * LSB}",
        f"vrefn refn_source 0 {VCM - 17 * LSB}",
        "rrefp refp_source vrefp 10",
        "rrefn refn_source vrefn 10",
        f"vclk clk_source 0 PULSE(0 {vdd} {first_edge - 50e-12:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        "rclk clk_source clk 50",
        f"vreset reset 0 PWL(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 100e-12:.6g} {vdd})",
        "",
        "* Balanced input, 50 ohm each side: clock-low ramp, search level and sine",
        f"vcmp inp_cm 0 {VCM}",
        f"vrampp inp_ramp inp_cm {pwl(knots, LSB / 2)}",
        f"esearchp inp_search inp_ramp level_slewed 0 {LSB / 2:.6g}",
        f"vsinp inp_source inp_search SIN(0 {amplitude / 2:.6g} {FREQUENCY:.6g} {SINE_START:.6g} 0 0)",
        "rinp inp_source inp 50",
        f"vcmn inn_cm 0 {VCM}",
        f"vrampn inn_ramp inn_cm {pwl(knots, -LSB / 2)}",
        f"esearchn inn_search inn_ramp level_slewed 0 {-LSB / 2:.6g}",
        f"vsinn inn_source inn_search SIN(0 {-amplitude / 2:.6g} {FREQUENCY:.6g} {SINE_START:.6g} 0 0)",
        "rinn inn_source inn 50",
        "vlevel level 0 0",
        "rlevel level level_slewed 1k",
        "clevel level_slewed 0 0.2p",
        f"vmarks marks 0 PWL(0 0 {' '.join(f'{time:.12g} 0' for time in marks)})" if marks else "vmarks marks 0 0",
        "",
        "* Trim pins, every comparator at the start code at t = 0",
        *pins,
        "",
        "* Converter",
        f"xadc vdd 0 inp inn vrefp vrefn clk {trims} {' '.join(BITS)} msb_hi msb_lo clk_buf gibfold_analog",
        "",
        "* Encoder inputs and clock pins",
        *(f"cload{k} c{k} 0 {D_PIN_F:.3g}" for k in range(COMPARATORS)),
        f"cloadhi msb_hi 0 {D_PIN_F:.3g}",
        f"cloadlo msb_lo 0 {D_PIN_F:.3g}",
        f"cloadclk clk_buf 0 {FLIP_FLOPS * CLOCK_PIN_F:.3g}",
        "",
    ]


def pwl(knots, scale):
    return "PWL(" + " ".join(f"{time:.12g} {level * scale:.6g}" for time, level in knots) + ")"


def evaluation_marks(first_edge, stop):
    """Time points every REFERENCE_STEP from each rising edge through its read."""
    edges = np.arange(first_edge, stop, PERIOD)
    offsets = np.arange(-REFERENCE_STEP * 5, REFERENCE_SPAN, REFERENCE_STEP)
    return [float(time) for time in (edges[:, None] + offsets[None, :]).ravel() if 0 < time < stop]


def search_marks(reference):
    """A time point at the ramp's end and at every read, so that no stop can be stepped over."""
    marks = [RAMP_END] + [whole_ps(read_time(cycle) + late) for cycle in range(SEARCH_CYCLES + 1)
                          for late in (0.0, LATE_READ)]
    if reference:
        marks = sorted(set(marks) | set(evaluation_marks(CLOCK_START, SEARCH_END)))
    return marks


def options(reference):
    return SOLVER + (REFERENCE if reference else [])


def search_deck(folder, header, netlist, vdd, reference=False):
    """Clock-low ramps, then one clocked probe a cycle, each chosen by this script between cycles."""
    reads = "\n".join(f"  let b{k} = c{k}[last]" for k in range(COMPARATORS))
    echo = " ".join(f"$&b{k}" for k in range(COMPARATORS))
    step = f"shell {sys.executable} {Path(__file__).resolve()} --search {folder}"
    lines = [
        "adc search: clock-low ramps and clocked trip search through gibfold_analog",
        *converter(header, netlist, vdd, CLOCK_START, KNOTS, 0.0, [START_CODE] * COMPARATORS,
                   search_marks(reference)),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        *options(reference),
        f"save inp inn {' '.join(BITS)} {' '.join(INPUT_NODES)} {' '.join(LATCH_NODES)} {' '.join(IDENTITY_NODES)}",
        f"save {' '.join(COPY_CURRENTS)}",
        f"stop when time > {RAMP_END:.12g}",
        f"tran 20p {SEARCH_END:.6g} 0 {RAMP_MAX_STEP:.6g}",
        f"wrdata identity.txt {' '.join(IDENTITY_NODES)}",
        f"wrdata ramp.txt inp inn {' '.join(INPUT_NODES)} {' '.join(LATCH_NODES)} {' '.join(COPY_CURRENTS)}",
        step,
        "source search.cmd",
        # The loop sets each stop itself: ngspice ignores a stop that a sourced script sets.
        # A stop on time = T was once stepped over, so each stop is the first point past T.
        "let cycle = 0",
        f"while cycle < {SEARCH_CYCLES}",
        "  if searching = 0",
        "    break",
        "  end",
        "  delete all",
        "  stop when time > $&tnext",
        "  resume",
        "  let last = length(time) - 1",
        "  let now = time[last]",
        reads,
        f"  echo $&now {echo} > decision.txt",
        "  " + step,
        "  source search.cmd",
        "  let cycle = cycle + 1",
        "end",
        f"wrdata search.txt inp inn {' '.join(BITS)}",
        "rusage time totiter accept",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sine_deck(folder, header, netlist, vdd, codes, reference=False):
    """The sine with the trim codes set at 1 ns, and the encoder's codes dumped as VCD."""
    logic = " ".join(f"d{k}" for k in reversed(range(COMPARATORS)))
    lines = [
        "adc sine: coherent sine through gibfold_analog and the encoder",
        *converter(header, netlist, vdd, SINE_FIRST_EDGE, [(0.0, 0.0), (SINE_END, 0.0)], AMPLITUDE, codes,
                   evaluation_marks(SINE_FIRST_EDGE, SINE_END) if reference else []),
        "* Encoder in d_cosim, bridges at 10 ps because XSPICE defaults to 1 ns",
        # One threshold: a level between two leaves the bridge unknown, and a 1-X-0 clock edge
        # then clocks the encoder twice.
        f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p",
        '.model encoder d_cosim simulation="ivlng" delay=10p sim_args=["encoder.vvp"]',
        f"abridge [clk_buf reset msb_hi msb_lo {' '.join(reversed(BITS))}]",
        f"+ [dclk dreset dhi dlo {logic}] to_logic",
        f"aencoder [dclk dreset dhi dlo {logic}] [q5 q4 q3 q2 q1 q0] encoder",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        *options(reference),
        f"save vdd vrefp vrefn vdd#branch vrefp#branch vrefn#branch {' '.join(IDENTITY_NODES)}",
        f"tran 100p {SINE_END:.6g} 0 500p",
        f"wrdata identity.txt {' '.join(IDENTITY_NODES)}",
        f"eprvcd dclk {' '.join(CODE_BITS)} > codes.vcd",
        "wrdata power.txt vdd vrefp vrefn vdd#branch vrefp#branch vrefn#branch",
        "rusage time totiter accept",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Clock-low ramp
# ---------------------------------------------------------------------------

def ramp_record(folder):
    """Time, input level, input-node differences, latch nodes and copy-current differences."""
    names = ["inp", "inn", *INPUT_NODES, *LATCH_NODES, *COPY_CURRENTS]
    time, data = read_table(folder / "ramp.txt", names, start=0.0, stop=RAMP_END)
    level = (data[:, 0] - data[:, 1]) / LSB
    inputs = data[:, 2:2 + 2 * COMPARATORS]
    differential = inputs[:, 0::2] - inputs[:, 1::2]
    latches = data[:, 2 + 2 * COMPARATORS:2 + 2 * COMPARATORS + len(LATCH_NODES)]
    copies = data[:, 2 + 2 * COMPARATORS + len(LATCH_NODES):]
    return time, level, differential, latches, copies[:, 0::2] - copies[:, 1::2]


def ramp_curves(folder, copies=False):
    """Mean ramp curves of the input-node differences, or of the copy-current differences."""
    time, level, differential, _, currents = ramp_record(folder)
    return mean_curves(time, level, currents if copies else differential, WINDOWS["up"], WINDOWS["down"], GRID)


def skew_ns(folder):
    """Fine (slice 6) minus coarse (MSB_HI) latch delay at transition 40."""
    time, level, _, latches, _ = ramp_record(folder)
    fine = path_delay(time, level, SKEW_LEVEL, latches[:, 0] - latches[:, 1], WINDOWS["skew_up"], WINDOWS["skew_down"])
    coarse = path_delay(time, level, SKEW_LEVEL, latches[:, 2] - latches[:, 3], WINDOWS["skew_up"], WINDOWS["skew_down"])
    return (fine - coarse) * 1e9


# ---------------------------------------------------------------------------
# Clocked search, one step a cycle, run by ngspice
# ---------------------------------------------------------------------------

def rising(transition):
    """Whether C[k] goes to 1 as the input rises through this crossing."""
    return fold_index(transition) % 2 == 0


def plan_search(folder):
    curves = ramp_curves(folder, copies=True)
    predictions = {k: crossing_level(GRID, curves[:, k], 0.0, ideal_level(j)) for k, j in SEARCHED.items()}
    return search.start(predictions, {k: rising(j) for k, j in SEARCHED.items()})


def read_decision(path, when, vdd, cycle):
    """Comparator bits at a read, and which outputs lie between logic levels."""
    fields = Path(path).read_text().split()
    if len(fields) != 1 + COMPARATORS:
        raise ValueError(f"{path}: expected the time and {COMPARATORS} bits, got {len(fields)} fields")
    values = np.array(fields, dtype=float)
    if not -1e-12 <= values[0] - when <= STOP_WINDOW:
        raise ValueError(f"cycle {cycle}: the transient stopped at {values[0]:.6g} s, "
                         f"where the read was due at {when:.6g} s")
    bits = values[1:]
    return (bits > vdd / 2).astype(int), (bits > 0.2 * vdd) & (bits < 0.8 * vdd)


SEARCH_ERROR = "search_error.txt"


def search_step(folder, vdd):
    """One step of the search, run by ngspice between cycles.

    A failed step ends the loop and leaves its reason in SEARCH_ERROR,
    because ngspice does not see a shell command's exit status.
    """
    try:
        take_step(folder, vdd)
    except (OSError, ValueError, KeyError) as error:
        (folder / SEARCH_ERROR).write_text(f"{error}\n")
        (folder / "search.cmd").write_text("*ng_script\nlet searching = 0\n")
        sys.exit(f"adc: {error}")


def take_step(folder, vdd):
    state_path = folder / "search.json"
    if state_path.exists():
        state = json.loads(state_path.read_text())
        bits, undecided = read_decision(folder / "decision.txt", state["read"], vdd, state["cycle"])
        comparator = state["pending"][0]
        late = state["late"]
        if state["held"]:
            state["held"] = False
            probe = state["pending"]
        elif undecided[comparator] and not late:
            state["late"] = True
            state["read"] = whole_ps(state["read"] + LATE_READ)
            state_path.write_text(json.dumps(state))
            (folder / "search.cmd").write_text(f"*ng_script\nlet searching = 1\nlet tnext = {state['read']:.12g}\n")
            return
        elif undecided[comparator]:
            raise ValueError(f"cycle {state['cycle']}: comparator {comparator} still undecided at "
                             f"{state['read']:.6g} s")
        else:
            search.record(state, int(bits[comparator]))
            state["reads"].append([state["cycle"], state["read"]])
            probe = search.next_probe(state)
        state["cycle"] += 1
        state["late"] = False
    else:
        # The first level is set before the clock starts, so the warm-up cycles settle it
        state = plan_search(folder) | {"cycle": 0, "held": False, "late": False, "reads": []}
        probe = search.next_probe(state)
        late = False
        state["level"] = probe[1]

    if probe is not None:
        state["held"] = late or abs(probe[1] - state["level"]) > HOLD_MOVE_LSB
        state["level"] = probe[1]
    state["read"] = read_time(state["cycle"])
    state_path.write_text(json.dumps(state))
    if probe is None:
        commands = ["let searching = 0"]
    else:
        commands = [f"alter vlevel dc = {probe[1]:.6f}", "let searching = 1", f"let tnext = {state['read']:.12g}"]
    (folder / "search.cmd").write_text("*ng_script\n" + "\n".join(commands) + "\n")


def search_levels(folder, vdd):
    """Trip levels of the searched crossings, checked against the run's own record."""
    state = json.loads((folder / "search.json").read_text())
    if state["pending"] is not None:
        raise ValueError("the search stopped with a probe pending; it ran out of cycles")
    log = state["log"]
    reads = np.array([time for _, time in state["reads"]])
    if len(reads) != len(log):
        raise ValueError(f"the search logged {len(log)} decisions at {len(reads)} reads")
    time, data = read_table(folder / "search.txt", ["inp", "inn", *BITS], stop=reads[-1] if log else None)
    bits = sample(time, data[:, 2:], reads) > vdd / 2
    for row, ((cycle, _), (comparator, level, bit)) in enumerate(zip(state["reads"], log)):
        if bits[row, comparator] != bit:
            raise ValueError(f"cycle {cycle}: the search logged bit {bit} of comparator {comparator}, "
                             f"the record holds {int(bits[row, comparator])}")
    found, failed = search.results(state)
    return found, failed, state["cycle"]


# ---------------------------------------------------------------------------
# Trim codes
# ---------------------------------------------------------------------------

def trim_codes(curves, found):
    """Trim codes and trip levels of every comparator from its searched trip level."""
    thresholds = [curve_value(GRID, curves[:, k], found[k]) if k in found else np.nan for k in range(COMPARATORS)]
    trips, missing = trip_levels(GRID, curves, thresholds)
    codes, untrimmed, residual = [], [], []
    for k in range(COMPARATORS):
        errors = {j: trips[j] - ideal_level(j) for j in crossings_of(k) if j in trips}
        code, left = fit_trim(errors, k, START_CODE, TRIM_STEP_LSB, TRIM_POLARITY)
        codes.append(code)
        untrimmed += [abs(errors[j]) for j in errors if j >= 1]
        residual += [abs(left[j]) for j in left if j >= 1]
    return codes, max(untrimmed), max(residual), trips, missing


# ---------------------------------------------------------------------------
# Sine, power and identity
# ---------------------------------------------------------------------------

def sine_codes(folder):
    """Output codes of the 64 samples, each read 2.2 periods after its edge."""
    reads = SINE_FIRST_EDGE + (FIRST_SAMPLE + ENCODER_DELAY + np.arange(SAMPLES)) * PERIOD + 0.2 * PERIOD
    return word_at(read_vcd(folder / "codes.vcd"), CODE_BITS, reads, "dclk")


def sine_window():
    start = SINE_FIRST_EDGE + FIRST_SAMPLE * PERIOD
    return start, start + SAMPLES * PERIOD


def power_mw(folder):
    start, stop = sine_window()
    names = ["vdd", "vrefp", "vrefn", "vdd#branch", "vrefp#branch", "vrefn#branch"]
    time, data = read_table(folder / "power.txt", names, stop=stop)
    # ngspice's branch current flows into the source's positive pin
    total = sum(window_power(time, data[:, n], -data[:, n + 3], start, stop) for n in range(3))
    return total * 1e3


def operating_point(path):
    time, data = read_table(path, IDENTITY_NODES, start=0.0)
    if time[0] != 0.0:
        raise ValueError(f"{path}: the first point is at {time[0]:.4g} s, not at the operating point")
    return data[0]


def mismatch_identity_uv(folder):
    return float(np.max(np.abs(operating_point(folder / "search" / "identity.txt")
                               - operating_point(folder / "sine" / "identity.txt")))) * 1e6


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def prepare():
    """Header and netlist that the sign-off tool wrote for this corner and sample."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist):
        sys.exit("adc: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run the bench through "
                 "signoff (make sim runs it at tt)")
    return Path(header).resolve(), Path(netlist).resolve()


REVERSAL = re.compile(r"Error: time reversal \(([0-9.eE+-]+)->([0-9.eE+-]+)\) in Icarus Shim VPI!")
MAX_REVERSAL = 100e-12


def noise_deck(header, netlist):
    """The noise bench's circuit and analysis on this run's header and netlist.

    ngspice's devices are silent in a transient, so the noise that the SNDR
    carries is this .noise estimate at one crossing, folded in as power.
    """
    bench = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    start = next(n for n, line in enumerate(bench) if line.startswith(".param vdd="))
    lines = [
        "adc noise: input-referred noise at a crossing of slice 14, from .noise",
        f'.include "{header}"',
        f'.include "{netlist}"',
        *(f'.include "{ROOT / "spice" / level}.spice"' for level in LEVELS),
        f".param vcm={VCM} lsb={LSB}",
        *bench[start + 1:],
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, required, failure=None):
    """One ngspice process in its own folder, with its CPU seconds.

    failure names a file in which a shell step of the deck leaves its reason to stop.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file() or old.is_symlink():
            old.unlink()
    (folder / "deck.sp").write_text(deck)
    # ngspice's own start-up file, in its default mode: the HSPICE compatibility that the
    # sign-off tool sets for its decks made each iteration of this circuit about 60 % slower.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    (folder / "encoder.vvp").symlink_to(ENCODER)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / "ngspice.log").read_text(errors="replace")
    # When ngspice rejects a step just after the encoder has taken an event,
    # d_cosim's Icarus shim reports the step back as a time reversal and keeps
    # the later time. A reversal of a few ps cannot move a sample taken 5 ns
    # from the clock edge, so these lines are allowed up to 100 ps and no more.
    reversals = REVERSAL.findall(text)
    worst = max((float(later) - float(earlier) for later, earlier in reversals), default=0.0)
    if worst > MAX_REVERSAL:
        sys.exit(f"adc: d_cosim stepped back by {worst * 1e12:.1f} ps in {folder}; see {folder / 'ngspice.log'}")
    text = REVERSAL.sub("", text)
    if failure and (folder / failure).exists():
        sys.exit(f"adc: the simulation in {folder} stopped: {(folder / failure).read_text().strip()}")
    lost = [name for name in required if not (folder / name).exists()]
    if done.returncode != 0 or "Error" in text or lost:
        sys.exit(f"adc: the simulation in {folder} failed (exit {done.returncode}, missing {lost}); "
                 f"see {folder / 'ngspice.log'}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--search", type=Path, help="take one step of the clocked search in this folder")
    parser.add_argument("--reference", action="store_true",
                        help="reference settings: 10 ps time points through every evaluation, reltol 1e-4")
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.search:
        search_step(args.search, vdd)
        return

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "adc")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not ENCODER.exists():
        sys.exit(f"adc: {ENCODER} is missing; run make first")
    header, netlist = prepare()

    # Trim search
    searching = folder / "search"
    cpu_search = simulate(searching, search_deck(searching, header, netlist, vdd, args.reference),
                          ["identity.txt", "ramp.txt", "search.txt", "search.json"], SEARCH_ERROR)
    curves = ramp_curves(searching)
    found, failed, cycles = search_levels(searching, vdd)
    if failed:
        sys.exit(f"adc: the clocked search found no trip level for comparators {failed}")
    codes, untrimmed, residual, trips, missing = trim_codes(curves, found)
    skew = skew_ns(searching)

    # Sine with the trim codes from the start
    sine = folder / "sine"
    cpu_sine = simulate(sine, sine_deck(sine, header, netlist, vdd, codes, args.reference),
                        ["identity.txt", "codes.vcd", "power.txt"])
    identity = mismatch_identity_uv(folder)
    samples = sine_codes(sine)

    # Noise estimate from .noise, the noise bench's own deck
    noise = folder / "noise"
    cpu_noise = simulate(noise, noise_deck(header, netlist),
                         ["noise_spectrum.txt", "noise_gain.txt", "noise_totals.txt", "noise_crossing.txt"])
    try:
        noise_lsb = noise_figures(noise)["input_noise_lsb"]
    except (OSError, ValueError) as error:
        sys.exit(f"adc: the noise estimate failed: {error}")

    print("trim codes: " + " ".join(map(str, codes)))
    print(f"threshold_error_untrimmed_lsb = {untrimmed:.4f}")
    print(f"threshold_error_trimmed_predicted_lsb = {residual:.4f}")
    print(f"trim_crossings_found = {len(trips)}")
    if missing:
        print("crossings not found: " + " ".join(map(str, missing)))
    print(f"search cycles: {cycles}")
    predicted = json.loads((searching / "search.json").read_text())["comparators"]
    print("predicted trips (comparator: LSB): "
          + " ".join(f"{k}:{predicted[str(k)]['prediction']:.3f}" for k in sorted(found)))
    print("searched trips (comparator: LSB): " + " ".join(f"{k}:{found[k]:.3f}" for k in sorted(found)))
    print("sine codes: " + " ".join(map(str, samples)))

    noiseless = sndr_db(samples, SINE_CYCLES, SAMPLES)
    print("The SNDR holds a noise estimate from .noise, because the transient is noiseless.")
    print(f"input_noise_lsb = {noise_lsb:.4f}")
    print(f"sndr_noiseless_db = {noiseless:.3f}")
    print(f"sndr_db = {sndr_with_noise(noiseless, noise_lsb, AMPLITUDE / LSB):.3f}")

    print(f"power_mw = {power_mw(sine):.3f}")
    print(f"skew_ns = {skew:.3f}")
    print(f"mismatch_identity_uv = {identity:.3f}")
    print(f"CPU minutes: search {cpu_search / 60:.2f}, sine {cpu_sine / 60:.2f}, noise {cpu_noise / 60:.2f}, "
          f"total {(cpu_search + cpu_sine + cpu_noise) / 60:.2f}")
    if identity > IDENTITY_LIMIT * 1e6:
        sys.exit(f"adc: the two processes differ by {identity:.3f} uV at t = 0, so they did not "
                 "draw the same mismatch")


if __name__ == "__main__":
    main()
