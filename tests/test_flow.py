"""Report readers of the flow bench."""

from pathlib import Path

import pytest

from aquaslope import flow

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def test_slack_slow_first():
    slack = flow.read_slack(read("flow_slack_slow_first.txt"))
    assert slack == {"slow": {"setup": 0.6669, "hold": 0.2659},
                     "fast": {"setup": 2.5455, "hold": 0.1109}}
    assert flow.worst(slack, "setup") == 0.6669
    assert flow.worst(slack, "hold") == 0.1109


def test_slack_fast_first():
    slack = flow.read_slack(read("flow_slack_fast_first.txt"))
    assert slack == {"fast": {"setup": -0.12, "hold": 0.31},
                     "slow": {"setup": 0.45, "hold": 0.052}}
    assert flow.worst(slack, "setup") == -0.12
    assert flow.worst(slack, "hold") == 0.052


def test_slack_missing_raises():
    with pytest.raises(flow.BenchError):
        flow.read_slack(read("flow_slack_missing.txt"))


def test_slack_nan_raises():
    with pytest.raises(flow.BenchError):
        flow.read_slack(read("flow_slack_garbled.txt"))


def test_slack_of_one_corner_raises():
    text = read("flow_slack_slow_first.txt")
    with pytest.raises(flow.BenchError):
        flow.read_slack(text[:text.index("worst slow hold")] + "worst slow hold 0.2659\n")


def test_slack_twice_raises():
    with pytest.raises(flow.BenchError):
        flow.read_slack(read("flow_slack_slow_first.txt") + "worst fast setup 1.0000\n")


def test_untimed_slack_raises():
    text = read("flow_slack_slow_first.txt").replace(
        "worst fast setup 2.5455", "worst fast setup 1000000000000000019884624838656.0000")
    with pytest.raises(flow.BenchError):
        flow.read_slack(text)


def test_garbled_number_raises():
    text = read("flow_slack_slow_first.txt").replace("worst slow setup 0.6669",
                                                     "worst slow setup 0.66.9")
    with pytest.raises(flow.BenchError):
        flow.read_slack(text)


def test_empty_report_raises():
    with pytest.raises(flow.BenchError):
        flow.read_slack("")


def test_route_violations():
    assert flow.read_route_violations(read("flow_route.json")) == 3


def test_route_clean():
    text = read("flow_route.json").replace('"detailedroute__route__drc_errors": 3',
                                           '"detailedroute__route__drc_errors": 0')
    assert flow.read_route_violations(text) == 0


def test_route_missing_raises():
    with pytest.raises(flow.BenchError):
        flow.read_route_violations(read("flow_route_missing.json"))


def test_route_garbled_raises():
    with pytest.raises(flow.BenchError):
        flow.read_route_violations(read("flow_route_garbled.json"))


@pytest.mark.parametrize("value", ["3.5", "-1", "true", '"3"', "NaN"])
def test_route_bad_count_raises(value):
    text = read("flow_route.json").replace('"detailedroute__route__drc_errors": 3',
                                           f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(flow.BenchError):
        flow.read_route_violations(text)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main() == 1
    assert capsys.readouterr().out == ""


def test_time_limit_kills(tmp_path):
    with pytest.raises(flow.BenchError, match="time limit"):
        flow.run_logged(["sleep", "30"], tmp_path / "sleep.log", flow.time.monotonic() + 0.3)
