# ---------------------------------------------------------------------------
# test_encoder_bench.py: reset test reader and known reset faults
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import encoder  # noqa: E402

CLEAN = "gibfold_encoder_reset_tb: 8 samples of 6 bits, 0 unknown\n"
TWO_UNKNOWN = (
    "UNKNOWN in reset, inputs unknown: code[0] is x at 21000\n"
    "UNKNOWN in reset, inputs unknown: code[5] is z at 21000\n"
    "gibfold_encoder_reset_tb: 8 samples of 6 bits, 2 unknown\n"
)


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_reader_counts_listed_bits():
    assert encoder.parse_reset(CLEAN) == 0
    assert encoder.parse_reset(TWO_UNKNOWN) == 2


@pytest.mark.parametrize("text", [
    "",
    "gibfold_encoder_reset_tb: 8 samples of 6 bits\n",
    CLEAN + CLEAN,
    "gibfold_encoder_reset_tb: 0 samples of 6 bits, 0 unknown\n",
    TWO_UNKNOWN.replace("2 unknown", "1 unknown"),
    TWO_UNKNOWN.replace("8 samples", "0 samples"),
])
def test_reader_refuses_garbled_output(text):
    with pytest.raises(encoder.BenchError):
        encoder.parse_reset(text)


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------

def test_encoder_leaves_no_unknown_output(tmp_path):
    assert encoder.reset_test(tmp_path) == 0


def test_missing_output_reset_is_caught(tmp_path):
    # Without its reset, the output register stays x for the five samples
    # taken in reset and is loaded with known inputs only after release.
    source = encoder.ENCODER.read_text()
    assert source.count("code <= '0;") == 1
    broken = tmp_path / "gibfold_encoder.sv"
    broken.write_text(source.replace("code <= '0;", "code <= code;"))
    assert encoder.reset_test(tmp_path / "run", broken) == 5 * 6


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "gibfold_encoder.sv"
    broken.write_text(encoder.ENCODER.read_text().replace("endmodule", ""))
    with pytest.raises(encoder.BenchError, match="iverilog failed"):
        encoder.reset_test(tmp_path / "run", broken)
