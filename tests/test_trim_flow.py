"""Report reading of the gcr_trimctl flow"""

import shutil
import subprocess
import sys

import pytest

from gavcurveref import MeasurementError
from gavcurveref import trim_flow

CASE = trim_flow.PROJECT_ROOT / "tests" / "cases" / "trim_flow"
GOOD = {"route_drc_violations": "0", "setup_slack_slow_ns": "10.3088", "setup_slack_fast_ns": "11.1840",
        "hold_slack_slow_ns": "0.4276", "hold_slack_fast_ns": "0.1484"}


@pytest.fixture
def work(tmp_path, monkeypatch):
    """A copy of a finished flow's logs and reports, as the script finds them under signoff."""
    folder = tmp_path / "flow"
    shutil.copytree(CASE / "good", folder)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return folder


def logs(work):
    return trim_flow.flow_folders(work)["logs"]


def reports(work):
    return trim_flow.flow_folders(work)["reports"]


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{path.name} has no '{old}' to change"
    path.write_text(text.replace(old, new))


def judged(capsys):
    code = trim_flow.main(["--reports-only"])
    captured = capsys.readouterr()
    print(captured.err, end="")
    return code, captured


def refused(capsys, reason):
    code, captured = judged(capsys)
    assert code != 0
    assert captured.out == "", "a refused flow printed figures"
    assert reason in captured.err


# Good reports

def test_good_reports_print_five_figures(work, capsys):
    code, captured = judged(capsys)
    assert code == 0
    lines = captured.out.splitlines()
    assert [line.partition(" = ")[0] for line in lines] == trim_flow.FIGURES
    assert dict(line.split(" = ") for line in lines) == GOOD


def test_listed_violations_are_counted(work, capsys):
    (reports(work) / "5_route_drc.rpt").write_text((CASE / "two_violations.rpt").read_text())
    edit(logs(work) / "5_2_route.log", "Number of violations = 0.", "Number of violations = 2.")
    code, captured = judged(capsys)
    assert code == 0
    assert captured.out.splitlines()[0] == "route_drc_violations = 2"


# Missing reports

@pytest.mark.parametrize("name", ["5_2_route.log", "4_1_cts.log", "6_report.log"])
def test_missing_step_log_refuses(work, capsys, name):
    (logs(work) / name).unlink()
    refused(capsys, f"no log {logs(work) / name}")


def test_missing_drc_report_refuses(work, capsys):
    (reports(work) / "5_route_drc.rpt").unlink()
    refused(capsys, "left no report")


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_missing_timing_log_refuses(work, capsys, corner):
    (work / f"sta_{corner}.log").unlink()
    refused(capsys, f"sta_{corner}.log")


# Unparsed numbers

@pytest.mark.parametrize("value, reason", [("INF", "so no path was timed"), ("nan", "so no path was timed"),
                                           ("1.2e+30", "so no path was timed"), ("slack", "not a number")])
def test_unparsed_slack_refuses(work, capsys, value, reason):
    edit(work / "sta_fast.log", "worst slack min 0.1484", f"worst slack min {value}")
    refused(capsys, reason)


def test_second_slack_line_refuses(work, capsys):
    edit(work / "sta_slow.log", "worst slack max 10.3088", "worst slack max 10.3088\nworst slack max -1.0000")
    refused(capsys, "gives 2 setup slacks")


def test_missing_violation_count_refuses(work, capsys):
    edit(logs(work) / "5_2_route.log", "Number of violations =", "Violations counted:")
    refused(capsys, "gives no count of routing violations")


def test_report_against_log_refuses(work, capsys):
    edit(logs(work) / "5_2_route.log", "Number of violations = 0.", "Number of violations = 3.")
    refused(capsys, "lists 0 violations where")


@pytest.mark.parametrize("old, new, reason", [
    ("trim_flow_sta: check_setup end", "Warning: There is 1 unclocked register/latch pin.\n  held[0]$_DFFE_PN0P_/CLK\n"
     "trim_flow_sta: check_setup end", "Warning: There is 1 unclocked register/latch pin."),
    ("  pd_sync[0]$_DFF_PN1_/D", "  held[2]$_DFFE_PN0P_/D", "unconstrained endpoint. held[2]$_DFFE_PN0P_/D"),
    ("There is 1 unconstrained endpoint.", "There are 4 unconstrained endpoints.",
     "There are 4 unconstrained endpoints. pd_sync[0]$_DFF_PN1_/D"),
    ("  PD\n", "  PD\n  TRIM_LOAD\n", "missing set_input_delay. PD TRIM_LOAD")])
def test_check_setup_finding_refuses(work, capsys, old, new, reason):
    # Only PD and the first synchronizer stage may stand untimed
    edit(work / "sta_slow.log", old, new)
    refused(capsys, f"check_setup at slow: {reason}" if reason.startswith("Warning") else reason)


def test_opensta_warning_refuses(work, capsys):
    edit(work / "sta_fast.log", "trim_flow_sta: worst slack begin",
         "Warning: 6_final.spef line 210, net _07_ not found.\ntrim_flow_sta: worst slack begin")
    refused(capsys, "OpenSTA at fast: Warning: 6_final.spef line 210")


def test_limit_violation_refuses(work, capsys):
    edit(work / "sta_slow.log", "trim_flow_sta: limit violations end",
         "max slew\n\nPin                                    Limit    Slew   Slack\n"
         "TRIM[1]                                 1.5000  1.7321 -0.2321 (VIOLATED)\n"
         "trim_flow_sta: limit violations end")
    refused(capsys, "slew or capacitance limits broken at slow: max slew")


def test_missing_section_refuses(work, capsys):
    edit(work / "sta_fast.log", "trim_flow_sta: limit violations end", "")
    refused(capsys, "0 sections 'limit violations'")


# Failed steps

def test_failed_step_refuses(work, capsys):
    edit(logs(work) / "5_1_grt.log", "[INFO GRT-0018] Total wirelength",
         "[ERROR GRT-0116] Global routing finished with congestion. Check the congestion regions in the DRC "
         "Viewer.\n[INFO GRT-0018] Total wirelength")
    refused(capsys, "step 5_1_grt failed: [ERROR GRT-0116]")


def test_failed_command_refuses(tmp_path):
    with pytest.raises(MeasurementError, match="failed with exit 2"):
        trim_flow.run(["sh", "-c", "echo step; exit 2"], tmp_path / "step.log", 1, tmp_path)
    assert (tmp_path / "step.log").read_text() == "step\n"


def test_time_out_refuses(tmp_path):
    with pytest.raises(MeasurementError, match="ran past"):
        trim_flow.run(["sleep", "30"], tmp_path / "step.log", 0.02, tmp_path)


def test_missing_flow_home_refuses(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert trim_flow.main([]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME is not set" in captured.err


def test_module_prints_nothing_on_refusal(tmp_path):
    # Run the module as signoff does, with no flow in the run folder
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin", "PYTHONPATH": str(trim_flow.PROJECT_ROOT)}
    command = [sys.executable, "-m", "gavcurveref.trim_flow", "--reports-only"]
    result = subprocess.run(command, cwd=trim_flow.PROJECT_ROOT, capture_output=True, text=True, timeout=60, env=env)
    print(result.stderr, end="")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot be judged" in result.stderr
