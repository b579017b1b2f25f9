#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py: datasheet curves from a sign-off run
# ---------------------------------------------------------------------------

# Writes doc/trim_curve.png, doc/spectrum.png and doc/model_transfer.png
# from the run folders that `signoff run signoff/gibfold.toml` leaves in
# RUN (default build/signoff/gibfold). `make plots` runs it.

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import trim_post  # noqa: E402
from gibfold import linearity  # noqa: E402

DOC = ROOT / "doc"
SIZE = (5.0, 3.2)
DPI = 110


def run_folder(run, bench, where):
    folder = run / "spec" / bench / where
    if not folder.is_dir():
        sys.exit(f"{folder} is missing: give the folder of a whole signoff run")
    return folder


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote {DOC / name}")


# ---------------------------------------------------------------------------
# Trim curve
# ---------------------------------------------------------------------------

def trim_curve(run, where):
    folder = run_folder(run, "trim", where)
    time, level, core, trim = trim_post.read(folder)
    direct = trim_post.direct_trips(folder, time, level, core, trim)
    settled = trim_post.CODES_START + (np.arange(trim_post.CODES) + 0.9) * trim_post.HOLD
    figure, axes = plt.subplots(figsize=SIZE)
    for k in trim_post.SLICES:
        grid, current = trim_post.fold(time, level, core[k])
        offsets = np.interp(settled, time, trim[k])
        trips = np.array([trim_post.trip(grid, current, offset, trim_post.TARGETS[k], f"slice {k}")
                          for offset in offsets])
        centre = (direct[k][15] + direct[k][16]) / 2
        line, = axes.plot(np.arange(trim_post.CODES), trips - centre, marker=".", label=f"slice {k}")
        codes = list(trim_post.SPAN_CODES)
        axes.plot(codes, [direct[k][code] - centre for code in codes], linestyle="none", marker="o",
                  markerfacecolor="none", color=line.get_color())
    axes.plot([], [], linestyle="none", marker="o", markerfacecolor="none", color="grey", label="own ramp")
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip level shift (LSB)")
    axes.set_title(f"Trim DAC, {where.replace('_', ' ')}, schematic front end, extracted core", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "trim_curve.png")


# ---------------------------------------------------------------------------
# Spectrum of the transistors
# ---------------------------------------------------------------------------

def spectrum(run, where):
    folder = run_folder(run, "adc", where)
    path = folder / "command.log"
    lines = [line for line in path.read_text().splitlines() if line.startswith("sine codes:")]
    if len(lines) != 1:
        sys.exit(f"{path}: expected one line of sine codes, found {len(lines)}")
    codes = np.array(lines[0].split(":")[1].split(), dtype=float)
    if codes.size != 64:
        sys.exit(f"{path}: expected 64 codes, found {codes.size}")
    signal = codes - codes.mean()
    power = np.abs(np.fft.rfft(signal)) ** 2
    power[0] = 0.0
    decibels = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) * 100.0 / codes.size
    figure, axes = plt.subplots(figsize=SIZE)
    axes.stem(frequency, np.maximum(decibels, -80), bottom=-80, basefmt=" ")
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"64-sample coherent sine at 10.9375 MHz, {where.replace('_', ' ')}, transistors",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    save(figure, "spectrum.png")


# ---------------------------------------------------------------------------
# Model transfer and DNL
# ---------------------------------------------------------------------------

def model_transfer(run, where):
    folder = run_folder(run, "model", where)
    path = folder / "trimmed" / "ramp.txt"
    if not path.is_file():
        sys.exit(f"{path} is missing")
    codes = np.loadtxt(path, ndmin=1)
    differential = linearity.dnl(codes)
    integral = np.cumsum(differential) - differential / 2
    integral -= np.linspace(integral[0], integral[-1], integral.size)
    inner = np.arange(1, 63)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    upper.plot(inner, integral, marker=".")
    upper.set_ylabel("INL (LSB)")
    upper.grid(True, alpha=0.3)
    upper.set_title(f"Model after trim, {where.replace('_', ' ')}, 65,536-sample ramp", fontsize=9)
    lower.bar(inner, differential, width=0.8)
    lower.set_xlabel("code")
    lower.set_ylabel("DNL (LSB)")
    lower.grid(True, alpha=0.3)
    save(figure, "model_transfer.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "gibfold")
    parser.add_argument("--trim", default="tt_temp_27")
    parser.add_argument("--adc", default="tt_sample_1")
    parser.add_argument("--model", default="tt_sample_1")
    options = parser.parse_args()
    trim_curve(options.run, options.trim)
    spectrum(options.run, options.adc)
    model_transfer(options.run, options.model)


if __name__ == "__main__":
    main()
