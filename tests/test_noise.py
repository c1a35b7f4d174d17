"""Noise and output impedance tests"""

import math
import re

import numpy as np
import pytest

from gavcurveref import MeasurementError
from gavcurveref import post as post_module
from gavcurveref.noise import band_rms, instance_name, read_summary

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
DIVIDER = 7.5e3


def white_rms(resistance, low, high):
    return math.sqrt(4 * BOLTZMANN * KELVIN * resistance * (high - low))



@pytest.fixture
def builtin_resistors(monkeypatch):
    # Let the plain resistors of the case stand in for the kit's rppd
    monkeypatch.setattr(post_module, "RESISTOR_NOISE", re.compile(r"^r\w+_thermal$"))


# Band integral

def test_flat_band_on_the_grid():
    freq = np.logspace(-1, 5, 121)
    density = np.full_like(freq, 20e-9)
    assert band_rms(freq, density, 10, 1e5) == pytest.approx(20e-9 * math.sqrt(1e5 - 10), rel=1e-9)


def test_flat_band_between_points():
    freq = np.logspace(0, 4, 9)
    density = np.full_like(freq, 1e-6)
    assert band_rms(freq, density, 7, 1234) == pytest.approx(1e-6 * math.sqrt(1234 - 7), rel=1e-9)


def test_flicker_band_is_exact_on_a_coarse_grid():
    freq = np.logspace(-1, 1, 5)
    density = np.sqrt(4e-12 / freq)
    assert band_rms(freq, density, 0.1, 10) == pytest.approx(math.sqrt(4e-12 * math.log(100)), rel=1e-9)


def test_rising_band():
    freq = np.logspace(1, 3, 3)
    density = 1e-9 * freq
    assert band_rms(freq, density, 10, 1000) == pytest.approx(1e-9 * math.sqrt((1000 ** 3 - 10 ** 3) / 3), rel=1e-9)


def test_band_outside_spectrum():
    freq = np.logspace(0, 5, 51)
    with pytest.raises(MeasurementError, match="not inside the spectrum"):
        band_rms(freq, np.ones_like(freq), 0.1, 10)


def test_band_reversed():
    freq = np.logspace(0, 5, 51)
    with pytest.raises(MeasurementError, match="is empty"):
        band_rms(freq, np.ones_like(freq), 100, 10)


def test_band_negative_density():
    freq = np.logspace(0, 5, 51)
    density = np.ones_like(freq)
    density[7] = -1
    with pytest.raises(MeasurementError, match="negative"):
        band_rms(freq, density, 10, 100)


# Device shares

def write_summary(folder, text):
    path = folder / "summary.txt"
    path.write_text(text)
    return path


def test_shares_from_sources(tmp_path):
    # The device lines are wrong on purpose, as the kit's compiled models print them
    path = write_summary(tmp_path, "\n".join([
        "inoise_total = 1.0e-03",
        "onoise_total = 5.0e-06",
        "onoise_total_n.xdut.xblocks.xopamp.xm1.nsg13_hv_pmos = 9.9e-01",
        "onoise_total_n.xdut.xblocks.xopamp.xm1.nsg13_hv_pmos_flicker = 0.0e+00",
        "onoise_total_n.xdut.xblocks.xopamp.xm1.nsg13_hv_pmos_flicker = 3.0e-06",
        "onoise_total_n.xdut.xblocks.xopamp.xm1.nsg13_hv_pmos_idid = 0.0e+00",
        "onoise_total_n.xdut.xblocks.xcore.x7.nr1 = 5.5e-01",
        "onoise_total_n.xdut.xblocks.xcore.x7.nr1_body thermal noise = 4.0e-06",
        "onoise_total_n.xdut.xblocks.xcore.x7.nr1_body 1/f noise = 0.0e+00",
    ]) + "\n")
    summary = read_summary(path)
    assert summary.total == pytest.approx(5e-6)
    assert summary.top(5) == [("xcore.x7", pytest.approx(4e-6)), ("xopamp.xm1", pytest.approx(3e-6))]


def test_shares_must_make_up_the_total(tmp_path):
    path = write_summary(tmp_path, "onoise_total = 5.0e-06\nonoise_total_r1 = 4.0e-06\nonoise_total_r1_thermal = 4.0e-06\n")
    with pytest.raises(MeasurementError, match="add up to 4e-06 V rms against a total of 5e-06"):
        read_summary(path)


def test_summary_without_shares(tmp_path):
    path = write_summary(tmp_path, "inoise_total = 1.0e-03\nonoise_total = 5.0e-06\n")
    with pytest.raises(MeasurementError, match="no device shares"):
        read_summary(path)


def test_summary_garbled(tmp_path):
    path = write_summary(tmp_path, "onoise_total = 5.0e-06\nonoise_total_r1 = five\n")
    with pytest.raises(MeasurementError, match="garbled line 2"):
        read_summary(path)


def test_summary_missing(tmp_path):
    with pytest.raises(MeasurementError, match="noise summary is missing"):
        read_summary(tmp_path / "none.txt")


@pytest.mark.parametrize("name, cell", [
    ("n.xdut.xblocks.xopamp.xm1.nsg13_hv_pmos", "xopamp.xm1"),
    ("q.xdut.xblocks.xcore.x445.qnpn13g2", "xcore.x445"),
    ("r.xdut.xblocks.xcore.x445.rt", "xcore.x445"),
    ("rbot", "rbot"),
])
def test_instance_names(name, cell):
    assert instance_name(name) == cell


# Noise bench

