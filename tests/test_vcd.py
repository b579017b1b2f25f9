# ---------------------------------------------------------------------------
# test_vcd.py: encoder codes from an eprvcd dump
# ---------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from gibfold.vcd import read_vcd, word_at

# A short eprvcd dump of the encoder ramp, written by each test that needs it
# because the project commits no waveform files
DUMP = """$date $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! dclk $end
$var wire 1 " q5 $end
$var wire 1 # q4 $end
$var wire 1 $ q3 $end
$var wire 1 % q2 $end
$var wire 1 & q1 $end
$var wire 1 ' q0 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
0%
0&
0'
$end
#74000
1!
#5065999
0!
#10066000
1!
#15066000
0!
#15076000
1'
#20080000
1!
#25080000
0!
#25090000
0'
#30080000
1!
#35080000
0!
#40080000
1!
#45080000
0!
#50079999
1!
#55079999
0!
#60079999
1!
#65080000
0!
#65089999
1'
#70079999
1!
#75080000
0!
#75090000
1&
0'
#80079999
1!
#85079999
0!
#85089999
1'
#90079999
1!
#95079999
0!
#95089999
1%
0&
0'
#100079999
1!
#105079999
0!
#105089999
1'
#110079999
1!
#115080000
0!
#115090000
1&
0'
#120080000
1!
#125080000
0!
#125090000
1'
#130080000
1!
#135080000
0!
#135090000
1$
0%
0&
0'
#140080000
1!
#145080000
0!
#145090000
1'
#150080000
1!
#155080000
0!
#155090000
1&
0'
#160080000
1!
#165080000
0!
#165090000
1'
#170080000
1!
#175080000
0!
#175090000
1%
0&
0'
#180080000
1!
#185080000
0!
#185090000
1'
#190080000
1!
#195080000
0!
#195090000
1&
0'
#200080000
1!
#205080000
0!
#205090000
1'
#210080000
1!
#215080000
0!
#215090000
1#
0$
0%
0&
0'
#220080000
1!
#225080000
0!
#225090000
1'
#230080000
1!
#235080000
0!
#235090000
1&
0'
#240080000
1!
#245080000
0!
#245090000
1'
#250080000
1!
#255080000
0!
#255090000
1%
0&
0'
#260080000
1!
#265080000
0!
#265090000
1'
#270080000
1!
#275080000
0!
#275090000
1&
0'
#280080000
1!
#285080000
0!
#285090000
1'
#290080000
1!
#295080000
0!
#295090000
1$
0%
0&
0'


"""
BITS = ["q5", "q4", "q3", "q2", "q1", "q0"]


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "encoder_codes.vcd"
    path.write_text(DUMP)
    return path


def test_codes_of_the_encoder_ramp(case):
    # The cosim ramp steps the comparator code by one every 10 ns from code -4, clamped at 0
    signals = read_vcd(case)
    when = np.arange(3, 30) * 10e-9 + 2e-9
    assert word_at(signals, BITS, when, "dclk").tolist() == [0] * 4 + list(range(1, 24))


def test_bit_order_matters(case):
    signals = read_vcd(case)
    assert word_at(signals, BITS, [142e-9], "dclk").tolist() == [0b001000]
    assert word_at(signals, BITS[::-1], [142e-9], "dclk").tolist() == [0b000100]


def test_a_cut_dump_fails(tmp_path, case):
    text = case.read_text()
    (tmp_path / "cut.vcd").write_text(text[: text.index("#150")])
    with pytest.raises(ValueError, match="ends before"):
        word_at(read_vcd(tmp_path / "cut.vcd"), BITS, [200e-9], "dclk")


@pytest.mark.parametrize("old, new, message", [
    ("$timescale 1 fs $end", "", "no timescale"),
    ("$timescale 1 fs $end", "$timescale 1 parsec $end", "timescale"),
    ("#15076000\n1'", "#15076000\n1?", "unreadable change"),
    ("#15076000", "#15076x00", "unreadable time"),
])
def test_garbled_dumps_fail(tmp_path, case, old, new, message):
    text = case.read_text()
    assert old in text
    (tmp_path / "bad.vcd").write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        read_vcd(tmp_path / "bad.vcd")


def test_unknown_bit_or_signal_fails(tmp_path, case):
    text = case.read_text().replace("#15076000\n1'", "#15076000\nx'", 1)
    (tmp_path / "x.vcd").write_text(text)
    with pytest.raises(ValueError, match="unknown"):
        word_at(read_vcd(tmp_path / "x.vcd"), BITS, [17e-9], "dclk")
    with pytest.raises(ValueError, match="no signal"):
        word_at(read_vcd(case), ["q6"], [17e-9], "dclk")
