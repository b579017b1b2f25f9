#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# adc.py: trim search and coherent sine through the whole converter
# ---------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gibfold.sndr import sndr_db  # noqa: E402
from gibfold.transitions import ideal_level  # noqa: E402
from gibfold.trim import crossings_of, fit_trim  # noqa: E402
from gibfold.trip import trip_points  # noqa: E402

# ---------------------------------------------------------------------------
# Run plan
# ---------------------------------------------------------------------------

LSB = 15.625e-3
VCM = 1.2
PERIOD = 10e-9
FIRST_EDGE = 5e-9
RESET_CYCLES = 3
RAMP_FROM, RAMP_TO, RAMP_STEP = -35.0, 35.0, 0.4
RAMP_CYCLES = int(round((RAMP_TO - RAMP_FROM) / RAMP_STEP))
TRIM_SETTLE_CYCLES = 6
SINE_CYCLES = 7
SAMPLES = 64
LATENCY_CYCLES = 6
AMPLITUDE = 0.5 * 10 ** (-1 / 20)
FREQUENCY = SINE_CYCLES / SAMPLES / PERIOD
START_CODE = 16
TRIM_STEP_LSB = 0.2
TRIM_POLARITY = -1

RAMP_START = FIRST_EDGE + RESET_CYCLES * PERIOD
RAMP_END = RAMP_START + RAMP_CYCLES * PERIOD
STOP = RAMP_END + 2 * PERIOD
# The sine starts 1.3 ns off the clock grid so that no sample lands on mid-scale.
# Its own phase stays zero, because ngspice holds VA sin(phase) before the delay.
SINE_START = STOP + TRIM_SETTLE_CYCLES * PERIOD + 1.3e-9
SINE_END = SINE_START + (LATENCY_CYCLES + SAMPLES + 1) * PERIOD

CELLS = ["gibfold_ladder", "gibfold_bias", "gibfold_preamp", "gibfold_core", "gibfold_msb_path",
         "gibfold_trimdac", "gibfold_comparator", "gibfold_msb_comparator", "gibfold_clock_driver"]
LEVELS = ["gibfold_frontend", "gibfold_slice", "gibfold_analog"]
ENCODER = ROOT / "build" / "rtl" / "gibfold_encoder_cosim.vvp"


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def ramp_source(sign):
    """Half of the differential trim ramp, then back to zero for the sine."""
    low, high = sign * RAMP_FROM * LSB / 2, sign * RAMP_TO * LSB / 2
    return f"PWL(0 {low:.6g} {RAMP_START:.6g} {low:.6g} {RAMP_END:.6g} {high:.6g} {RAMP_END + PERIOD:.6g} 0)"


