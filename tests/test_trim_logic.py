"""Runner of the trim register's Icarus benches"""

import os
import shutil
import subprocess
import sys

import pytest

from gavcurveref import MeasurementError
from gavcurveref import trim_logic

from conftest import CASES, ROOT

LOGS = CASES / "trim_logic"
FAULT = ROOT / "tests" / "faults" / "trimctl_pd_inverted.patch"


def log(name):
    return (LOGS / name).read_text()


def run_runner(root, folder):
    """Run the runner as signoff does, from root, and return its result."""
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    env["SIGNOFF_DIR"] = str(folder)
    print(f"running python3 -m gavcurveref.trim_logic in {root}")
    result = subprocess.run([sys.executable, "-m", "gavcurveref.trim_logic"], cwd=root, capture_output=True,
                            text=True, timeout=600, env=env)
    print(result.stderr, end="")
    return result


@pytest.fixture
def icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the benches cannot run")


# Parsing of summary lines

def test_good_bench_log():
    assert trim_logic.judge_bench(log("bench_good.log")) == 0


def test_bench_log_with_mismatches():
    assert trim_logic.judge_bench(log("bench_mismatches.log")) == 15004


def test_good_reset_log():
    assert trim_logic.judge_reset(log("reset_good.log")) == 0


def test_reset_log_with_unknown_outputs():
    assert trim_logic.judge_reset(log("reset_unknown.log")) == 4


@pytest.mark.parametrize("judge, name, reason", [
    (trim_logic.judge_bench, "bench_missing_summary.log", "printed 0 summary lines"),
    (trim_logic.judge_bench, "bench_two_summaries.log", "printed 2 summary lines"),
    (trim_logic.judge_bench, "bench_malformed_summary.log", "malformed summary line"),
    (trim_logic.judge_bench, "bench_no_checks.log", "reached no checks"),
    (trim_logic.judge_bench, "bench_no_resets.log", "reached no resets_in_load"),
    (trim_logic.judge_bench, "reset_good.log", "malformed summary line"),
    (trim_logic.judge_reset, "bench_missing_summary.log", "printed 0 summary lines"),
    (trim_logic.judge_reset, "reset_malformed_summary.log", "malformed summary line"),
    (trim_logic.judge_reset, "reset_no_cases.log", "ran no case"),
    (trim_logic.judge_reset, "bench_good.log", "malformed summary line"),
])
def test_log_refused(judge, name, reason):
    with pytest.raises(MeasurementError, match=reason):
        judge(log(name))


# Runs that cannot be judged

def test_crash_refused(tmp_path, icarus):
    with pytest.raises(MeasurementError, match="vvp on crash_tb ended with status 1"):
        trim_logic.simulate(tmp_path, "crash_tb", [LOGS / "crash_tb.sv"])


def test_time_out_refused(tmp_path, icarus):
    with pytest.raises(MeasurementError, match="vvp on hang_tb ran past 2 s"):
        trim_logic.simulate(tmp_path, "hang_tb", [LOGS / "hang_tb.sv"], timeout=2)


def test_compile_error_refused(tmp_path, icarus):
    with pytest.raises(MeasurementError, match="iverilog on broken_tb ended with status"):
        trim_logic.simulate(tmp_path, "broken_tb", [LOGS / "broken_tb.sv"])


def test_missing_source_refused(tmp_path):
    with pytest.raises(MeasurementError, match="is missing"):
        trim_logic.simulate(tmp_path, "gone_tb", [LOGS / "gone_tb.sv"])


def test_missing_rtl_prints_no_figure(tmp_path, monkeypatch, capsys, icarus):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim_logic, "RTL", tmp_path / "gcr_trimctl.sv")
    assert trim_logic.main([]) == 1
    captured = capsys.readouterr()
    print(captured.err, end="")
    assert captured.out == ""
    assert "cannot be judged" in captured.err


def test_no_run_folder_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_logic.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR not set" in captured.err


# Real benches on the RTL

def test_real_rtl_passes(tmp_path, icarus):
    result = run_runner(ROOT, tmp_path)
    assert result.returncode == 0
    assert result.stdout == "failures = 0\nreset_unknown_outputs = 0\n"


def test_planted_fault_fails(tmp_path, icarus):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH, so the fault cannot be planted")
    copy = tmp_path / "project"
    for folder in ("rtl", "benches/logic", "gavcurveref"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    print(f"planting {FAULT.name} in {copy}")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, timeout=60)

    result = run_runner(copy, tmp_path / "run")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(figures) == ["failures", "reset_unknown_outputs"]
    assert int(figures["failures"]) > 0
