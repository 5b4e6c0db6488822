"""Place-and-route bench report readers"""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)
FlowError = flow.FlowError

# Slacks of the routed block at each corner, in ns
SLOW = {"setup": 0.3306, "hold": 0.2461}
FAST = {"setup": 0.9546, "hold": 0.0753}


def report(setup="0.3306", hold="0.2461"):
    return f"worst slack max {setup}\nworst slack min {hold}\ntns max 0.0000\n"


def metrics(setup, hold):
    return {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}


# Read one corner's worst slacks

@pytest.mark.parametrize("corner, expected", [("slow", SLOW), ("fast", FAST)])
def test_corner_report_gives_setup_and_hold(corner, expected):
    slacks = flow.worst_slacks((CASES / f"flow_timing_{corner}.rpt").read_text())
    print(corner, slacks)
    assert slacks == pytest.approx(expected, abs=1e-9)


def test_hold_line_first_still_gives_setup_from_max():
    text = "worst slack min 0.0753\nworst slack max 0.9546\n"
    assert flow.worst_slacks(text) == pytest.approx(FAST, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    slacks = flow.worst_slacks(report(setup="-0.1250", hold="-0.0020"))
    assert slacks == pytest.approx({"setup": -0.125, "hold": -0.002}, abs=1e-9)


@pytest.mark.parametrize("kind", ["max", "min"])
def test_missing_slack_line_fails(kind):
    text = "".join(line + "\n" for line in report().splitlines() if f"slack {kind}" not in line)
    with pytest.raises(FlowError, match=f"one 'worst slack {kind}' line, found 0"):
        flow.worst_slacks(text)


@pytest.mark.parametrize("kind", ["max", "min"])
def test_duplicate_slack_line_fails(kind):
    text = report() + f"worst slack {kind} 0.5000\n"
    with pytest.raises(FlowError, match=f"one 'worst slack {kind}' line, found 2"):
        flow.worst_slacks(text)


@pytest.mark.parametrize("setup, hold", [("0.33ns", "0.2461"), ("0.3306", "-")])
def test_garbled_slack_fails(setup, hold):
    with pytest.raises(FlowError, match="unreadable"):
        flow.worst_slacks(report(setup=setup, hold=hold))


@pytest.mark.parametrize("value", ["INF", "-INF", "1e+30", "-1.0000e+30", "nan"])
def test_unconstrained_slack_fails(value):
    with pytest.raises(FlowError, match="no constrained path"):
        flow.worst_slacks(report(hold=value))


def test_empty_report_fails():
    with pytest.raises(FlowError, match="found 0"):
        flow.worst_slacks("")


# Compare the worse corner with the flow's report

def test_real_corners_agree_with_flow_report():
    flow.check_agreement({"slow": SLOW, "fast": FAST}, json.loads((CASES / "flow_report.json").read_text()))


@pytest.mark.parametrize("name", ["setup", "hold"])
@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worse_corner_is_taken(name, worse):
    slacks = {"slow": dict(SLOW), "fast": dict(SLOW)}
    slacks[worse][name] = 0.10
    slacks["fast" if worse == "slow" else "slow"][name] = 0.50
    reported = metrics(SLOW["setup"], SLOW["hold"])

    # Pass with the worse corner and fail with the better one
    reported[f"finish__timing__{name}__ws"] = 0.10
    flow.check_agreement(slacks, reported)
    reported[f"finish__timing__{name}__ws"] = 0.50
    with pytest.raises(FlowError, match=f"worst {name} slack 0.5 ns, but the corners give 0.1000 ns"):
        flow.check_agreement(slacks, reported)


def test_setup_and_hold_are_not_swapped():
    with pytest.raises(FlowError, match="worst setup slack"):
        flow.check_agreement({"slow": SLOW, "fast": FAST}, metrics(0.0753, 0.3306))


@pytest.mark.parametrize("setup", [2 * 0.3306, 0.3306 / 2, -0.3306, 0.3306 + 0.02])
def test_scaled_or_shifted_flow_slack_fails(setup):
    with pytest.raises(FlowError, match="worst setup slack"):
        flow.check_agreement({"slow": SLOW, "fast": FAST}, metrics(setup, 0.0753))


def test_agreement_within_tolerance_passes():
    flow.check_agreement({"slow": SLOW, "fast": FAST}, metrics(0.3306 + 0.008, 0.0753 - 0.008))


@pytest.mark.parametrize("name", ["setup", "hold"])
def test_missing_flow_slack_fails(name):
    reported = metrics(0.3306, 0.0753)
    del reported[f"finish__timing__{name}__ws"]
    with pytest.raises(FlowError, match=f"no finish__timing__{name}__ws"):
        flow.check_agreement({"slow": SLOW, "fast": FAST}, reported)


@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan")])
def test_nonfinite_flow_slack_fails(value):
    with pytest.raises(FlowError):
        flow.check_agreement({"slow": SLOW, "fast": FAST}, metrics(0.3306, value))


@pytest.mark.parametrize("value", ["N/A", None, [0.0753]])
def test_garbled_flow_slack_fails(value):
    with pytest.raises(FlowError):
        flow.check_agreement({"slow": SLOW, "fast": FAST}, metrics(0.3306, value))


# Count the router's violations

def test_clean_route_gives_zero():
    route = json.loads((CASES / "flow_route.json").read_text())
    assert flow.route_violations(route, "") == 0


def test_listed_violations_are_counted():
    drc = (CASES / "flow_route_drc.rpt").read_text()
    assert flow.route_violations({"detailedroute__route__drc_errors": 3}, drc) == 3


@pytest.mark.parametrize("count, listed", [(2, 3), (3, 0), (0, 3)])
def test_count_unequal_to_listing_fails(count, listed):
    drc = (CASES / "flow_route_drc.rpt").read_text() if listed else ""
    with pytest.raises(FlowError, match=f"metrics give {count} violations but the DRC report lists {listed}"):
        flow.route_violations({"detailedroute__route__drc_errors": count}, drc)


def test_iteration_counts_do_not_stand_in_for_total():
    route = json.loads((CASES / "flow_route.json").read_text())
    del route["detailedroute__route__drc_errors"]
    with pytest.raises(FlowError, match="no detailedroute__route__drc_errors"):
        flow.route_violations(route, "")


@pytest.mark.parametrize("count", ["0", 0.0, 3.0, True, None, -1, float("inf")])
def test_garbled_violation_count_fails(count):
    with pytest.raises(FlowError, match="unreadable violation count"):
        flow.route_violations({"detailedroute__route__drc_errors": count}, "")


# Load metrics files

def test_unreadable_json_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 0.33,')
    with pytest.raises(FlowError, match="not JSON"):
        flow.load_json(path)


def test_missing_json_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        flow.load_json(tmp_path / "6_report.json")


def test_duplicate_json_key_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 3, "detailedroute__route__drc_errors": 0}')
    with pytest.raises(FlowError, match="detailedroute__route__drc_errors"):
        flow.load_json(path)
    with pytest.raises(FlowError, match="detailedroute__route__drc_errors"):
        flow.load_json(path, ["detailedroute__route__drc_errors"])


