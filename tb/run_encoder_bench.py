#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_encoder_bench.py: encoder cases through the model in Icarus
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gibfold.modelparams import ideal_parameter_lines  # noqa: E402

SOURCES = [ROOT / "tb" / "gibfold_model_encoder_tb.sv", ROOT / "model" / "gibfold_model.sv",
           ROOT / "rtl" / "gibfold_encoder.sv"]
TOP = "gibfold_model_encoder_tb"
SKEW_NS = 1.0
SUMMARY = re.compile(r"^gibfold_model_encoder_tb: (\d+) cases, (\d+) failures$", re.M)


class BenchError(Exception):
    pass


def model_cases(work):
    """Cases run and the lines of those that failed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    work.mkdir(parents=True, exist_ok=True)

    # An ideal converter whose fine path runs SKEW_NS behind the coarse path
    params = work / "ideal.params"
    params.write_text("\n".join(ideal_parameter_lines(skew=SKEW_NS)) + "\n")

    binary = work / f"{TOP}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(binary), *map(str, SOURCES)],
                           capture_output=True, text=True)
    (work / f"{TOP}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on {TOP}:\n{built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}"], capture_output=True, text=True,
                         cwd=work)
    (work / f"{TOP}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {TOP} (exit {ran.returncode}):\n{ran.stdout}{ran.stderr}")

    summaries = SUMMARY.findall(ran.stdout)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary from {TOP}, found {len(summaries)}")
    cases, failures = map(int, summaries[0])
    failed = [line for line in ran.stdout.splitlines() if line.startswith("FAIL ")]
    if cases == 0 or len(failed) != failures:
        raise BenchError(f"{TOP} ran {cases} cases and counts {failures} failures but lists {len(failed)}")
    return cases, failed


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder_bench")
    cases, failed = model_cases(work / "model_cases")
    for line in failed:
        print(line)
    print(f"cases: {cases}")
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"encoder bench: {error}", file=sys.stderr)
        sys.exit(1)
