# ------------------------------------------------------------------------------
# test_flow_bench.py : report readers of the flow bench
# ------------------------------------------------------------------------------

import json

import pytest

from maplead import flow_bench
from maplead.flow_bench import figures, read_report, read_route_drc


def report_text(slow=(10.17, 8.99), fast=(11.29, 8.35), rules=(0, 0, 0, 0), noise=True):
    lines = ["read_liberty -corner slow sky130_fd_sc_hd__ss_100C_1v60.lib"] if noise else []
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        lines += [f"flow_report slack {corner} setup {setup}", f"flow_report slack {corner} hold {hold}"]
    lines += [f"flow_report rule {rule} {count}" for rule, count in zip(flow_bench.RULES, rules)]
    if noise:
        lines.insert(-1, "[INFO ANT-0002] Found 0 net violations.")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_report():
    result = figures(read_report(report_text()), 0)
    assert result == {"violations": 0, "slack_slow_ns": 8.99, "slack_fast_ns": 8.35}


def test_worst_is_hold_when_hold_is_lower():
    result = figures(read_report(report_text(slow=(3.0, 1.5), fast=(4.0, 0.25))), 0)
    assert result["slack_slow_ns"] == 1.5 and result["slack_fast_ns"] == 0.25


def test_worst_is_setup_when_setup_is_lower():
    result = figures(read_report(report_text(slow=(1.5, 3.0), fast=(0.25, 4.0))), 0)
    assert result["slack_slow_ns"] == 1.5 and result["slack_fast_ns"] == 0.25


def test_corners_are_not_swapped():
    result = figures(read_report(report_text(slow=(2.0, 2.5), fast=(7.0, 6.0))), 0)
    assert result["slack_slow_ns"] == 2.0 and result["slack_fast_ns"] == 6.0


def test_negative_slack_keeps_its_sign():
    result = figures(read_report(report_text(slow=(-0.12, 0.4), fast=(0.3, -0.05))), 0)
    assert result["slack_slow_ns"] == -0.12 and result["slack_fast_ns"] == -0.05


def test_violations_add_route_drc_and_every_rule():
    result = figures(read_report(report_text(rules=(1, 2, 4, 8))), 16)
    assert result["violations"] == 31


def test_route_drc_is_read_from_the_metrics(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 2, flow_bench.ROUTE_DRC: 3}))
    assert read_route_drc(path) == 3


# ------------------------------------------------------------------------------
# Missing or garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    (report_text().replace("flow_report slack slow setup 10.17", "flow_report slack slow setup ten"), "not a number"),
    (report_text().replace("setup 10.17", "setup nan"), "nan"),
    (report_text().replace("setup 10.17", "setup INF"), "INF"),
    (report_text().replace("hold 8.99", "hold 8.99 ns"), "unreadable"),
    (report_text().replace("slack slow setup", "slack slow recovery"), "unknown check"),
    (report_text().replace("max_fanout 0", "max_fanout -1"), "whole number"),
    (report_text().replace("antenna 0", "antenna 0.5"), "whole number"),
    (report_text().replace("flow_report rule antenna 0", "flow_report antenna 0"), "unreadable"),
    (report_text() + "flow_report slack fast hold 9.0\n", "twice"),
    (report_text() + "flow_report rule max_slew 0\n", "twice"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(ValueError, match=message):
        figures(read_report(text), 0)


@pytest.mark.parametrize("dropped, message", [
    ("flow_report slack slow setup", "slow setup"),
    ("flow_report slack fast hold", "fast hold"),
    ("flow_report rule max_capacitance", "max_capacitance"),
    ("flow_report rule antenna", "antenna"),
])
def test_missing_section_fails(dropped, message):
    text = "\n".join(line for line in report_text().splitlines() if not line.startswith(dropped))
    with pytest.raises(ValueError, match=message):
        figures(read_report(text), 0)


def test_empty_report_fails():
    with pytest.raises(ValueError, match="lacks"):
        figures(read_report(""), 0)


def test_unknown_corner_fails():
    text = report_text() + "flow_report slack typical setup 5.0\n"
    with pytest.raises(ValueError, match="unknown corners typical"):
        figures(read_report(text), 0)


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("{", "not JSON"),
    ("[]", "no count"),
    (json.dumps({"detailedroute__route__drc_errors__iter:0": 0}), "no count"),
    (json.dumps({flow_bench.ROUTE_DRC: "0"}), "no count"),
    (json.dumps({flow_bench.ROUTE_DRC: -1}), "no count"),
    (json.dumps({flow_bench.ROUTE_DRC: 1.5}), "no count"),
])
def test_bad_route_metrics_fail(tmp_path, content, message):
    path = tmp_path / "5_2_route.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ValueError, match=message):
        read_route_drc(path)


def test_missing_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_bench.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_failed_flow_prints_no_figure(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow_bench.main(["--dir", str(tmp_path / "run"), "--cores", "1"]) != 0
    captured = capsys.readouterr()
    assert "violations" not in captured.out and "slack" not in captured.out
    assert "exited with" in captured.err
