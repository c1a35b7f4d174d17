"""Error model and yield run"""

import shutil
from dataclasses import replace

import numpy as np
import pytest

from gavcurveref import MeasurementError
from gavcurveref import model
from gavcurveref.model import (CURRENT_LEVELS, Parameters, agreement, band_rms, read_bipolar, read_curve, read_noise,
                               solve_core, temperature_grid, vref_model)
from gavcurveref.yield_run import read_block_samples, read_figures

from conftest import CASES

TEMPS = np.arange(-20.0, 86.0, 5.0)
LEVELS = np.array([0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6])
UNIT = 1800.0
K = 0.0282
R1 = model.R1_UNITS * UNIT
R2 = model.R2_UNITS * UNIT
BRANCH = (model.R3_UNITS + model.R4_UNITS + model.UNTRIMMED_CODE * model.TRIM_STEP_UNITS) * UNIT


def flat_tables(vbe1, delta, isq_target, vos=0.0):
    """Tables that do not depend on current, with the copy chosen so that Isq follows isq_target."""
    i0 = (delta + vos) / R2 + (vbe1 + vos) / R1
    ia = i0 / 4
    copy = np.sqrt(isq_target * ia / K)
    columns = np.ones(len(LEVELS))
    params = Parameters(TEMPS, LEVELS, np.outer(vbe1, columns), np.outer(vbe1 - delta, columns),
                        np.zeros((len(TEMPS), len(LEVELS))), np.outer(copy, columns),
                        np.full(len(TEMPS), UNIT), np.full(len(TEMPS), K), np.full(len(TEMPS), vos))
    return params, i0


def closed_form(vbe1, delta, copy, vos):
    i0 = (delta + vos) / R2 + (vbe1 + vos) / R1
    return BRANCH * i0 + BRANCH * K * copy ** 2 / (i0 / 4)


def test_pure_slope():
    # Balance nothing, so VREF rises by a known slope
    vbe1 = 0.65 - 1.5e-3 * (TEMPS - 27)
    delta = 0.050 + 0.3e-3 * (TEMPS - 27)
    params, i0 = flat_tables(vbe1, delta, isq_target=0.4e-6 + 1e-9 * (TEMPS - 27))
    vref, core, isq = vref_model(params)
    print("slope test VREF", vref[[0, -1]])
    slope = BRANCH * (-1.5e-3 / R1 + 0.3e-3 / R2) + BRANCH * 1e-9
    assert np.allclose(vref, vref[TEMPS == 25][0] + slope * (TEMPS - 25), atol=1e-9)
    assert np.allclose(isq, 0.4e-6 + 1e-9 * (TEMPS - 27), rtol=1e-9)
    assert np.allclose(core.i0, i0, rtol=1e-9)


def test_pure_parabola():
    # Balance the slopes, so only the squarer's parabola is left
    vbe1 = 0.65 - 1.5e-3 * (TEMPS - 27)
    delta = 0.050 + 1.5e-3 * (TEMPS - 27) * model.R2_UNITS / model.R1_UNITS
    parabola = 0.4e-6 + 2e-11 * (TEMPS - 27) ** 2
    params, i0 = flat_tables(vbe1, delta, isq_target=parabola)
    vref, _, _ = vref_model(params)
    assert np.allclose(i0, i0[0], rtol=1e-12)
    expected = BRANCH * i0[0] + BRANCH * parabola
    print("parabola test, worst difference", np.max(np.abs(vref - expected)))
    assert np.allclose(vref, expected, atol=1e-9)
    # Take 27 C between the 25 and 30 C points, as vref_temp does, where the parabola reads 6 and not 0
    shape = agreement(TEMPS, vref, np.full(len(TEMPS), 1.19))
    assert np.max(np.abs(shape)) == pytest.approx(BRANCH * 2e-11 * (58 ** 2 - 6) * 1e3, rel=1e-9)


def test_factor_of_two_in_k_moves_the_curve_by_branch_isq():
    vbe1 = 0.65 - 1.5e-3 * (TEMPS - 27)
    delta = 0.050 + 0.2e-3 * (TEMPS - 27)
    params, _ = flat_tables(vbe1, delta, isq_target=0.4e-6 + 2e-9 * (TEMPS - 27))
    vref, _, isq = vref_model(params)
    doubled, _, _ = vref_model(replace(params, k_squarer=2 * params.k_squarer))
    print("K doubled moves VREF by", (doubled - vref)[[0, -1]] * 1e3, "mV")
    assert np.allclose(doubled - vref, BRANCH * isq, rtol=1e-9)
    assert np.max(np.abs(agreement(TEMPS, doubled, vref))) > 0.4


