#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# encoder.py: encoder logic benches in Icarus
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ENCODER = ROOT / "rtl" / "gibfold_encoder.sv"
RESET_BENCH = ROOT / "tb" / "gibfold_encoder_reset_tb.sv"
RESET_TOP = "gibfold_encoder_reset_tb"

sys.path.insert(0, str(ROOT / "tb"))
import run_encoder_bench  # noqa: E402


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def simulate(sources, top, work):
    """Compile and run one testbench, returning its output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)
    binary = work / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary),
                               *map(str, sources)], capture_output=True, text=True)
    (work / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {top} (exit {ran.returncode}):\n{ran.stdout}{ran.stderr}")
    return ran.stdout


# ---------------------------------------------------------------------------
# Reset test
# ---------------------------------------------------------------------------

def parse_reset(text):
    """Unknown output bits from the reset testbench's output."""
    summaries = re.findall(r"^gibfold_encoder_reset_tb: (\d+) samples of (\d+) bits, (\d+) unknown$",
                           text, flags=re.M)
    if len(summaries) != 1:
        raise BenchError(f"expected one reset summary, found {len(summaries)}")
    samples, bits, unknown = map(int, summaries[0])
    if samples == 0 or bits == 0:
        raise BenchError("the reset test sampled no output")
    listed = len(re.findall(r"^UNKNOWN ", text, flags=re.M))
    if listed != unknown or unknown > samples * bits:
        raise BenchError(f"the reset summary gives {unknown} unknown bits but {listed} are listed")
    return unknown


def reset_test(work, encoder=ENCODER):
    return parse_reset(simulate([encoder, RESET_BENCH], RESET_TOP, work))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder")
    figures = {"unknown_outputs": reset_test(work / "reset")}
    try:
        cases, failed = run_encoder_bench.model_cases(work / "model_cases")
    except run_encoder_bench.BenchError as error:
        raise BenchError(str(error)) from error
    for line in failed:
        print(line)
    print(f"cases: {cases}")
    figures["failures"] = len(failed)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"encoder: {error}", file=sys.stderr)
        sys.exit(1)
