# ---------------------------------------------------------------------------
# test_encoder_flow.py: flow script readers on made-up reports
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import encoder_flow as flow  # noqa: E402

REPORT = """\
Startpoint: comparators[3] (input port clocked by clk)
slack setup slow 1.0415291146559547
slack hold slow 0.9779115571888664
slack setup fast 1.5753121475388743
slack hold fast 0.2840363580287279
routed 1
[INFO ANT-0002] Found 0 net violations.
antenna violations 0
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 21.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0199]   Number of violations = 0.
"""

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>m1.1</name></category></categories>
 <items>{}</items>
</report-database>
"""
ITEM = "<item><category>'m1.1'</category><cell>gibfold_encoder</cell><values><value>box: (0,0;1,1)</value></values></item>"


# ---------------------------------------------------------------------------
# Timing report
# ---------------------------------------------------------------------------

def test_report_gives_each_slack():
    slacks, antennas = flow.parse_report(REPORT)
    assert slacks["setup", "slow"] == pytest.approx(1.04153, abs=1e-5)
    assert slacks["hold", "fast"] == pytest.approx(0.28404, abs=1e-5)
    assert min(slacks.values()) == pytest.approx(0.28404, abs=1e-5)
    assert antennas == 0


@pytest.mark.parametrize("first, second", [("-0.25", "0.5"), ("0.5", "-0.25")])
def test_worst_slack_in_either_order(first, second):
    text = REPORT.replace("1.0415291146559547", first).replace("0.2840363580287279", second)
    slacks, _ = flow.parse_report(text)
    assert min(slacks.values()) == -0.25


def test_report_counts_antennas():
    _, antennas = flow.parse_report(REPORT.replace("antenna violations 0", "antenna violations 4"))
    assert antennas == 4


@pytest.mark.parametrize("old, new", [
    ("slack hold fast 0.2840363580287279\n", ""),
    ("0.2840363580287279", "1e+30"),
    ("0.2840363580287279", "nan"),
    ("0.2840363580287279", "garbled"),
    ("slack hold fast", "slack hold typical"),
    ("routed 1", "routed 0"),
    ("routed 1\n", ""),
    ("antenna violations 0\n", ""),
    ("antenna violations 0", "antenna violations many"),
])
def test_report_refuses_missing_or_garbled_lines(old, new):
    assert old in REPORT
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT.replace(old, new))


# ---------------------------------------------------------------------------
# Routing and DRC
# ---------------------------------------------------------------------------

def test_route_log_gives_last_count():
    assert flow.parse_route_log(ROUTE_LOG) == 0
    assert flow.parse_route_log(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 7.\n") == 7
    with pytest.raises(flow.FlowError):
        flow.parse_route_log("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_drc_items_are_counted():
    assert flow.count_drc_items(LYRDB.format("")) == 0
    assert flow.count_drc_items(LYRDB.format(ITEM * 3)) == 3


@pytest.mark.parametrize("text", [
    "",
    LYRDB.format(ITEM)[:-30],
    "<report-database><categories/></report-database>",
    "<other><items/></other>",
])
def test_drc_report_refuses_garbled_input(text):
    with pytest.raises(flow.FlowError):
        flow.count_drc_items(text)


# ---------------------------------------------------------------------------
# Settings and deck
# ---------------------------------------------------------------------------

def test_variables_are_read():
    text = "RESULTS_DIR: /tmp/results\nSLOW_LIB_FILES: a.lib b.lib\n"
    values = flow.parse_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values == {"RESULTS_DIR": "/tmp/results", "SLOW_LIB_FILES": "a.lib b.lib"}
    with pytest.raises(flow.FlowError, match="FAST_LIB_FILES"):
        flow.parse_variables(text + "FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])


def test_deck_runs_on_one_thread(tmp_path):
    source = tmp_path / "kit.lydrc"
    source.write_text("deep\nthreads(4)\nreport('x')\n")
    flow.one_thread_deck(source, tmp_path / "one.lydrc")
    assert (tmp_path / "one.lydrc").read_text() == "deep\nthreads(1)\nreport('x')\n"
    source.write_text("deep\n")
    with pytest.raises(flow.FlowError):
        flow.one_thread_deck(source, tmp_path / "one.lydrc")
