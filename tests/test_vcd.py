# ---------------------------------------------------------------------------
# test_vcd.py: encoder codes from an eprvcd dump
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gibfold.vcd import read_vcd, word_at

CASE = Path(__file__).resolve().parent / "cases" / "encoder_codes.vcd"
BITS = ["q5", "q4", "q3", "q2", "q1", "q0"]


def test_codes_of_the_encoder_ramp():
    # The cosim ramp steps the comparator code by one every 10 ns from code -4, clamped at 0
    signals = read_vcd(CASE)
    when = np.arange(3, 30) * 10e-9 + 2e-9
    assert word_at(signals, BITS, when, "dclk").tolist() == [0] * 4 + list(range(1, 24))


def test_bit_order_matters():
    signals = read_vcd(CASE)
    assert word_at(signals, BITS, [142e-9], "dclk").tolist() == [0b001000]
    assert word_at(signals, BITS[::-1], [142e-9], "dclk").tolist() == [0b000100]


def test_a_cut_dump_fails(tmp_path):
    text = CASE.read_text()
    (tmp_path / "cut.vcd").write_text(text[: text.index("#150")])
    with pytest.raises(ValueError, match="ends before"):
        word_at(read_vcd(tmp_path / "cut.vcd"), BITS, [200e-9], "dclk")


@pytest.mark.parametrize("old, new, message", [
    ("$timescale 1 fs $end", "", "no timescale"),
    ("$timescale 1 fs $end", "$timescale 1 parsec $end", "timescale"),
    ("#15076000\n1'", "#15076000\n1?", "unreadable change"),
    ("#15076000", "#15076x00", "unreadable time"),
])
def test_garbled_dumps_fail(tmp_path, old, new, message):
    text = CASE.read_text()
    assert old in text
    (tmp_path / "bad.vcd").write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_vcd(tmp_path / "bad.vcd")


def test_unknown_bit_or_signal_fails(tmp_path):
    text = CASE.read_text().replace("#15076000\n1'", "#15076000\nx'", 1)
    (tmp_path / "x.vcd").write_text(text)
    with pytest.raises(ValueError, match="unknown"):
        word_at(read_vcd(tmp_path / "x.vcd"), BITS, [17e-9], "dclk")
    with pytest.raises(ValueError, match="no signal"):
        word_at(read_vcd(CASE), ["q6"], [17e-9], "dclk")