def deck(folder, header, netlist, vdd):
    trims = " ".join(f"trim{n}" for n in range(80))
    bits = " ".join(f"c{k}" for k in range(16))
    logic = " ".join(f"d{k}" for k in reversed(range(16)))
    start_bits = [(START_CODE >> (n % 5)) & 1 for n in range(80)]
    lines = [
        "adc: trim search and coherent sine through gibfold_analog and the encoder",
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
        f"vclk clk_source 0 PULSE(0 {vdd} {FIRST_EDGE - 50e-12:.6g} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})",
        "rclk clk_source clk 50",
        "",
        "* Balanced input: common mode, trim ramp, then the sine, 50 ohm each side",
        f"vcmp inp_cm 0 {VCM}",
        f"vrampp inp_ramp inp_cm {ramp_source(1)}",
        f"vsinp inp_source inp_ramp SIN(0 {AMPLITUDE / 2:.6g} {FREQUENCY:.6g} {SINE_START:.6g} 0 0)",
        "rinp inp_source inp 50",
        f"vcmn inn_cm 0 {VCM}",
        f"vrampn inn_ramp inn_cm {ramp_source(-1)}",
        f"vsinn inn_source inn_ramp SIN(0 {-AMPLITUDE / 2:.6g} {FREQUENCY:.6g} {SINE_START:.6g} 0 0)",
        "rinn inn_source inn 50",
        "",
        "* Trim pins, every comparator at the start code",
        *(f"vtrim{n} trim{n} 0 {vdd * start_bits[n]}" for n in range(80)),
        "",
        "* Converter",
        f"xadc vdd 0 inp inn vrefp vrefn clk {trims} {bits} msb_hi msb_lo clk_buf gibfold_analog",
        "",
        "* Encoder in d_cosim, bridges at 10 ps because XSPICE defaults to 1 ns",
        f"vreset reset 0 PWL(0 0 {edge(1):.6g} 0 {edge(1) + 100e-12:.6g} {vdd})",
        # One threshold: a level between two leaves the bridge unknown, and a 1-X-0 clock edge
        # then clocks the encoder twice.
        f".model to_logic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=10p fall_delay=10p",
        ".model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p",
        '.model encoder d_cosim simulation="ivlng" delay=10p sim_args=["encoder.vvp"]',
        f"abridge [clk_buf reset msb_hi msb_lo {' '.join(f'c{k}' for k in reversed(range(16)))}]",
        f"+ [dclk dreset dhi dlo {logic}] to_logic",
        f"aencoder [dclk dreset dhi dlo {logic}] [q5 q4 q3 q2 q1 q0] encoder",
        "adac [q5 q4 q3 q2 q1 q0] [code5 code4 code3 code2 code1 code0] to_analog",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"save {bits} msb_hi msb_lo code0 code1 code2 code3 code4 code5 inp inn vdd vrefp vrefn",
        "+ xadc.s6p xadc.s6n xadc.hip xadc.hin vdd#branch vrefp#branch vrefn#branch",
        f"stop when time = {STOP:.6g}",
        f"tran 100p {SINE_END:.6g} 0 500p",
        f"wrdata ramp.txt {bits}",
        f"shell {sys.executable} {Path(__file__).resolve()} --trim {folder}",
        "source trim.cmd",
        "resume",
        f"wrdata sine.txt code0 code1 code2 code3 code4 code5 msb_hi msb_lo {bits}",
        "wrdata power.txt vdd vrefp vrefn i(vdd) i(vrefp) i(vrefn)",
        "wrdata skew.txt inp inn xadc.s6p xadc.s6n xadc.hip xadc.hin",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Waveforms
# ---------------------------------------------------------------------------

def table(path, columns):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns + 1 or data.shape[0] < 2:
        raise ValueError(f"{path}: expected time and {columns} columns, got shape {data.shape}")
    return data[:, 0], data[:, 1:]


def sampled(time, values, when):
    return np.stack([np.interp(when, time, column) for column in values.T], axis=1)


# ---------------------------------------------------------------------------
# Trim search, run by ngspice between the ramp and the sine
# ---------------------------------------------------------------------------

def trim_search(folder, vdd):
    time, bits = table(folder / "ramp.txt", 16)
    cycles = np.arange(RAMP_CYCLES + 1)
    levels = RAMP_FROM + cycles * RAMP_STEP
    read = sampled(time, bits, edge(RESET_CYCLES + cycles) + 0.8 * PERIOD) > vdd / 2
    trips = trip_points(levels, read.astype(int))
    for transition in (-1, 0):
        try:
            trips.update(trip_points(levels, read.astype(int), transitions=(transition,)))
        except ValueError:
            pass

    codes, untrimmed, residual = [], [], []
    for comparator in range(16):
        errors = {j: trips[j] - ideal_level(j) for j in crossings_of(comparator) if j in trips}
        code, left = fit_trim(errors, comparator, START_CODE, TRIM_STEP_LSB, TRIM_POLARITY)
        codes.append(code)
        untrimmed += [abs(errors[j]) for j in errors if j >= 1]
        residual += [abs(left[j]) for j in left if j >= 1]

    lines = ["*ng_script"]
    for comparator, code in enumerate(codes):
        for bit in range(5):
            lines.append(f"alter vtrim{5 * comparator + bit} dc = {vdd * ((code >> bit) & 1)}")
    (folder / "trim.cmd").write_text("\n".join(lines) + "\n")
    (folder / "trim.txt").write_text(
        "trim codes: " + " ".join(map(str, codes)) + "\n"
        f"threshold_error_untrimmed_lsb = {max(untrimmed):.4f}\n"
        f"threshold_error_trimmed_predicted_lsb = {max(residual):.4f}\n"
        f"trim_crossings_found = {len(trips)}\n")


# ---------------------------------------------------------------------------
# Figures of the sine
# ---------------------------------------------------------------------------

def sine_codes(folder):
    time, data = table(folder / "sine.txt", 24)
    first = int(np.ceil((SINE_START - FIRST_EDGE) / PERIOD)) + LATENCY_CYCLES
    when = edge(first + np.arange(SAMPLES)) + 0.2 * PERIOD
    bits = sampled(time, data[:, :6], when) > 0.5
    return (bits * (1 << np.arange(6))).sum(axis=1)


def power_mw(folder):
    time, data = table(folder / "power.txt", 6)
    window = (time >= SINE_START) & (time <= SINE_START + SAMPLES * PERIOD)
    if window.sum() < 2:
        raise ValueError("power.txt does not cover the sine window")
    delivered = -(data[:, 0] * data[:, 3] + data[:, 1] * data[:, 4] + data[:, 2] * data[:, 5])
    return np.trapezoid(delivered[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3


def crossing_times(time, signal):
    change = np.nonzero(np.diff(np.sign(signal)) != 0)[0]
    return time[change] - signal[change] * (time[change + 1] - time[change]) / (signal[change + 1] - signal[change])


def skew_ns(folder):
    """Fine (slice 6) minus coarse (MSB_HI path) crossing time at transition 40, over rising and falling passes."""
    time, data = table(folder / "skew.txt", 6)
    keep = time >= SINE_START
    time, data = time[keep], data[keep]
    level = (data[:, 0] - data[:, 1]) / LSB - ideal_level(40)
    passes = crossing_times(time, level)
    fine = crossing_times(time, data[:, 2] - data[:, 3])
    coarse = crossing_times(time, data[:, 4] - data[:, 5])
    gaps = []
    for moment in passes:
        near_fine = fine[np.abs(fine - moment) < 4e-9]
        near_coarse = coarse[np.abs(coarse - moment) < 4e-9]
        if near_fine.size and near_coarse.size:
            gaps.append(near_fine[np.argmin(np.abs(near_fine - moment))] - near_coarse[np.argmin(np.abs(near_coarse - moment))])
    if len(gaps) < 2:
        raise ValueError("the sine passed transition 40 with too few crossings on both paths")
    return float(np.mean(gaps)) * 1e9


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
    return Path(header), Path(netlist)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trim", type=Path, help="run the trim search on the ramp in this folder")
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.trim:
        trim_search(args.trim, vdd)
        return

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "adc")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not ENCODER.exists():
        sys.exit(f"adc: {ENCODER} is missing; run make first")
    link = folder / "encoder.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ENCODER)

    header, netlist = prepare(folder)
    (folder / "adc.sp").write_text(deck(folder, header, netlist, vdd))
    # ngspice's own start-up file, in its default mode: the HSPICE compatibility that the
    # sign-off tool sets for its decks made each iteration of this circuit about 60 % slower.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or not (folder / "trim.cmd").exists() or not (folder / "skew.txt").exists():
        sys.exit(f"adc: the simulation failed; see {folder / 'ngspice.log'}")

    codes = sine_codes(folder)
    print((folder / "trim.txt").read_text(), end="")
    print("sine codes: " + " ".join(map(str, codes)))
    print(f"sndr_db = {sndr_db(codes, SINE_CYCLES, SAMPLES):.3f}")
    print(f"power_mw = {power_mw(folder):.3f}")
    print(f"skew_ns = {skew_ns(folder):.3f}")


if __name__ == "__main__":
    main()
