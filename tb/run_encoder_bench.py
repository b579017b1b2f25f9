#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_encoder_bench.py: encoder cases through the model in Icarus
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gibfold.modelparams import ideal_parameter_lines  # noqa: E402

SOURCES = [ROOT / "tb" / "gibfold_model_encoder_tb.sv", ROOT / "model" / "gibfold_model.sv",
           ROOT / "rtl" / "gibfold_encoder.sv"]
SKEW_NS = 1.0
SUMMARY = re.compile(r"^gibfold_model_encoder_tb: (\d+) cases, (\d+) failures$", re.M)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "encoder_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # An ideal converter whose fine path runs SKEW_NS behind the coarse path
    params = folder / "ideal.params"
    params.write_text("\n".join(ideal_parameter_lines(skew=SKEW_NS)) + "\n")

    binary = folder / "gibfold_model_encoder_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "gibfold_model_encoder_tb", "-o", str(binary),
                            *map(str, SOURCES)], capture_output=True, text=True)
    if built.returncode != 0:
        sys.exit(f"encoder bench: iverilog failed:\n{built.stdout}{built.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    summary = SUMMARY.search(run.stdout)
    if run.returncode != 0 or not summary:
        sys.exit(f"encoder bench: the simulation failed (exit {run.returncode}); see {folder / 'vvp.log'}")

    for line in run.stdout.splitlines():
        if line.startswith("FAIL "):
            print(line)
    print(f"cases: {summary.group(1)}")
    print(f"failures = {summary.group(2)}")


if __name__ == "__main__":
    main()
