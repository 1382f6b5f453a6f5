import pytest

from bedsha import flow
from bedsha.spectrum import MeasurementError

TIMING_LOG = """[INFO RCX-0443] 69 nets finished
slack setup slow 14.612141243909456
slack hold slow 0.36758475081987196
slack setup fast 15.308812428813885
slack hold fast 0.12303802769318187
Startpoint: reset_stages[1]$_DFF_PN0_
          14.61   slack (MET)
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 70% with 1 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


def test_known_timing_log_gives_four_slacks():
    slacks = flow.read_slacks(TIMING_LOG)
    assert slacks == {("setup", "slow"): pytest.approx(14.612141), ("hold", "slow"): pytest.approx(0.367585),
                      ("setup", "fast"): pytest.approx(15.308812), ("hold", "fast"): pytest.approx(0.123038)}


def test_figures_are_named_by_check_and_corner():
    lines = flow.figures(flow.read_slacks(TIMING_LOG), 0)
    assert list(lines) == ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                           "route_violations"]
    assert lines["hold_slack_fast_ns"] == pytest.approx(0.123038)


def test_negative_slack_is_kept():
    text = TIMING_LOG.replace("slack hold fast 0.12303802769318187", "slack hold fast -0.05")
    assert flow.read_slacks(text)["hold", "fast"] == pytest.approx(-0.05)


@pytest.mark.parametrize("text", [
    TIMING_LOG.replace("slack hold fast 0.12303802769318187\n", ""),
    TIMING_LOG.replace("0.12303802769318187", "INF"),
    TIMING_LOG.replace("0.12303802769318187", "1e+30"),
    TIMING_LOG.replace("0.12303802769318187", "nan"),
    TIMING_LOG.replace("0.12303802769318187", "0.12ns"),
    TIMING_LOG + "slack hold fast 0.5\n",
    TIMING_LOG + "slack setup typical 3.0\n",
    "",
])
def test_missing_or_garbled_timing_raises(text):
    with pytest.raises(MeasurementError):
        flow.read_slacks(text)


@pytest.mark.parametrize("counts, last", [((3, 0), 0), ((0, 3), 3)])
def test_violations_are_those_after_the_last_iteration_in_either_order(counts, last):
    text = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)
    assert flow.read_violations(text) == last


def test_known_route_log_gives_no_violations():
    assert flow.read_violations(ROUTE_LOG) == 0


@pytest.mark.parametrize("text", [
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = many.\n",
    "[INFO DRT-0199]   Number of violations = -2.\n",
    "",
])
def test_missing_or_garbled_violations_raise(text):
    with pytest.raises(MeasurementError):
        flow.read_violations(text)


def test_flow_without_its_home_fails_and_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_flow_home_of_another_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert capsys.readouterr().out == ""
