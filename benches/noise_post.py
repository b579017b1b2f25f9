#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_post.py: input-referred noise and the poly resistors' share
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gibfold.noise import input_referred, integrate_density, read_columns, read_totals  # noqa: E402

LSB = 15.625e-3
RESIDUAL_MAX_LSB = 0.05

# Body and head of every res_high_po, as ngspice names their contributions
RESISTOR = re.compile(r"^onoise_total_r\..*\.(rbody|rhead)$")


def fail(message):
    print(f"noise_post: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        spectrum = read_columns(folder / "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
        response = read_columns(folder / "noise_gain.txt", ["frequency", "gain"])
        totals = read_totals(folder / "noise_totals.txt")
        crossing = read_totals(folder / "noise_crossing.txt")
    except (OSError, ValueError) as error:
        fail(error)

    # The operating point must sit on the crossing
    residual = crossing.get("residual_lsb")
    if residual is None or not abs(residual) <= RESIDUAL_MAX_LSB:
        fail(f"the operating point is {residual} LSB from the crossing, more than {RESIDUAL_MAX_LSB}")

    # Low-frequency gain, checked flat over the first decade
    gain = response["gain"]
    if gain.size < 11 or abs(gain[10] / gain[0] - 1) > 1e-3:
        fail(f"the gain is not flat over the first decade ({gain[:11]})")
    low_gain = float(gain[0])
    target = low_gain / np.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        fail("the gain never falls 3 dB inside the band")
    i = below[0]
    frequency = response["frequency"]
    fraction = (gain[i - 1] - target) / (gain[i - 1] - gain[i])
    bandwidth = frequency[i - 1] * (frequency[i] / frequency[i - 1]) ** fraction

    # Output noise, integrated here and by ngspice, which must agree
    output = integrate_density(spectrum["frequency"], spectrum["onoise_spectrum"])
    if "onoise_total" not in totals:
        fail("ngspice's integrated output noise (onoise_total) is missing")
    if abs(output / totals["onoise_total"] - 1) > 0.02:
        fail(f"integrated output noise {output:.4e} V disagrees with ngspice's {totals['onoise_total']:.4e} V")
    noise_lsb = input_referred(spectrum["frequency"], spectrum["onoise_spectrum"], low_gain) / LSB

    # Share of the res_high_po loads and ladder in the output noise power
    resistors = {name: value for name, value in totals.items() if RESISTOR.match(name)}
    if not resistors:
        fail("no res_high_po contribution found in the noise totals")
    share = sum(value**2 for value in resistors.values()) / totals["onoise_total"] ** 2
    if not share > 0:
        fail("the res_high_po resistors contribute no noise")

    print(f"input_noise_lsb = {noise_lsb:.5f}")
    print(f"output_noise_uv = {output * 1e6:.2f}")
    print(f"gain_low = {low_gain:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.1f}")
    print(f"resistor_noise_share = {share:.4f}")
    print(f"resistor_count = {len({name.rsplit('.', 1)[0] for name in resistors})}")


if __name__ == "__main__":
    main()
