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
CASES_SOURCES = [ROOT / "tb" / "gibfold_model_encoder_tb.sv", ROOT / "model" / "gibfold_model.sv", ENCODER]
CASES_TOP = "gibfold_model_encoder_tb"
CASES_SKEW_NS = 1.0
CASES_SUMMARY = re.compile(r"^gibfold_model_encoder_tb: (\d+) cases, (\d+) failures$", re.M)

sys.path.insert(0, str(ROOT))
from gibfold.modelparams import ideal_parameter_lines  # noqa: E402


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def simulate(sources, top, work, arguments=()):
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
    ran = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, cwd=work)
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
# Cases around the model
# ---------------------------------------------------------------------------

def parse_cases(text):
    """Cases run and the lines of those that failed, from the cases testbench's output."""
    summaries = CASES_SUMMARY.findall(text)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary from {CASES_TOP}, found {len(summaries)}")
    cases, failures = map(int, summaries[0])
    failed = [line for line in text.splitlines() if line.startswith("FAIL ")]
    if cases == 0 or len(failed) != failures:
        raise BenchError(f"{CASES_TOP} ran {cases} cases and counts {failures} failures but lists {len(failed)}")
    return cases, failed


def model_cases(work, encoder=ENCODER):
    # An ideal converter whose fine path runs CASES_SKEW_NS behind the coarse path
    work.mkdir(parents=True, exist_ok=True)
    params = work / "ideal.params"
    params.write_text("\n".join(ideal_parameter_lines(skew=CASES_SKEW_NS)) + "\n")
    sources = [encoder if source == ENCODER else source for source in CASES_SOURCES]
    return parse_cases(simulate(sources, CASES_TOP, work, [f"+model_params={params}"]))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder")
    unknown = reset_test(work / "reset")
    cases, failed = model_cases(work / "model_cases")
    for line in failed:
        print(line)
    print(f"cases: {cases}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"encoder: {error}", file=sys.stderr)
        sys.exit(1)
