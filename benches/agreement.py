#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# agreement.py: model against transistor transition levels after trim
# ---------------------------------------------------------------------------

import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from gibfold.agreement import COMPARED, level_errors, transistor_levels, worst_error  # noqa: E402
from gibfold.modelparams import differential, read_columns, read_trips  # noqa: E402
from gibfold.transitions import COMPARATORS  # noqa: E402

# ---------------------------------------------------------------------------
# Trimmed sweep
# ---------------------------------------------------------------------------

SWEEP_FROM      = -34.5
SWEEP_TO        = 33.5
SWEEP_STEP      = 0.05
RESULT          = "agreement.json"
TRIM_SCRIPT     = "trim.cmd"
RECORD          = "trimmed.txt"


def finish_lines(folder):
    """Control lines after the offset search: model and trim codes, then the trimmed sweep."""
    return [
        "",
        "* Model, its trim codes and trip levels, from this run's block records",
        f"shell {sys.executable} {Path(__file__).resolve()} --model {folder}",
        f"source {TRIM_SCRIPT}",
        "",
        # The search's stop points would also halt the DC sweep
        "* Trimmed slices, injections off, the input swept with CLK low",
        "delete all",
        f"save {' '.join(model.TOTAL)}",
        f"dc vlevel {SWEEP_FROM * model.LSB:.9g} {SWEEP_TO * model.LSB:.9g} {SWEEP_STEP * model.LSB:.9g}",
        f"wrdata {RECORD} {' '.join(model.TOTAL)}",
    ]


# ---------------------------------------------------------------------------
# Model step, run by ngspice between the search and the trimmed sweep
# ---------------------------------------------------------------------------

def model_step(folder, vdd):
    lines, _ = model.model_parameters(folder, vdd)
    trips, _ = model.comparator_offsets(folder, vdd)
    params = folder / "model.params"
    params.write_text("\n".join(lines) + "\n")

    binary = folder / "gibfold_model_runs.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "gibfold_model_runs", "-o", str(binary),
                            *map(str, model.MODEL_SOURCES)], capture_output=True, text=True)
    if built.returncode != 0:
        raise ValueError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    untrimmed_run, trimmed_run = folder / "untrimmed", folder / "trimmed"
    model.run_model(untrimmed_run, binary, params, [model.START_CODE] * COMPARATORS, ["trips"])
    codes = model.trim_codes(model.threshold_errors(read_trips(untrimmed_run / "trips.txt")))
    model.run_model(trimmed_run, binary, params, codes, ["trips"])
    levels = read_trips(trimmed_run / "trips.txt")

    commands = [f"alter vcode{k} dc = {code - model.START_CODE}" for k, code in enumerate(codes)]
    commands += [f"alter iinj{k} dc = 0" for k in range(COMPARATORS)]
    (folder / TRIM_SCRIPT).write_text("*ng_script\n" + "\n".join(commands) + "\n")
    (folder / RESULT).write_text(json.dumps({"codes": codes, "trips": trips,
                                             "levels": {str(j): level for j, level in levels.items()}}))


# ---------------------------------------------------------------------------
# Transistor levels and figures
# ---------------------------------------------------------------------------

def read_result(path):
    result = json.loads(Path(path).read_text())
    try:
        codes = [int(code) for code in result["codes"]]
        trips = [float(value) for value in result["trips"]]
        levels = {int(j): float(level) for j, level in result["levels"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ValueError(f"{path}: garbled model result ({error!r})") from None
    if len(codes) != COMPARATORS or len(trips) != COMPARATORS:
        raise ValueError(f"{path}: expected {COMPARATORS} codes and trips, got {len(codes)} and {len(trips)}")
    return codes, trips, levels


def compare(folder):
    """Errors of the compared transitions, the interpolation gaps and the trim codes."""
    codes, trips, model_levels = read_result(folder / RESULT)
    volts, data = read_columns(folder / RECORD, model.TOTAL, "v-sweep")
    expected = int(round((SWEEP_TO - SWEEP_FROM) / SWEEP_STEP)) + 1
    if volts.size != expected:
        raise ValueError(f"{folder / RECORD}: {volts.size} sweep points, expected {expected}")
    levels, spread = transistor_levels(volts / model.LSB, differential(data), trips)
    return level_errors(model_levels, levels), spread, codes


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return model.cpu_seconds() + own.ru_utime + own.ru_stime


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, help="fit the model to the block records in this folder")
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.model:
        try:
            model_step(args.model, vdd)
        except (OSError, ValueError) as error:
            sys.exit(f"agreement: the model step failed: {error}")
        return

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "agreement")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = model.prepare(folder)

    # Block runs, model step and trimmed sweep in one ngspice process
    blocks = folder / "blocks"
    deck = model.block_deck(blocks, header, netlist, vdd, own_codes=True, after=finish_lines(blocks))
    model.simulate(blocks, deck, ["sweep.txt", "codes.txt", "bandwidth.txt", "ramp.txt", "search.txt",
                                  "search.json", RESULT, RECORD])
    try:
        errors, spread, codes = compare(blocks)
        transition, error = worst_error(errors)
    except (OSError, ValueError) as error:
        sys.exit(f"agreement: no comparison: {error}")
    cpu = cpu_seconds()

    print("trim codes: " + " ".join(map(str, codes)))
    print(f"level_error_max_lsb = {error:.4f}")
    print(f"level_error_worst_transition = {transition}")
    print(f"level_error_worst_signed_lsb = {errors[transition]:.4f}")
    print(f"level_error_rms_lsb = {np.sqrt(np.mean(np.square(list(errors.values())))):.4f}")
    print(f"levels_compared = {len(errors)}")
    print(f"level_interpolation_max_lsb = {max(spread[j] for j in COMPARED):.2e}")
    print(f"cpu_minutes = {cpu / 60:.2f}")


if __name__ == "__main__":
    main()