def test_noise(ngspice, parse, post_in_process, builtin_resistors, tmp_path):
    ngspice("noise.sp", tmp_path)
    code, captured = post_in_process("noise", tmp_path)
    assert code == 0
    found = parse(captured.out)
    low = white_rms(DIVIDER, 0.1, 10)
    wide = white_rms(DIVIDER, 10, 100e3)
    assert list(found) == ["vref_v", "noise_0p1_10hz_uv", "noise_10hz_100khz_uv",
                           "noise_0p1_10hz_rbot_uv", "noise_0p1_10hz_rtop_uv",
                           "noise_10hz_100khz_rbot_uv", "noise_10hz_100khz_rtop_uv"]
    assert found["vref_v"] == pytest.approx(1.19, rel=1e-6)
    assert found["noise_0p1_10hz_uv"] == pytest.approx(low * 1e6, rel=1e-3)
    assert found["noise_10hz_100khz_uv"] == pytest.approx(wide * 1e6, rel=1e-3)

    # The lower resistor carries three quarters of the power
    assert found["noise_10hz_100khz_rbot_uv"] == pytest.approx(wide * math.sqrt(0.75) * 1e6, rel=1e-3)
    assert found["noise_10hz_100khz_rtop_uv"] == pytest.approx(wide * math.sqrt(0.25) * 1e6, rel=1e-3)
    assert "noise 0p1_10hz rbot" in captured.err


def test_noise_dead_core(ngspice, post_in_process, builtin_resistors, tmp_path):
    ngspice("noise.sp", tmp_path, {"dc 4.76": "dc 1.0"})
    code, captured = post_in_process("noise", tmp_path)
    assert code == 1 and captured.out == ""
    assert "core has not started at the operating point" in captured.err


def test_noise_truncated_spectrum(ngspice, post_in_process, builtin_resistors, tmp_path):
    ngspice("noise.sp", tmp_path)
    raw = tmp_path / "noise_spectrum.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    code, captured = post_in_process("noise", tmp_path)
    assert code == 1 and captured.out == ""
    assert "noise_spectrum.raw: truncated" in captured.err


def test_noise_short_spectrum(ngspice, post_in_process, builtin_resistors, tmp_path):
    ngspice("noise.sp", tmp_path, {"dec 20 0.1 100k": "dec 20 1 100k"})
    code, captured = post_in_process("noise", tmp_path)
    assert code == 1 and captured.out == ""
    assert "band 0.1 to 10 Hz is not inside the spectrum" in captured.err


def test_noise_missing_summary(ngspice, post_in_process, builtin_resistors, tmp_path):
    ngspice("noise.sp", tmp_path)
    (tmp_path / "noise_10hz_100khz.txt").unlink()
    code, captured = post_in_process("noise", tmp_path)
    assert code == 1 and captured.out == ""
    assert "noise_10hz_100khz.txt: noise summary is missing" in captured.err


def test_noise_band_run_disagrees(ngspice, post_in_process, builtin_resistors, tmp_path):
    ngspice("noise.sp", tmp_path, {"dec 20 10 100k 1": "dec 20 10 50k 1"})
    code, captured = post_in_process("noise", tmp_path)
    assert code == 1 and captured.out == ""
    assert "from 10 to 100000 Hz against" in captured.err


def test_noise_needs_resistor_noise(ngspice, post_in_process, tmp_path):
    ngspice("noise.sp", tmp_path)
    code, captured = post_in_process("noise", tmp_path)
    assert code == 1 and captured.out == ""
    assert "no rppd resistor adds thermal noise" in captured.err


# Output impedance

def divider_impedance(freq):
    return 200e3 / math.sqrt(1 + (2 * math.pi * freq * 200e3 * 2e-12) ** 2)


def test_zout(ngspice, post, parse, tmp_path):
    ngspice("zout.sp", tmp_path)
    result = post("zout", tmp_path)
    assert result.returncode == 0, result.stderr
    found = parse(result.stdout)
    assert list(found) == ["vref_v", "zout_dc_kohm", "zout_100hz_kohm", "zout_10khz_kohm", "zout_100khz_kohm",
                           "zout_1mhz_kohm"]
    assert found["vref_v"] == pytest.approx(1.19, rel=1e-6)
    assert found["zout_dc_kohm"] == pytest.approx(200, rel=1e-4)
    for label, freq in [("100hz", 100), ("10khz", 10e3), ("100khz", 100e3), ("1mhz", 1e6)]:
        assert found[f"zout_{label}_kohm"] == pytest.approx(divider_impedance(freq) / 1e3, rel=2e-3)


def test_zout_dead_core(ngspice, post, tmp_path):
    ngspice("zout.sp", tmp_path, {"dc 2.38": "dc 0.5"})
    result = post("zout", tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "core has not started at the operating point" in result.stderr


def test_zout_truncated_sweep(ngspice, post, tmp_path):
    ngspice("zout.sp", tmp_path)
    raw = tmp_path / "zout.raw"
    raw.write_bytes(raw.read_bytes()[:-500])
    result = post("zout", tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "zout.raw: truncated" in result.stderr


def test_zout_missing_steps(ngspice, post, tmp_path):
    ngspice("zout.sp", tmp_path)
    (tmp_path / "zout_dc.raw").unlink()
    result = post("zout", tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "zout_dc.raw: raw file is missing" in result.stderr


def test_zout_short_sweep(ngspice, post, tmp_path):
    ngspice("zout.sp", tmp_path, {"ac dec 20 1 10meg": "ac dec 20 1 100k"})
    result = post("zout", tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "lies outside the record" in result.stderr
