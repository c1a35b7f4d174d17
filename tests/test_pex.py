"""Schematic against extracted comparison tests"""

import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases" / "pex"


def run_pex(schematic, extracted):
    return subprocess.run([sys.executable, "-m", "gavcurveref.pex", str(schematic), str(extracted)],
                          capture_output=True, text=True, cwd=Path(__file__).parent.parent)


def test_rows_side_by_side():
    result = run_pex(CASES / "schematic", CASES / "extracted")
    assert result.returncode == 0, result.stderr
    line = next(line for line in result.stdout.splitlines() if line.startswith("vref_27c"))
    assert line.split()[2:5] == ["1.1877", "1.1881", "+0.0004"]
    assert any(line.startswith("tc_box") for line in result.stdout.splitlines())


def test_row_missing_from_one_run_fails():
    result = run_pex(CASES / "schematic", CASES / "short")
    assert result.returncode == 1
    assert "only one of the two runs has tc_box at typical" in result.stderr


def test_garbled_value_fails():
    result = run_pex(CASES / "schematic", CASES / "garbled")
    assert result.returncode == 1
    assert "unreadable line" in result.stderr


def test_missing_run_fails(tmp_path):
    result = run_pex(CASES / "schematic", tmp_path)
    assert result.returncode == 1
    assert "no values.csv" in result.stderr