def test_swapped_vos_moves_the_curve_by_its_gain():
    vbe1 = 0.65 - 1.5e-3 * (TEMPS - 27)
    delta = 0.050 + 0.2e-3 * (TEMPS - 27)
    vos = 0.5e-3
    params, _ = flat_tables(vbe1, delta, isq_target=np.full(len(TEMPS), 0.4e-6), vos=vos)
    copy = params.collector_qc[:, 0]
    vref, _, _ = vref_model(params)
    swapped, _, _ = vref_model(replace(params, vos=-params.vos))
    assert np.allclose(vref, closed_form(vbe1, delta, copy, vos), atol=1e-9)
    assert np.allclose(swapped, closed_form(vbe1, delta, copy, -vos), atol=1e-9)
    shift = swapped - vref
    print("swapped Vos moves VREF by", shift[[0, -1]] * 1e3, "mV")
    gain = BRANCH / R1 + BRANCH / R2
    assert np.all(shift < -2 * vos * gain * 0.9)
    assert np.all(shift > -2 * vos * gain * 1.2)


def test_core_follows_the_base_current_of_the_copy():
    # Give the bipolars a log law, then check the solved point against every branch
    vt = model.BOLTZMANN_OVER_Q * (TEMPS + 273.15)
    log_ratio = np.log(LEVELS / 2e-6)
    vbe1 = 0.63 - 1.5e-3 * (TEMPS - 27)
    table1 = vbe1[:, None] + vt[:, None] * log_ratio
    table2 = table1 - vt[:, None] * np.log(8.3)
    base = np.full((len(TEMPS), len(LEVELS)), 8e-9)
    copy = np.outer(np.ones(len(TEMPS)), LEVELS)
    params = Parameters(TEMPS, LEVELS, table1, table2, base, copy, np.full(len(TEMPS), UNIT),
                        np.full(len(TEMPS), K), np.full(len(TEMPS), 0.1e-3))
    core = solve_core(params)
    assert np.allclose(core.iq2 - core.iq1, 8e-9 - 0.1e-3 / R1, rtol=1e-6)
    assert np.allclose((core.vnb - core.vq2) / R2, core.iq2, rtol=1e-9)
    assert np.allclose(core.i0, core.iq1 + core.vna / R1 + 8e-9, rtol=1e-9)
    assert np.allclose(core.vna - core.vq2, vt * np.log(8.3 * core.iq1 / core.iq2), atol=1e-9)
    without_base = solve_core(replace(params, base_qc=np.zeros_like(base)))
    moved = (core.vna - core.vq2) - (without_base.vna - without_base.vq2)
    print("base current moves delta-VBE by", moved[[0, -1]] * 1e6, "uV")
    assert np.all(moved < -vt * 8e-9 / 2.2e-6 * 0.5)


def test_agreement_ignores_an_offset_and_fails_on_unequal_grids():
    curve = 1.19 + 1e-6 * (TEMPS - 27) ** 2
    assert np.max(np.abs(agreement(TEMPS, curve + 5e-3, curve))) < 1e-9
    with pytest.raises(MeasurementError):
        agreement(TEMPS, curve[:-1], curve)
    with pytest.raises(MeasurementError):
        agreement(TEMPS, curve, np.where(TEMPS == 40, np.nan, curve))


def test_noise_bands_of_known_spectra():
    freq = np.geomspace(0.1, 100e3, 121)
    flat = np.full(len(freq), 1e-6)
    assert band_rms(freq, flat, 10, 100e3) == pytest.approx(np.sqrt(100e3 - 10) * 1e-6, rel=1e-3)
    flicker = 1e-6 / np.sqrt(freq)
    assert band_rms(freq, flicker, 0.1, 10) == pytest.approx(1e-6 * np.sqrt(np.log(100)), rel=1e-3)
    with pytest.raises(MeasurementError):
        band_rms(freq[freq > 1], flat[freq > 1], 0.1, 10)