def test_repeated_key_that_is_not_read_is_kept(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__power__total": 0.0004, "finish__timing__setup__ws": 0.33, '
                    '"finish__power__total": 0.0006}')
    report = flow.load_json(path, ["finish__timing__setup__ws"])
    assert report["finish__timing__setup__ws"] == 0.33
    with pytest.raises(FlowError, match="finish__power__total"):
        flow.load_json(path)


# Run the whole bench on a finished run

@pytest.fixture
def finished_run(tmp_path, monkeypatch):
    reports = tmp_path / "reports"
    logs = tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"flow_timing_{corner}.rpt", reports / f"7_timing_{corner}.rpt")
    shutil.copy(CASES / "flow_report.json", logs / "6_report.json")
    shutil.copy(CASES / "flow_route.json", logs / "5_2_route.json")
    (reports / "5_route_drc.rpt").write_text("")

    # Replace the flow run by a record of its log path
    runs = []
    monkeypatch.setattr(flow, "run_flow", runs.append)
    monkeypatch.setattr(flow, "REPORTS", reports)
    monkeypatch.setattr(flow, "LOGS", logs)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    return tmp_path, runs


def test_bench_prints_each_corner(finished_run, capsys):
    folder, runs = finished_run
    assert flow.main() == 0
    out = capsys.readouterr().out
    print(out)
    assert runs == [folder / "signoff" / "flow.log"]
    assert out.splitlines() == [
        "setup_slack_slow_ns = 0.3306",
        "hold_slack_slow_ns = 0.2461",
        "setup_slack_fast_ns = 0.9546",
        "hold_slack_fast_ns = 0.0753",
        "route_violations = 0",
    ]


def test_bench_with_swapped_corner_reports_fails(finished_run, capsys):
    folder, _ = finished_run
    reports = folder / "reports"
    shutil.copy(CASES / "flow_timing_slow.rpt", reports / "7_timing_fast.rpt")
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "worst hold slack 0.0747059 ns, but the corners give 0.2461 ns" in captured.err


def test_bench_without_corner_report_fails(finished_run, capsys):
    folder, _ = finished_run
    (folder / "reports" / "7_timing_fast.rpt").unlink()
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err and "7_timing_fast.rpt" in captured.err


def test_bench_with_unlisted_violations_fails(finished_run, capsys):
    folder, _ = finished_run
    (folder / "logs" / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 2}')
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "metrics give 2 violations but the DRC report lists 0" in captured.err


def test_failed_flow_run_stops_bench(tmp_path, monkeypatch):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "run.sh").write_text('echo "flow: timing the slow corner" >&2\nexit 3\n')
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    log = tmp_path / "flow.log"
    with pytest.raises(FlowError, match="exited with 3"):
        flow.run_flow(log)
    assert "timing the slow corner" in log.read_text()
