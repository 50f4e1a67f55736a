import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow_figures  # noqa: E402

SLOW = """\
Startpoint: pd (input port clocked by clk)
   13.349   slack (MET)
corner slow setup 13.3488 ns
corner slow hold 0.6010 ns
"""

FAST = """\
corner fast setup 15.1603 ns
corner fast hold -0.0250 ns
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0199]   Number of violations = 2.
"""

DRC_REPORT = """\
  violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 2.2 ) - ( 10.3, 2.4 ) on Layer met1
  violation type: Metal Spacing
    srcs: net3 net4
    bbox = ( 5.1, 7.2 ) - ( 5.3, 7.4 ) on Layer met2
"""


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_over_corners(order):
    texts = {"slow": SLOW, "fast": FAST}
    worst, per_corner = flow_figures.worst_slacks([(name, texts[name], name) for name in order])
    assert worst == {"setup": 13.3488, "hold": -0.025}
    assert per_corner["fast"]["setup"] == 15.1603


def test_one_corner_fails():
    with pytest.raises(flow_figures.ReportError, match="both corners"):
        flow_figures.worst_slacks([("slow", SLOW, "slow")])


@pytest.mark.parametrize("text", [
    "",
    "corner slow setup 13.3488 ns\n",
    "corner slow setup 13.3488 ns\ncorner slow hold INF ns\n",
    "corner slow setup 13.3488 ns\ncorner slow hold 1000000000000000019884624838656.0000 ns\n",
    "corner slow setup 13.3488 ns\ncorner slow hold 0.6x ns\n",
    "Error: read_spef failed\n",
])
def test_garbled_report_fails(text):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slacks([("slow", text, "slow"), ("fast", FAST, "fast")])


def test_corner_mixed_up_fails():
    with pytest.raises(flow_figures.ReportError, match="expected"):
        flow_figures.worst_slacks([("slow", FAST, "slow"), ("fast", FAST, "fast")])


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_figures.ReportError, match="cannot read"):
        flow_figures.read(tmp_path / "sta_slow.rpt")


def test_violations_counted():
    assert flow_figures.drc_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_clean_route():
    assert flow_figures.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("report, log", [
    ("", ""),
    (DRC_REPORT, "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("garbage\n", "[INFO DRT-0199]   Number of violations = 0.\n"),
])
def test_unreadable_routing_fails(report, log):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.drc_violations(report, log)


def test_command_fails_without_reports(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", [
        "flow_figures.py", "--sta", "slow=%s" % (tmp_path / "a.rpt"),
        "--sta", "fast=%s" % (tmp_path / "b.rpt"),
        "--drc", str(tmp_path / "drc.rpt"), "--route-log", str(tmp_path / "route.log")])
    with pytest.raises(SystemExit) as exit_info:
        flow_figures.main()
    assert exit_info.value.code != 0
    assert "=" not in capsys.readouterr().out
