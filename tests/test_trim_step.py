"""Trim register with the macro"""

import re
import shutil
import subprocess

import pytest

from gavcurveref import MeasurementError
from gavcurveref import trim_search, trim_step
from gavcurveref.trim_step import Sequence, measure, pwl, reference_deck, step_deck

from conftest import CASES, figures

STEP_CASES = CASES / "trim_step"
END = 22.5e-6
LEVELS = ".param vref15 = 1.21 vref0 = 1.13 shift = 0 first = 15 second = 0 after = 0"


def record(ngspice, folder, changes=None, reference=None):
    """Raw files of a run from the test record and the two reference points."""
    (folder / "trim_step").mkdir(exist_ok=True)
    ngspice("trim_step/record.sp", folder, changes)
    ngspice("trim_step/reference.sp", folder, reference)
    return folder


# Measurement

def test_good_record(ngspice, tmp_path):
    found = measure(record(ngspice, tmp_path), END)
    print(found)
    assert list(found) == ["vref_code15_v", "vref_code0_v", "reference_code15_v", "reference_code0_v",
                           "code15_error_mv", "code0_error_mv", "shift_after_load_mv"]
    assert found["vref_code15_v"] == pytest.approx(1.21, abs=1e-6)
    assert found["vref_code0_v"] == pytest.approx(1.13, abs=1e-6)
    assert found["code15_error_mv"] == pytest.approx(-0.5, abs=1e-3)
    assert found["code0_error_mv"] == pytest.approx(0.2, abs=1e-3)
    assert found["shift_after_load_mv"] == pytest.approx(0, abs=1e-6)


def test_dead_core(ngspice, tmp_path):
    record(ngspice, tmp_path, {LEVELS: LEVELS.replace("vref15 = 1.21 vref0 = 1.13", "vref15 = 0.2 vref0 = 0.2")})
    with pytest.raises(MeasurementError, match="core has not started at code 15"):
        measure(tmp_path, END)


def test_dead_core_in_the_reference(ngspice, tmp_path):
    record(ngspice, tmp_path, reference={"level = 1.1298": "level = 0.01"})
    with pytest.raises(MeasurementError, match="at code 0 through the ideal drivers"):
        measure(tmp_path, END)


def test_record_that_stops_early(ngspice, tmp_path):
    record(ngspice, tmp_path, {"tran 10n 22.5u": "tran 10n 21u"})
    with pytest.raises(MeasurementError, match="the record stops at 21 us, before the sequence ends at 22.5 us"):
        measure(tmp_path, END)


def test_record_without_the_last_load(ngspice, tmp_path):
    record(ngspice, tmp_path, {"+ 20u 0 20.001u 1.2 20.1u 1.2 20.101u 0)": "+ 20u 0)"})
    with pytest.raises(MeasurementError, match="2 loads where the sequence makes 3"):
        measure(tmp_path, END)


def test_code_that_did_not_land(ngspice, tmp_path):
    record(ngspice, tmp_path, {LEVELS: LEVELS.replace("first = 15", "first = 8")})
    with pytest.raises(MeasurementError, match="the TRIM pins show code 8 where code 15 was loaded"):
        measure(tmp_path, END)


def test_code_that_lands_wrong_on_vref(ngspice, tmp_path):
    # The pins are right, so the error figure carries the miss to its row
    record(ngspice, tmp_path, {LEVELS: LEVELS.replace("vref15 = 1.21", "vref15 = 1.17")})
    assert measure(tmp_path, END)["code15_error_mv"] == pytest.approx(-40.5, abs=1e-3)


def test_shift_while_pd_is_low(ngspice, tmp_path):
    record(ngspice, tmp_path, {LEVELS: LEVELS.replace("shift = 0 first = 15 second = 0 after = 0",
                                                        "shift = 0.0053 first = 15 second = 0 after = 15")})
    found = measure(tmp_path, END)
    print(found)
    assert found["shift_after_load_mv"] == pytest.approx(5.3, abs=1e-6)
    assert found["vref_code0_v"] == pytest.approx(1.13, abs=1e-6)


# Deck text

def test_pwl_moves_with_each_edge():
    assert pwl("0", [(0.5e-6, "{vddd}"), (2e-6, "0")], 1e-9) == "pwl(0 0 500n 0 501n {vddd} 2u {vddd} 2.001u 0)"


def test_step_deck_runs_one_register():
    text = step_deck("/run/header.spice", "/run/cells.spice", "/run/gcr_trimctl.vvp", Sequence())
    print(text)
    register = [line for line in text.splitlines() if line.startswith("aregister")]
    assert len(register) == 1
    inputs, outputs = re.findall(r"\[([^]]*)\]", register[0])
    assert inputs.split() == ["d_clk", "d_rst_n", "d_trim_load", "d_trim_in3", "d_trim_in2", "d_trim_in1",
                              "d_trim_in0", "d_pd"]
    assert outputs.split() == ["d_trim3", "d_trim2", "d_trim1", "d_trim0"]
    assert 'sim_args=["/run/gcr_trimctl.vvp"]' in text
    assert "vclk clk 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)" in text
    assert "tran 10n 40.5u 0 40n" in text
    assert "trim_drivers.inc" not in text


def test_reference_deck_uses_the_ideal_drivers():
    text = reference_deck("/run/header.spice", "/run/cells.spice")
    assert "trim_drivers.inc" in text
    assert [line for line in text.splitlines() if line.startswith("alter ")] == \
        ["alter vtrim_code dc = 15", "alter vtrim_code dc = 0"]


def test_sequence_keeps_the_load_while_pd_is_low_last():
    sequence = Sequence()
    times = [time for time, _ in sequence.loads()]
    assert times[0] < sequence.first_release < sequence.second_entry < times[1] < sequence.second_release < times[2]
    assert sequence.end - times[2] == pytest.approx(sequence.hold)


# Whole command on a stand-in macro

@pytest.fixture
def standin(tmp_path, monkeypatch):
    """Run folder and signoff variables for the register with a behavioural macro."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH, so the register cannot be compiled")
    header = tmp_path / "header.spice"
    header.write_text("* stand-in corner\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setattr(trim_search, "ASSEMBLY", STEP_CASES / "macro.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def test_register_steps_the_standin(standin, capsys):
    code = trim_step.main([])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 0, captured.err
    found = figures(captured.out)
    assert found["vref_code15_v"] == pytest.approx(1.19 * (1 + 7 * 0.00448), abs=1e-5)
    assert found["vref_code0_v"] == pytest.approx(1.19 * (1 - 8 * 0.00448), abs=1e-5)
    assert abs(found["code15_error_mv"]) < 0.01 and abs(found["code0_error_mv"]) < 0.01
    assert found["shift_after_load_mv"] < 0.01


def test_missing_variables_fail(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim_step.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_register_that_ignores_pd_moves_the_standin(standin, monkeypatch, capsys):
    copy = standin / "project"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(trim_step.RTL, copy / "rtl" / trim_step.RTL.name)
    patch = CASES.parent / "faults" / "trimctl_ignores_pd.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    monkeypatch.setattr(trim_step, "RTL", copy / "rtl" / trim_step.RTL.name)

    assert trim_step.main([]) == 0
    captured = capsys.readouterr()
    print(captured.err)
    assert figures(captured.out)["shift_after_load_mv"] > 60
