# ---------------------------------------------------------------------------
# test_headroom.py: saturation margins from show output
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from gibfold import headroom
from gibfold.headroom import evaluation_margins, margins, pair_transition, read_columns, read_margins, worst

CASES = Path(__file__).parent / "cases"


def small():
    return read_margins((CASES / "margins_small.txt").read_text())


def clocked():
    return read_columns((CASES / "evaluation_small.txt").read_text())


COMPARATORS = ("xcomp0", "xslice1.xcomp")


def test_known_margins():
    judged = margins(small())
    assert judged[(-31.0, "core.xma0_0")] == pytest.approx(0.100)
    assert judged[(-31.0, "core.xmb0_0")] == pytest.approx(0.070)
    assert judged[(-31.0, "comparator.xcomp0.xminp[0]")] == pytest.approx(0.095)
    assert judged[(-6.0, "core.xmt2_1")] == pytest.approx(0.030)
    assert judged[(-6.0, "pre6.xm2")] == pytest.approx(0.240)


def test_far_pairs_and_held_pairs_are_left_out():
    judged = margins(small())
    # folder 1 pair 1 sits at transition 22, far from -31 LSB (transition 1)
    assert (-31.0, "core.xma1_1") not in judged
    assert (-31.0, "core.xma1_4") not in judged
    # preamp 0 sits at transition 2, far from -6 LSB (transition 26)
    assert (-6.0, "pre0.xm1") not in judged


def test_worst_in_both_orders():
    first = {(-31.0, "a"): 0.2, (31.0, "b"): -0.1}
    second = {(31.0, "b"): -0.1, (-31.0, "a"): 0.2}
    assert worst(first) == worst(second) == (-0.1, 31.0, "b")
    assert worst(margins(small()))[2] == "core.xmt2_1"


def test_pair_transitions():
    assert pair_transition("core.xma2_1") == 26
    assert pair_transition("core.xmb0_4") == 66
    assert pair_transition("core.xma3_4") == -2
    assert pair_transition("pre15.xm3") == 62
    assert pair_transition("prelo.xm1") == -2
    assert pair_transition("pathmsbhi.xmb") == 40
    assert pair_transition("pre3.xm5") is None
    assert pair_transition("replica0.xm1") is None


def test_missing_value_fails():
    text = "point 0\ndevice core.xmt0_0\n id 1e-4\n vds 0.3\n"
    with pytest.raises(ValueError, match="lacks vdsat"):
        read_margins(text)


def test_garbled_value_fails():
    text = "point 0\ndevice core.xmt0_0\n id 1e-4\n vds nan\n vdsat 0.1\n"
    with pytest.raises(ValueError, match="not finite"):
        read_margins(text)


def test_empty_input_fails():
    with pytest.raises(ValueError, match="no operating point"):
        read_margins("")


def test_device_before_point_fails():
    with pytest.raises(ValueError, match="before any point"):
        read_margins("device core.xmt0_0\n")


# ---------------------------------------------------------------------------
# Extracted core names
# ---------------------------------------------------------------------------

CORE = """* extracted
.subckt gibfold_core VSS VTAIL VCAS IN0P IN0N INHIP OUT0P
X0 tf0_4 INHIP fp0 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.7
X1 fn1 VCAS tf1_4 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.7
X2 tf2_0 VTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1.3
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4
X4 OUT0P VCAS fp0 VSS sky130_fd_pr__nfet_01v8 w=16 l=4
X5 VSS VTAIL tf2_0 VSS sky130_fd_pr__nfet_01v8 w=10 l=1.3
X6 fp1 VSS tf1_4 VSS sky130_fd_pr__nfet_01v8 w=9 l=0.7
.ends
"""


def test_core_names_from_nets():
    names = headroom.core_names(CORE)
    assert names == {"core.x0": "core.xma0_4", "core.x1": "core.xmb1_4", "core.x2": "core.xmt2_0.0",
                     "core.x4": "core.xmd0p[0]", "core.x5": "core.xmt2_0.1", "core.x6": "core.xma1_4"}


