import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), os.pardir, "scripts"))

from flow_figures import ReportError, activity, power, route, timing  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), os.pardir)
SCRIPT = os.path.join(ROOT, "scripts", "flow_figures.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def timing_text(setup=(4.0320, 4.6201), hold=(0.3654, 0.1242), late=(1.05, 1.05), early=(0.95, 0.95)):
    """Slack and derate lines of the final timing script for the slow and fast corners."""
    lines = ["Startpoint: rst_n (input port clocked by clk)"]
    for index, corner in enumerate(("slow", "fast")):
        lines.append(f"slack setup {corner} {setup[index]!r}")
        lines.append(f"slack hold {corner} {hold[index]!r}")
    for index, corner in enumerate(("slow", "fast")):
        lines.append(f"derate late {corner} {late[index]:.6f} over 47 paths of 39.4615 ns")
        lines.append(f"derate early {corner} {early[index]:.6f} over 42 paths of 17.9588 ns")
    return "\n".join(lines) + "\n"


def drc_report(count):
    entry = (
        "violation type: Metal2.Spacing\n"
        "\tsrcs: net:_123_ net:_124_ \n"
        "\tbbox = ( 40.32, 51.66 ) - ( 40.5, 51.87 ) on Layer Metal2\n"
    )
    return entry * count


def route_log(count, antennas=0):
    return (
        f"[INFO DRT-0199]   Number of violations = {count + 7}.\n"
        f"[INFO DRT-0199]   Number of violations = {count}.\n"
        "[INFO DRT-0198] Complete detail routing.\n"
        f"[INFO ANT-0002] Found {antennas} net violations.\n"
    )


def run(tmp_path, **texts):
    names = {"timing": "timing.txt", "route": "drc.rpt", "route_log": "route.log", "power": "power.txt",
             "activity": "activity.txt"}
    defaults = {"timing": case("flow_timing.txt"), "route": case("flow_route_drc_empty.txt"),
                "route_log": case("flow_route_log.txt"), "power": case("flow_power.txt"),
                "activity": case("flow_activity.txt")}
    arguments = [sys.executable, SCRIPT]
    for key, name in names.items():
        text = texts.get(key, defaults[key])
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        arguments += [f"--{key.replace('_', '-')}", str(path)]
    return subprocess.run(arguments, capture_output=True, text=True)


def figures(output):
    return {name.strip(): value.strip() for name, value in (line.split("=") for line in output.splitlines())}


def test_known_reports(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["setup_slack_ns"] == "4.0319"
    assert printed["hold_slack_ns"] == "0.1242"
    assert printed["derate_pct"] == "5.00"
    assert printed["route_violations"] == "0"
    assert float(printed["power_uw"]) == pytest.approx(59.558, abs=1e-3)
    assert float(printed["trigger_rate_kcps"]) == pytest.approx(208.0)


@pytest.mark.parametrize("setup, hold", [((-0.2, 1.3), (0.9, 0.05)), ((1.3, -0.2), (0.05, 0.9))])
def test_worst_corner_in_either_order(setup, hold):
    found = timing(timing_text(setup=setup, hold=hold))
    assert found["setup_slack_ns"] == pytest.approx(-0.2)
    assert found["hold_slack_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("late, early", [((1.05, 1.04), (0.95, 0.95)), ((1.04, 1.05), (0.95, 0.95)),
                                         ((1.05, 1.05), (0.96, 0.95)), ((1.05, 1.05), (0.95, 0.96))])
def test_smallest_derate_in_either_order(late, early):
    assert timing(timing_text(late=late, early=early))["derate_pct"] == pytest.approx(4.0)


def test_derate_without_effect_is_zero():
    assert timing(timing_text(late=(1.0, 1.0), early=(1.0, 1.0)))["derate_pct"] == pytest.approx(0.0)


def test_small_miss_prints_negative(tmp_path):
    result = run(tmp_path, timing=timing_text(setup=(-0.00004, 2.0)))
    assert result.returncode == 0, result.stderr
    assert float(figures(result.stdout)["setup_slack_ns"]) < 0


@pytest.mark.parametrize("text", [
    timing_text().replace("slack hold fast", "slack hold typ"),
    timing_text().replace("derate early slow", "derate early typ"),
    timing_text().replace("slack setup slow 4.032", "slack setup slow nan"),
    timing_text().replace("of 17.9588 ns", "of 0.0120 ns"),
    timing_text() + "slack setup slow 1.0\n",
    case("flow_timing_garbled.txt"),
])
def test_incomplete_or_garbled_timing_fails(text):
    with pytest.raises(ReportError):
        timing(text)


def test_route_counts_markers_and_antennas():
    assert route(drc_report(3), route_log(3))["route_violations"] == 3
    assert route(drc_report(3), route_log(3, antennas=2))["route_violations"] == 5
    assert route("", route_log(0))["route_violations"] == 0


@pytest.mark.parametrize("report, log", [
    (drc_report(2), route_log(3)),
    (drc_report(0), route_log(0).replace("[INFO DRT-0198] Complete detail routing.\n", "")),
    (drc_report(0), route_log(0).replace("[INFO ANT-0002] Found 0 net violations.\n", "")),
    (drc_report(0), "[INFO DRT-0198] Complete detail routing.\n"),
])
def test_route_disagreement_or_missing_result_fails(report, log):
    with pytest.raises(ReportError):
        route(report, log)


def test_power_in_microwatts():
    assert power(case("flow_power.txt"))["power_uw"] == pytest.approx(59.558, abs=1e-3)


@pytest.mark.parametrize("change", [("Annotated 680 pin", "Annotated 0 pin"), ("Annotated 680 pin activities.", ""),
                                    ("Total  ", "Sum  "), ("5.955", "9.955")])
def test_power_without_activity_or_total_fails(change):
    with pytest.raises(ReportError):
        power(case("flow_power.txt").replace(*change))


def test_activity_rate():
    text = case("flow_activity.txt").replace("triggers 416", "triggers 832")
    assert activity(text)["trigger_rate_kcps"] == pytest.approx(416.0)


@pytest.mark.parametrize("change", [("trig_out 415", "trig_out 0"), ("activity reads 243\n", ""),
                                    ("record_us 2000.000", "record_us two")])
def test_activity_without_output_fails(change):
    with pytest.raises(ReportError):
        activity(case("flow_activity.txt").replace(*change))


@pytest.mark.parametrize("missing", ["timing", "route", "route_log", "power", "activity"])
def test_missing_report_fails(tmp_path, missing):
    result = run(tmp_path, **{missing: None})
    assert result.returncode != 0
    assert "error" in result.stderr


def test_failed_flow_exits_nonzero(tmp_path):
    empty = tmp_path / "flow_home"
    empty.mkdir()
    environment = dict(os.environ, FLOW_HOME=str(empty))
    result = subprocess.run([os.path.join(ROOT, "flow", "run.sh"), str(tmp_path / "work")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "the flow failed" in result.stderr
    assert result.stdout == ""
