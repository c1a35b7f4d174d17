"""Bench post command tests"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from gavcurveref import post as post_module

TEMPS = np.arange(-20, 86, 5, dtype=float)


def assert_failed(result, reason):
    assert result.returncode == 1, result.stderr
    assert result.stdout == ""
    assert reason in result.stderr, result.stderr


def divider_vref(temp, top=175e3):
    delta = temp - 27
    return 3.3 * 100e3 / (top * (1 + 40e-6 * delta + 2e-6 * delta ** 2) + 100e3)


# Temperature sweep

def test_vref_temp(ngspice, post, parse, tmp_path):
    ngspice("vref_temp.sp", tmp_path)
    result = post("vref_temp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr.splitlines()[0] == f"post: vref_temp reading {tmp_path}"

    vref = divider_vref(TEMPS)
    nominal = np.interp(27, TEMPS, vref)
    found = parse(result.stdout)
    assert list(found) == ["vref_27c_v", "tc_box_ppm", "vref_typical_offset_mv"]
    typical = post_module.typical_vref(post_module.PROJECT_ROOT)
    assert found["vref_typical_offset_mv"] == pytest.approx((nominal - typical) * 1e3, abs=1e-3)
    assert found["vref_27c_v"] == pytest.approx(nominal, abs=2e-6)
    assert found["tc_box_ppm"] == pytest.approx((vref.max() - vref.min()) / nominal / 105 * 1e6, rel=1e-4)
    assert found["tc_box_ppm"] == pytest.approx(55.69, abs=0.01)


def test_vref_temp_reads_signoff_dir(ngspice, post, parse, tmp_path):
    ngspice("vref_temp.sp", tmp_path)
    result = post("vref_temp", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stderr.splitlines()[0] == f"post: vref_temp reading {tmp_path}"
    assert parse(result.stdout)["vref_27c_v"] == pytest.approx(1.19999, abs=1e-5)


def test_vref_temp_dead_core(ngspice, post, tmp_path):
    ngspice("vref_temp.sp", tmp_path, {".param r_top = 175k": ".param r_top = 400k"})
    assert_failed(post("vref_temp", tmp_path), "core has not started at -20 C")


def test_vref_temp_short_sweep(ngspice, post, tmp_path):
    ngspice("vref_temp.sp", tmp_path, {"dc temp -20 85 5": "dc temp -20 60 5"})
    assert_failed(post("vref_temp", tmp_path), "not -20 to 85 C in 5 C steps")


def test_missing_raw(post, tmp_path):
    assert_failed(post("vref_temp", tmp_path), "vref_temp.raw: raw file is missing")


def test_no_run_folder(post):
    assert_failed(post("vref_temp"), "give --dir or set SIGNOFF_DIR")


# Supply rejection

def test_psrr(ngspice, post, parse, tmp_path):
    ngspice("psrr.sp", tmp_path)
    result = post("psrr", tmp_path)
    assert result.returncode == 0, result.stderr

    def rejection(freq):
        lower = 100e3 / (1 + 2j * math.pi * freq * 100e3 * 1e-9)
        return -20 * math.log10(abs(lower / (175e3 + lower)))
    found = parse(result.stdout)
    assert list(found) == ["vref_v", "psrr_100hz_db", "psrr_100khz_db"]
    assert found["vref_v"] == pytest.approx(3.3 * 100 / 325, rel=1e-6)
    assert found["psrr_100hz_db"] == pytest.approx(rejection(100), abs=0.01)
    assert found["psrr_100khz_db"] == pytest.approx(rejection(100e3), abs=0.01)


def test_psrr_dead_core(ngspice, post, tmp_path):
    ngspice("psrr.sp", tmp_path, {".param r_top = 175k": ".param r_top = 1meg"})
    assert_failed(post("psrr", tmp_path), "core has not started at the operating point")


# Wake

def test_wake(ngspice, post, parse, tmp_path):
    ngspice("wake.sp", tmp_path)
    result = post("wake", tmp_path)
    assert result.returncode == 0, result.stderr

    # Releases from 0.8 V, from nearly 0 V and from a half-discharged 1.2 V towards 1.25 V
    first = math.log(0.4 / 0.006)
    middle = math.log((1.2 - 1.2 * math.exp(-10)) / 0.006)
    last = math.log((1.25 - 1.2 * math.exp(-0.5)) / 0.00625)
    found = parse(result.stdout)
    assert list(found) == ["settle_us", "settle_first_us", "settle_last_us", "vref_v", "peak_v"]
    assert found["settle_us"] == pytest.approx(middle, abs=0.01)
    assert found["settle_first_us"] == pytest.approx(first, abs=0.01)
    assert found["settle_last_us"] == pytest.approx(last, abs=0.01)
    assert found["vref_v"] == pytest.approx(1.25, abs=1e-6)
    assert found["peak_v"] == pytest.approx(1.25, abs=1e-3)


def test_wake_overshoot(ngspice, post, parse, tmp_path):
    ngspice("wake.sp", tmp_path, {"52.501u {level})": "52.501u 3.0 54u 3.0 54.001u {level})"})
    result = post("wake", tmp_path)
    assert result.returncode == 0, result.stderr

    # Drive to 3.0 V for 1.5 time constants from the half-discharged start
    start = 1.2 * math.exp(-0.5)
    peak = 3.0 - (3.0 - start) * math.exp(-1.5)
    assert parse(result.stdout)["peak_v"] == pytest.approx(peak, abs=0.01)


def test_wake_dead_core(ngspice, post, tmp_path):
    ngspice("wake.sp", tmp_path, {".param level = 1.25": ".param level = 0.4"})
    assert_failed(post("wake", tmp_path), "core has not started after the release at 52.5 us")


def test_wake_truncated_raw(ngspice, post, tmp_path):
    ngspice("wake.sp", tmp_path)
    raw = tmp_path / "wake.raw"
    raw.write_bytes(raw.read_bytes()[:-1000])
    assert_failed(post("wake", tmp_path), "wake.raw: truncated")


def test_wake_garbled_raw(ngspice, post, tmp_path):
    ngspice("wake.sp", tmp_path)
    raw = tmp_path / "wake.raw"
    raw.write_bytes(raw.read_bytes().replace(b"No. Variables: 3", b"No. Variables: three"))
    assert_failed(post("wake", tmp_path), "wake.raw: garbled header")


# Mismatch landing

@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "vref_typical.inc").write_text("* typical VREF\n.param vref_typical = 1.1900\n")
    monkeypatch.setattr(post_module, "PROJECT_ROOT", root)
    return root



@pytest.mark.parametrize("level, landed", [("1.19", 1), ("1.215", 1), ("1.165", 1), ("1.235", 0), ("1.145", 0),
                                           ("0.2", 0)])
def test_mismatch_landing(ngspice, parse, post_in_process, project, tmp_path, level, landed):
    ngspice("mismatch.sp", tmp_path, {".param level = 1.19": f".param level = {level}"})
    code, captured = post_in_process("mismatch", tmp_path)
    assert code == 0
    assert parse(captured.out) == {"landed": landed, "vref_v": pytest.approx(float(level), abs=1e-6)}


def test_mismatch_never_settled(ngspice, parse, post_in_process, project, tmp_path):
    ngspice("mismatch.sp", tmp_path, {".param r_drive = 1k": ".param r_drive = 20k"})
    code, captured = post_in_process("mismatch", tmp_path)
    assert code == 0
    found = parse(captured.out)
    assert found["landed"] == 0
    assert found["vref_v"] == pytest.approx(1.19 * (1 - math.exp(-(30 - 5.0005) / 20)), abs=1e-4)


def test_mismatch_needs_typical_vref(ngspice, post_in_process, project, tmp_path):
    ngspice("mismatch.sp", tmp_path)
    (project / "benches" / "vref_typical.inc").write_text(".param vref_typ = 1.19\n")
    code, captured = post_in_process("mismatch", tmp_path)
    assert code == 1 and captured.out == ""
    assert "expected one '.param vref_typical = number' line, found 0" in captured.err


def test_mismatch_needs_one_release(ngspice, post_in_process, project, tmp_path):
    ngspice("wake.sp", tmp_path)
    (tmp_path / "wake.raw").rename(tmp_path / "mismatch.raw")
    code, captured = post_in_process("mismatch", tmp_path)
    assert code == 1 and captured.out == ""
    assert "3 PD releases where the bench makes one" in captured.err


def test_vref_temp_offset_from_typical(ngspice, parse, post_in_process, project, tmp_path):
    ngspice("vref_temp.sp", tmp_path, {".param r_top = 175k": ".param r_top = 176k"})
    code, captured = post_in_process("vref_temp", tmp_path)
    assert code == 0
    found = parse(captured.out)
    expected = (np.interp(27, TEMPS, divider_vref(TEMPS, top=176e3)) - 1.19) * 1e3
    assert expected == pytest.approx(5.64, abs=0.01)
    assert found["vref_typical_offset_mv"] == pytest.approx(expected, abs=1e-3)


def test_vref_temp_needs_typical_vref(ngspice, post_in_process, project, tmp_path):
    ngspice("vref_temp.sp", tmp_path)
    (project / "benches" / "vref_typical.inc").unlink()
    code, captured = post_in_process("vref_temp", tmp_path)
    assert code == 1 and captured.out == ""
    assert "typical VREF file is missing" in captured.err


def test_project_typical_vref_file_parses():
    value = post_module.typical_vref(post_module.PROJECT_ROOT)
    assert 1.10 <= value <= 1.30


# Supply current

def test_supply(ngspice, post, parse, tmp_path):
    ngspice("supply.sp", tmp_path)
    result = post("supply", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert list(found) == ["idd_ua", "vref_v", "ipd_na", "ipd_peak_ua", "vref_code0_v", "ipd_code0_na",
                           "vref_code15_v", "ipd_code15_na"]
    assert found["idd_ua"] == pytest.approx(42.0, rel=1e-4)
    assert found["vref_v"] == pytest.approx(1.19, rel=1e-6)
    assert found["ipd_na"] == pytest.approx(60.0, rel=1e-3)
    assert found["ipd_peak_ua"] == pytest.approx(30.06, rel=1e-3)
    assert found["ipd_code0_na"] == pytest.approx(110.0, rel=1e-3)
    assert found["ipd_code15_na"] == pytest.approx(90.0, rel=1e-3)


def test_supply_missing_code_run(ngspice, post, tmp_path):
    ngspice("supply.sp", tmp_path)
    (tmp_path / "supply_code15.raw").unlink()
    result = post("supply", tmp_path)
    assert result.returncode != 0
    assert "supply_code15.raw" in result.stderr
    assert "ipd_na" not in result.stdout


def test_supply_dead_core(ngspice, post, tmp_path):
    ngspice("supply.sp", tmp_path, {".param vref_level = 1.19": ".param vref_level = 0.5"})
    assert_failed(post("supply", tmp_path), "core has not started before power-down entry")


def test_supply_short_record(ngspice, post, tmp_path):
    ngspice("supply.sp", tmp_path, {"tran 10n 1.2m": "tran 10n 0.9m"})
    assert_failed(post("supply", tmp_path), "before the 1 ms leakage window closes")


# Loop stability

def loop_answer():
    def excess(freq):
        return math.log(1000) - 0.5 * math.log(1 + (freq / 10) ** 2) - 0.5 * math.log(1 + (freq / 10e3) ** 2)
    crossing = brentq(excess, 1, 1e6)
    margin = 180 - math.degrees(math.atan(crossing / 10) + math.atan(crossing / 10e3))
    gain = 20 * math.log10(1000 / math.sqrt((1 + 10 ** 2) * (1 + 0.01 ** 2)))
    return margin, crossing, gain


def test_loop(ngspice, post, parse, tmp_path):
    ngspice("loop.sp", tmp_path)
    result = post("loop", tmp_path)
    assert result.returncode == 0, result.stderr
    margin, crossing, gain = loop_answer()
    found = parse(result.stdout)
    assert list(found) == ["vref_v", "phase_margin_deg", "unity_gain_khz", "loop_gain_db"]
    assert found["vref_v"] == pytest.approx(1.19)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert found["unity_gain_khz"] == pytest.approx(crossing / 1e3, rel=0.005)
    assert found["loop_gain_db"] == pytest.approx(gain, abs=0.02)


def test_loop_positive_feedback(ngspice, post, tmp_path):
    ngspice("loop.sp", tmp_path, {"let tloop = 1 * v(n4)": "let tloop = -1 * v(n4)"})
    assert_failed(post("loop", tmp_path), "not negative feedback")


def test_loop_dead_core(ngspice, post, tmp_path):
    ngspice("loop.sp", tmp_path, {".param vref_level = 1.19": ".param vref_level = 0.1"})
    assert_failed(post("loop", tmp_path), "core has not started at the operating point")


# Power-up

def power_up_runs(ngspice, folder, late=None, slow=None):
    ngspice("power_up_late.sp", folder, {".param final = 1.19": f".param final = {late}"} if late else None)
    ngspice("power_up_slow.sp", folder, {".param final = 1.17": f".param final = {slow}"} if slow else None)
    ngspice("power_up_pdhigh.sp", folder)


def test_power_up(ngspice, post, parse, tmp_path):
    power_up_runs(ngspice, tmp_path)
    result = post("power_up", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert list(found) == ["vref_v", "vref_absent_v", "vref_pdhigh_v"]
    assert found["vref_v"] == pytest.approx(1.17, abs=1e-6)
    assert found["vref_absent_v"] == pytest.approx(0.1, abs=1e-6)
    assert found["vref_pdhigh_v"] == pytest.approx(0.2, abs=1e-6)


def test_power_up_picks_late_when_further(ngspice, post, parse, tmp_path):
    power_up_runs(ngspice, tmp_path, late="1.24")
    result = post("power_up", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["vref_v"] == pytest.approx(1.24, abs=1e-6)


def test_power_up_prints_low_vref(ngspice, post, parse, tmp_path):
    power_up_runs(ngspice, tmp_path, slow="0.05")
    result = post("power_up", tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["vref_v"] == pytest.approx(0.05, abs=1e-6)


def test_power_up_missing_raw(ngspice, post, tmp_path):
    power_up_runs(ngspice, tmp_path)
    (tmp_path / "power_up_pdhigh.raw").unlink()
    assert_failed(post("power_up", tmp_path), "power_up_pdhigh.raw: raw file is missing")