def test_core_names_reject_unknown_device():
    with pytest.raises(ValueError, match="no known role"):
        headroom.core_names(CORE.replace("X4 OUT0P VCAS fp0", "X4 OUT0P IN0P OUT0P"))


def test_core_names_need_the_core():
    with pytest.raises(ValueError, match="no gibfold_core"):
        headroom.core_names("* nothing\n")


def test_rename_core_drops_dummies_and_needs_every_device():
    names = headroom.core_names(CORE)
    values = {"id": 1e-5, "vds": 0.3, "vdsat": 0.1}
    points = {-31.0: {f"core.x{n}": dict(values) for n in range(7)} | {"pre0.xm1": dict(values)}}
    renamed = headroom.rename_core(points, names)
    assert set(renamed[-31.0]) == set(names.values()) | {"pre0.xm1"}
    del points[-31.0]["core.x4"]
    with pytest.raises(ValueError, match="lacks core devices"):
        headroom.rename_core(points, names)


def test_evaluation_margins_of_the_losers():
    judged = evaluation_margins(clocked(), COMPARATORS, (-6.5, 9.5), ("xcomp0",))
    assert judged[(-6.5, "comparator.xcomp0.xmoutn")] == pytest.approx(0.07)
    assert judged[(9.5, "comparator.xcomp0.xmoutp")] == pytest.approx(0.09)
    assert judged[(9.5, "comparator.xslice1.xcomp.xmoutp")] == pytest.approx(0.05)
    assert judged[(-6.5, "comparator.xcomp0.xmocasn")] == pytest.approx(1.0)
    assert worst(judged) == (pytest.approx(0.05), 9.5, "comparator.xslice1.xcomp.xmoutp")


def test_winners_and_clock_low_points_are_left_out():
    judged = evaluation_margins(clocked(), COMPARATORS, (-6.5, 9.5), ())
    # xcomp0's P side wins the first evaluation, with 0.02 V across its copy device
    assert (-6.5, "comparator.xcomp0.xmoutp") not in judged
    assert (-6.5, "comparator.xcomp0.xmocasp") not in judged
    # every device dips to 10 mV at 7 ns, with the clock low
    assert min(judged.values()) == pytest.approx(0.05)
    assert len(judged) == 2 * 2 * 2


def test_a_side_that_never_lost_fails():
    with pytest.raises(ValueError, match="xslice1.xcomp lost only on side p"):
        evaluation_margins(clocked(), COMPARATORS, (-6.5, 9.5), COMPARATORS)


def test_an_unresolved_latch_fails():
    columns = clocked()
    columns["xcomp0.latchp"][12] = 0.9
    columns["xcomp0.latchn"][12] = 0.8
    with pytest.raises(ValueError, match=r"xcomp0 did not resolve at \+9.5 LSB"):
        evaluation_margins(columns, COMPARATORS, (-6.5, 9.5), ())


def test_missing_evaluations_and_vectors_fail():
    with pytest.raises(ValueError, match="2 evaluations ended in the run, expected 3"):
        evaluation_margins(clocked(), COMPARATORS, (-6.5, 9.5, 1.5), ())
    with pytest.raises(ValueError, match="lacks xslice2.xcomp.latchp"):
        evaluation_margins(clocked(), ("xslice2.xcomp",), (-6.5, 9.5), ())
    columns = clocked()
    columns["clk_buf"][:] = 0.0
    with pytest.raises(ValueError, match="never evaluated"):
        evaluation_margins(columns, COMPARATORS, (-6.5, 9.5), ())


def test_an_evaluation_cut_short_fails():
    columns = {name: values[:11] for name, values in clocked().items()}
    with pytest.raises(ValueError, match="1 evaluations ended"):
        evaluation_margins(columns, COMPARATORS, (-6.5, 9.5), ())


def test_a_short_row_fails():
    text = (CASES / "evaluation_small.txt").read_text().splitlines()
    text[3] = " ".join(text[3].split()[:-1])
    with pytest.raises(ValueError, match="line 4: 21 values for 22 vectors"):
        read_columns("\n".join(text))
