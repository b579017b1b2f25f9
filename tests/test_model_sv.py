# ---------------------------------------------------------------------------
# tests/test_model_sv.py: the real-number model in Icarus, known answers
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gibfold.linearity import dnl, falling_steps, missing_codes
from gibfold.modelparams import ideal_parameter_lines, read_codes, read_trips

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "gibfold_model_runs.sv", ROOT / "model" / "gibfold_model.sv",
           ROOT / "rtl" / "gibfold_encoder.sv"]
AMPLITUDE_UA = 10.0
RANGE_LSB = 5.5


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    path = tmp_path_factory.mktemp("model") / "runs.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "gibfold_model_runs", "-o", str(path), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return path


def run(binary, folder, lines, codes=None, outputs=("trips",)):
    (folder / "model.params").write_text("\n".join(lines) + "\n")
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in (codes or [16] * 16)))
    arguments = [f"+model_params={folder / 'model.params'}", f"+trim_codes={folder / 'codes.txt'}"]
    arguments += [f"+{name}={folder / (name + '.txt')}" for name in outputs]
    return subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True, timeout=600)


def changed(lines, name, value):
    """Parameter lines with the line that starts with `name` replaced."""
    return [f"{name} {value}" if line.startswith(name + " ") else line for line in lines]


def pair_overdrive(current):
    """Overdrive, in fold ranges, at which a square-law pair gives current / amplitude."""
    ratio = current / AMPLITUDE_UA
    return math.sqrt(1 - math.sqrt(1 - ratio ** 2))


def test_ideal_model_trips_on_its_ladder(binary, tmp_path):
    result = run(binary, tmp_path, ideal_parameter_lines())
    assert result.returncode == 0, result.stdout + result.stderr
    trips = read_trips(tmp_path / "trips.txt")
    assert max(abs(level - (j - 32)) for j, level in trips.items()) < 1e-6


def test_crossing_error_offset_and_trim_move_a_trip(binary, tmp_path):
    # Comparator 0 at transition 34 sees folder 0's own pair alone, A * g((x - 2) / R)
    lines = changed(ideal_parameter_lines(), "crossing 34", "0.3")
    lines = changed(lines, "offset 0", "4.0")
    lines = changed(lines, "trim 0 16", "1.0")
    lines = changed(lines, "trim 0 20", "-2.0")
    lines = changed(lines, "fold", f"{RANGE_LSB}")

    result = run(binary, tmp_path, lines)
    assert result.returncode == 0, result.stdout + result.stderr
    trips = read_trips(tmp_path / "trips.txt")
    assert trips[34] == pytest.approx(2 + 0.3 + RANGE_LSB * pair_overdrive(3.0), abs=1e-6)
    assert trips[18] == pytest.approx(-14 - RANGE_LSB * pair_overdrive(3.0), abs=1e-6)
    assert trips[35] == pytest.approx(3.0, abs=1e-6)

    result = run(binary, tmp_path, lines, codes=[20] + [16] * 15)
    assert result.returncode == 0, result.stdout + result.stderr
    assert read_trips(tmp_path / "trips.txt")[34] == pytest.approx(2 + 0.3 + RANGE_LSB * pair_overdrive(6.0), abs=1e-6)


def test_ideal_ramp_is_linear(binary, tmp_path):
    result = run(binary, tmp_path, ideal_parameter_lines(skew=0.3), outputs=("ramp",))
    assert result.returncode == 0, result.stdout + result.stderr
    codes = read_codes(tmp_path / "ramp.txt", 65536)
    assert np.max(np.abs(dnl(codes))) < 0.002
    assert missing_codes(codes) == []
    assert falling_steps(codes) == 0


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1], "ends without its end line"),
    (lambda lines: lines[:100] + lines[101:], "holds 1 reference, 1 fold, 1 pole, 1 skew, 4 amplitude, 65 crossing, 511 trim"),
    (lambda lines: changed(lines, "pole", "x"), "garbled pole line"),
    (lambda lines: ["volume 11"] + lines, "unknown parameter volume"),
    (lambda lines: changed(lines, "offset 3", "2") + [], None),
])
def test_cut_and_garbled_parameters_fail(binary, tmp_path, edit, message):
    result = run(binary, tmp_path, edit(ideal_parameter_lines()))
    if message is None:
        assert result.returncode == 0, result.stdout + result.stderr
    else:
        assert result.returncode != 0
        assert message in result.stdout + result.stderr
