import json
from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).parent / "cases"
STA = (CASES / "flow_sta.log").read_text()
SDC = (CASES / "flow_final.sdc").read_text()


# timing report

def test_sta_slack_is_read_with_sign():
    assert run.parse_sta(STA, "case") == {"setup": 3.3234, "hold": -0.0412}


@pytest.mark.parametrize("text", [
    STA.replace("worst slack min -0.0412\n", ""),
    STA.replace("-0.0412", "-0.0412ns"),
    STA.replace("-0.0412", "INF"),
    STA + "worst slack max 2.0\n",
    STA.replace("check_setup begin\n", ""),
    STA.replace("check_setup end", "Warning: There are 2 unconstrained endpoints.\ncheck_setup end"),
    "[ERROR STA-0123] file not found\n" + STA,
    "",
])
def test_sta_report_missing_or_garbled_fails(text):
    with pytest.raises(run.FlowError):
        run.parse_sta(text, "case")


def test_worst_corner_in_either_order():
    slow = {"setup": 3.3, "hold": 0.4}
    fast = {"setup": 4.2, "hold": -0.2}
    for slack in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert run.worst(slack, "setup") == 3.3
        assert run.worst(slack, "hold") == -0.2


# derate in the final constraints

def test_derate_is_found(tmp_path):
    (tmp_path / "final.sdc").write_text(SDC)
    run.check_derate(tmp_path / "final.sdc")


@pytest.mark.parametrize("text", [
    SDC.replace("set_timing_derate -late 1.0500\n", ""),
    SDC.replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500"),
    SDC.replace("1.0500", "1.1000"),
    SDC + "set_timing_derate -early 0.9000\n",
])
def test_derate_missing_or_wrong_fails(tmp_path, text):
    (tmp_path / "final.sdc").write_text(text)
    with pytest.raises(run.FlowError):
        run.check_derate(tmp_path / "final.sdc")


def test_derate_file_missing_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.check_derate(tmp_path / "final.sdc")


# route metrics

ROUTE_KEYS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]


def test_violations_add_drc_and_antenna(tmp_path):
    (tmp_path / "route.json").write_text(json.dumps(dict(zip(ROUTE_KEYS, [2, 1]))))
    assert run.violations(run.read_metrics(tmp_path / "route.json", ROUTE_KEYS)) == 3


@pytest.mark.parametrize("metrics", [
    {ROUTE_KEYS[0]: 0},
    {ROUTE_KEYS[0]: 0, ROUTE_KEYS[1]: "0"},
    {ROUTE_KEYS[0]: 0, ROUTE_KEYS[1]: None},
    {ROUTE_KEYS[0]: False, ROUTE_KEYS[1]: 0},
])
def test_route_metrics_missing_or_garbled_fail(tmp_path, metrics):
    (tmp_path / "route.json").write_text(json.dumps(metrics))
    with pytest.raises(run.FlowError):
        run.read_metrics(tmp_path / "route.json", ROUTE_KEYS)


def test_route_metrics_garbled_file_fails(tmp_path):
    (tmp_path / "route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(run.FlowError):
        run.read_metrics(tmp_path / "route.json", ROUTE_KEYS)


def test_route_metrics_file_missing_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read_metrics(tmp_path / "route.json", ROUTE_KEYS)