def test_temperature_grid_is_that_of_vref_temp(tmp_path):
    assert np.array_equal(temperature_grid()[3], TEMPS)
    deck = tmp_path / "two_sweeps.sp"
    deck.write_text("title\n.control\ndc temp -20 85 5\ndc temp 0 50 5\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        temperature_grid(deck)


@pytest.fixture
def bipolar_folder(tmp_path, ngspice):
    (tmp_path / "model").mkdir()
    ngspice("model/bipolar_sweep.sp", tmp_path)
    source = tmp_path / "model_bipolar_0.raw"
    for index in range(1, len(CURRENT_LEVELS)):
        shutil.copy(source, tmp_path / f"model_bipolar_{index}.raw")
    return tmp_path


def test_bipolar_run_is_read(bipolar_folder):
    vbe1, vbe2, base, collector, unit = read_bipolar(bipolar_folder, TEMPS)
    assert vbe1.shape == (len(TEMPS), len(CURRENT_LEVELS))
    assert vbe1[TEMPS == 27.0 - 2][0, 0] == pytest.approx(0.65 * (1 - 2e-3 * (25 - 27)), rel=1e-6)
    assert unit[0] == pytest.approx(1.9e3 * (1 + 1.7e-4 * (-20 - 27)), rel=1e-6)
    assert np.all(collector > 0)


def test_missing_bipolar_run_fails(bipolar_folder):
    (bipolar_folder / "model_bipolar_4.raw").unlink()
    with pytest.raises(MeasurementError, match="missing"):
        read_bipolar(bipolar_folder, TEMPS)


def test_truncated_bipolar_run_fails(bipolar_folder):
    path = bipolar_folder / "model_bipolar_2.raw"
    path.write_bytes(path.read_bytes()[:-200])
    with pytest.raises(MeasurementError):
        read_bipolar(bipolar_folder, TEMPS)


def test_garbled_parameters_fail():
    params, _ = flat_tables(0.65 - 1.5e-3 * (TEMPS - 27), np.full(len(TEMPS), 0.05),
                            isq_target=np.full(len(TEMPS), 0.4e-6))
    broken = params.vbe1.copy()
    broken[3, 2] = np.nan
    for change in ({"vbe1": broken}, {"vos": params.vos[:-1]}, {"k_squarer": np.full(len(TEMPS), 1.2)},
                   {"unit_ohm": -params.unit_ohm}):
        print("refusing", list(change))
        with pytest.raises(MeasurementError):
            vref_model(replace(params, **change))


def test_garbled_noise_and_curve_fail(tmp_path):
    shutil.copy(CASES / "model" / "noise_garbled.txt", tmp_path / "model_noise.txt")
    with pytest.raises(MeasurementError):
        read_noise(tmp_path)
    with pytest.raises(MeasurementError, match="missing"):
        read_noise(tmp_path / "nowhere")
    with pytest.raises(MeasurementError):
        read_curve(CASES / "model" / "curve_garbled.csv")


def test_block_samples_need_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset_mv = 0.12\nvref_share_mv = 1.1\n")
    assert read_figures(log, ["offset_mv"]) == {"offset_mv": 0.12}
    log.write_text("offset_mv = nan\n")
    with pytest.raises(MeasurementError):
        read_figures(log, ["offset_mv"])
    with pytest.raises(MeasurementError):
        read_figures(log, ["vref_share_mv"])
    with pytest.raises(MeasurementError, match="sample runs"):
        read_block_samples(tmp_path)


def test_command_without_a_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert "not set" in capsys.readouterr().err


def test_table_of_a_garbled_curve_fails():
    assert model.main(["--table", str(CASES / "model" / "curve_garbled.csv")]) == 1


def test_leg_errors_of_ia_move_isq_by_the_squarer_response():
    params, _ = flat_tables(0.65 - 1.5e-3 * (TEMPS - 27), np.full(len(TEMPS), 0.05),
                            isq_target=np.full(len(TEMPS), 0.4e-6))
    with pytest.raises(MeasurementError, match="response"):
        vref_model(params, model.Mismatch(leg_ia2=0.01))
    params = replace(params, isq_per_ia=np.full(len(TEMPS), 2.0e-6), isq_per_ia2=np.full(len(TEMPS), -2.3e-6))
    _, _, isq = vref_model(params)
    _, _, moved = vref_model(params, model.Mismatch(leg_ia=0.01, leg_ia2=0.01))
    print("Ia and 2 Ia legs 1% high move Isq by", (moved - isq)[0] * 1e9, "nA")
    assert np.allclose(moved - isq, -0.3e-6 * 0.01, rtol=1e-9)
