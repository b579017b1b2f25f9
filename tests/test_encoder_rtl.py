# ---------------------------------------------------------------------------
# tests/test_encoder_rtl.py: encoder RTL in Icarus against the decoder
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from gibfold.decode import decode
from gibfold.transitions import ideal_comparators
from test_decode import read_cases

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "gibfold_encoder.sv", ROOT / "tb" / "gibfold_encoder_tb.sv"]


def vector_set():
    """Every code from -4 to 67, each with every single bubble, the
    hand-worked cases and a fixed set of random patterns."""
    levels = np.arange(-4, 68) - 31.5
    pattern, high, low = ideal_comparators(levels)
    bubbles = pattern[:, None, :] ^ np.eye(16, dtype=np.uint8)[None, :, :]
    bits = [pattern, bubbles.reshape(-1, 16)]
    highs = [high, np.repeat(high, 16)]
    lows = [low, np.repeat(low, 16)]

    cases = read_cases()
    bits.append(np.array([row[0] for row in cases], dtype=np.uint8))
    highs.append(np.array([row[1] for row in cases]))
    lows.append(np.array([row[2] for row in cases]))

    generator = np.random.default_rng(20261219)
    bits.append(generator.integers(0, 2, size=(1000, 16)))
    highs.append(generator.integers(0, 2, size=1000))
    lows.append(generator.integers(0, 2, size=1000))

    bits, highs, lows = np.concatenate(bits), np.concatenate(highs), np.concatenate(lows)
    return bits, highs, lows, decode(bits, highs, lows)


def write_vectors(path, bits, highs, lows, codes):
    words = bits @ (1 << np.arange(16))
    lines = [f"{w:04x} {h} {l} {c}" for w, h, l, c in zip(words, highs, lows, codes)]
    path.write_text("\n".join(lines) + "\n")


def run_bench(tmp_path, vectors):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "gibfold_encoder_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}"],
                          capture_output=True, text=True, timeout=300)


def test_rtl_matches_reference_decoder(tmp_path):
    bits, highs, lows, codes = vector_set()
    assert np.all(np.abs(codes[:72] - np.clip(np.arange(-4, 68), 0, 63)) == 0)
    vectors = tmp_path / "vectors.txt"
    write_vectors(vectors, bits, highs, lows, codes)

    result = run_bench(tmp_path, vectors)
    summary = re.search(r"gibfold_encoder_tb: (\d+) vectors, (\d+) failures", result.stdout)
    assert result.returncode == 0 and summary, result.stdout + result.stderr
    assert int(summary.group(1)) == len(codes)
    assert int(summary.group(2)) == 0


def test_bench_catches_a_wrong_code(tmp_path):
    bits, highs, lows, codes = vector_set()
    wrong = codes.copy()
    wrong[40] ^= 1
    vectors = tmp_path / "vectors.txt"
    write_vectors(vectors, bits, highs, lows, wrong)

    result = run_bench(tmp_path, vectors)
    assert result.returncode != 0
    assert "FAIL vector 40:" in result.stdout


def test_bench_refuses_garbled_vectors(tmp_path):
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("ffff 1 1 63\nzz\n")
    result = run_bench(tmp_path, vectors)
    assert result.returncode != 0
    assert "garbled line" in result.stdout + result.stderr

    result = run_bench(tmp_path, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
