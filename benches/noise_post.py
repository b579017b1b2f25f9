#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_post.py: input-referred noise and the poly resistors' share
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from gibfold.noise import noise_figures  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = noise_figures(folder)
    except (OSError, ValueError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"input_noise_lsb = {figures['input_noise_lsb']:.5f}")
    print(f"output_noise_uv = {figures['output_noise_uv']:.2f}")
    print(f"gain_low = {figures['gain_low']:.4f}")
    print(f"bandwidth_mhz = {figures['bandwidth_mhz']:.1f}")
    print(f"resistor_noise_share = {figures['resistor_noise_share']:.4f}")
    print(f"resistor_count = {figures['resistor_count']}")


if __name__ == "__main__":
    main()
