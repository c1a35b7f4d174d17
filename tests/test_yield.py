"""Process draw of the yield run"""

import shutil
from dataclasses import replace

import numpy as np
import pytest

from gavcurveref import MeasurementError
from gavcurveref import model, yield_run
from gavcurveref.model import Parameters, vref_model
from gavcurveref.yield_run import (CORNERS, LANDING_VDD, TC_VDD, BLOCK_FIGURES, evaluate, evaluate_process,
                                   model_runs, process_parameters, read_block_samples, summarise)

from conftest import CASES

TEMPS = np.arange(-20.0, 86.0, 5.0)
LEVELS = np.array([0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6])
UNIT = 1800.0
K = 0.0282


def corner_fit(vbe_shift=0.0, unit=UNIT, k=K, vos=40e-6):
    """Tables that do not depend on current, near the macro's running point, with a known shift."""
    vbe1 = 0.65 + vbe_shift - 1.5e-3 * (TEMPS - 27)
    delta = 0.050 + 0.18e-3 * (TEMPS - 27)
    columns = np.ones(len(LEVELS))
    i0 = delta / (model.R2_UNITS * unit) + vbe1 / (model.R1_UNITS * unit)
    # Deliver the output mirror's 2/11 of a 0.4 uA loop current into vtop
    copy = np.sqrt(0.4e-6 * 2 / 11 * i0 / 4 / k)
    return Parameters(TEMPS, LEVELS, np.outer(vbe1, columns), np.outer(vbe1 - delta, columns),
                      np.full((len(TEMPS), len(LEVELS)), 8e-9), np.outer(copy, columns),
                      np.full(len(TEMPS), unit), np.full(len(TEMPS), k), np.full(len(TEMPS), vos),
                      isq_per_ia=np.full(len(TEMPS), 2.1e-6), isq_per_ia2=np.full(len(TEMPS), -2.3e-6))


def three_corners():
    return {"slow": corner_fit(vbe_shift=6e-3, unit=1.1 * UNIT, k=0.0280),
            "typical": corner_fit(),
            "fast": corner_fit(vbe_shift=-4e-3, unit=0.9 * UNIT, k=0.0284)}


def block_samples(count=40):
    """Block figures of a made-up run, with spreads near those of the block benches."""
    rng = np.random.default_rng(7)
    spread = {"delta_vbe_mv": 0.5, "offset_mv": 0.3, "leg_a_pct": 0.11, "leg_out_pct": 0.14, "leg_ia_pct": 0.21,
              "leg_ia2_pct": 0.14, "copy_ratio_pct": 3.4, "r1a_r1b_pct": 0.05}
    samples = {}
    for bench, (names, share) in BLOCK_FIGURES.items():
        samples[bench] = {name: rng.normal(0.0, spread.get(name, 1.0), count) for name in names + [share]}
    samples["squarer_mismatch"]["isq_na"] = rng.normal(330.0, 24.0, count)
    return samples


def figures(rows):
    return {name: value for name, value, _, _ in rows}


def test_interpolation_meets_each_corner_exactly():
    corners = three_corners()
    for position, name in ((-3.0, "slow"), (0.0, "typical"), (3.0, "fast")):
        print(f"process at {position:+g} sigma against the {name} fit")
        params = process_parameters(corners, position)
        for field in Parameters.__dataclass_fields__:
            assert np.array_equal(getattr(params, field), getattr(corners[name], field)), field


def test_interpolation_follows_the_parabola_between_corners():
    corners = three_corners()
    slow, typical, fast = (corners[name].unit_ohm[0] for name in CORNERS)
    for position in (-4.0, -1.5, 1.0, 2.5):
        unit = position / 3
        expected = typical + unit * (fast - slow) / 2 + unit ** 2 * (fast + slow - 2 * typical) / 2
        found = process_parameters(corners, position).unit_ohm
        print(f"unit resistance at {position:+g} sigma: {found[0]:.3f} ohm")
        assert np.allclose(found, expected, rtol=1e-12)


def test_unequal_grids_of_the_corners_fail():
    corners = three_corners()
    corners["fast"] = replace(corners["fast"], temps=TEMPS + 1)
    with pytest.raises(MeasurementError, match="temps"):
        process_parameters(corners, 1.0)
    corners = three_corners()
    corners["slow"] = replace(corners["slow"], isq_per_ia=None)
    with pytest.raises(MeasurementError, match="isq_per_ia"):
        process_parameters(corners, 1.0)


def test_process_at_typical_gives_the_mismatch_curves():
    corners = three_corners()
    mismatch = yield_run.draw(yield_run.spreads(block_samples()), 300, np.random.default_rng(1))
    curves = evaluate_process(corners, np.zeros(300), mismatch)
    print("process held at typical, worst difference", np.max(np.abs(curves - evaluate(corners["typical"], mismatch))))
    assert np.array_equal(curves, evaluate(corners["typical"], mismatch))


def test_zero_process_spread_gives_the_mismatch_figures(monkeypatch):
    # Coarsen the rounding of the process variable, which only sets how many groups are solved
    monkeypatch.setattr(yield_run, "PROCESS_STEP", 0.5)
    fit = corner_fit()
    corners = {vdd: {name: fit for name in CORNERS} for vdd in (LANDING_VDD, TC_VDD)}
    rows, histogram, target = summarise(corners, block_samples(), 400, np.random.default_rng(1),
                                        np.random.default_rng(2))
    found = figures(rows)
    print("mismatch only", found["slow_sigma_vref_m20c_mv"], "mV, process and mismatch",
          found["process_sigma_vref_m20c_mv"], "mV")
    assert found["process_alone_sigma_vref_m20c_mv"] < 1e-9
    for figure in ("mean_vref_m20c_v", "sigma_vref_m20c_mv", "landed_share"):
        assert found[f"process_{figure}"] == pytest.approx(found[f"slow_{figure}"], rel=1e-9), figure
    assert found["process_landed_count"] == found["slow_landed_count"]
    for figure in ("mean_ppm", "median_ppm", "p95_ppm", "max_ppm", "share_within_15", "share_within_8"):
        assert found[f"process_tc_{figure}"] == pytest.approx(found[f"typical_tc_{figure}"], rel=1e-9), figure

    # Compare with the mismatch-only draw as the yield run made it before the process draw
    mismatch = yield_run.draw(yield_run.spreads(block_samples()), 400, np.random.default_rng(1))
    before = evaluate(fit, mismatch)[0]
    assert np.array_equal(histogram["mismatch"][0], before)
    assert found["slow_sigma_vref_m20c_mv"] == pytest.approx(np.std(before, ddof=1) * 1e3, rel=1e-12)
    assert abs(found["slow_nominal_vref_m20c_v"] - target) < 0.03 * target


def test_process_spread_widens_the_landing(monkeypatch):
    monkeypatch.setattr(yield_run, "PROCESS_STEP", 0.25)
    corners = {vdd: three_corners() for vdd in (LANDING_VDD, TC_VDD)}
    rows, _, _ = summarise(corners, block_samples(), 400, np.random.default_rng(1), np.random.default_rng(2))
    found = figures(rows)
    slow_shift = vref_model(corners[LANDING_VDD]["slow"])[0][0] - vref_model(corners[LANDING_VDD]["typical"])[0][0]
    print(f"process alone {found['process_alone_sigma_vref_m20c_mv']:.3f} mV, slow corner "
          f"{slow_shift * 1e3:.3f} mV from typical")
    assert found["process_alone_sigma_vref_m20c_mv"] == pytest.approx(abs(slow_shift) * 1e3 / 3, rel=0.3)
    assert found["process_sigma_vref_m20c_mv"] > found["slow_sigma_vref_m20c_mv"]


def test_missing_corner_run_fails(tmp_path, capsys):
    for vdd in (LANDING_VDD, TC_VDD):
        for name in CORNERS:
            (tmp_path / "spec" / "model" / f"{name}_vdd_{vdd:.1f}").mkdir(parents=True)
    assert len(model_runs(tmp_path)) == 6
    shutil.rmtree(tmp_path / "spec" / "model" / "fast_vdd_3.3")
    with pytest.raises(MeasurementError, match="fast_vdd_3.3 are missing"):
        model_runs(tmp_path)
    code = yield_run.main(["--samples", "200", "--blocks", str(tmp_path), "--models", str(tmp_path),
                           "--csv", str(tmp_path / "summary.csv"), "--histogram", str(tmp_path / "histogram.png")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "missing" in error
    assert not (tmp_path / "summary.csv").exists()


def test_lost_block_sample_fails(tmp_path):
    for bench in BLOCK_FIGURES:
        for number in range(1, 13):
            folder = tmp_path / "spec" / bench / f"slow_sample_{number}"
            folder.mkdir(parents=True)
            shutil.copy(CASES / "yield" / "run.log", folder / "run.log")
    samples = read_block_samples(tmp_path)
    assert len(samples["opamp_offset"]["offset_mv"]) == 12
    shutil.rmtree(tmp_path / "spec" / "core_mirror" / "slow_sample_5")
    with pytest.raises(MeasurementError, match="numbered"):
        read_block_samples(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "core_mirror" / "slow_sample_12")
    shutil.copytree(tmp_path / "spec" / "core_mirror" / "slow_sample_11", tmp_path / "spec" / "core_mirror" /
                    "slow_sample_5")
    shutil.rmtree(tmp_path / "spec" / "core_mirror" / "slow_sample_11")
    with pytest.raises(MeasurementError, match="different numbers"):
        read_block_samples(tmp_path)
    print("a lost or missing sample run is refused")


# Production trim on the model

def flat_curves(levels):
    """VREF(T) of each part, flat over the grid."""
    return np.outer(np.ones(len(TEMPS)), levels)


def test_string_ratio_gives_the_design_step():
    from gavcurveref.post import PROJECT_ROOT
    from gavcurveref.trim import design_step
    ratios = model.code_ratio(np.arange(16))
    assert ratios[model.UNTRIMMED_CODE] == pytest.approx(1.0)
    assert np.diff(ratios) == pytest.approx(np.full(15, design_step(PROJECT_ROOT)), rel=1e-4)


def test_model_scales_every_temperature_by_the_code():
    params = corner_fit()
    untrimmed = vref_model(params)[0]
    highest = vref_model(params, code=15)[0]
    assert highest / untrimmed == pytest.approx(np.full(len(TEMPS), model.code_ratio(15)))


def test_trim_of_known_parts():
    from gavcurveref.trim import design_step, trim_target
    from gavcurveref.post import PROJECT_ROOT
    typical = 1.1858
    share = design_step(PROJECT_ROOT)
    target = trim_target(typical, share)

    # Place parts 2.3 steps high, on the target, and beyond the range
    levels = np.array([target * (1 + 2.3 * share), target, target * (1 + 12 * share)])
    found = figures(yield_run.trim_rows(TEMPS, flat_curves(levels), typical))
    print(found)
    assert found["trim_rejected_count"] == 1
    assert found["trim_within_share"] == pytest.approx(2 / 3)
    assert (found["trim_lowest_code"], found["trim_highest_code"]) == (6, 8)
    trimmed = levels[0] * model.code_ratio(6)
    assert found["trim_error_27c_max_pct"] == pytest.approx(abs(trimmed - target) / target * 100, rel=1e-6)
    assert found["trim_box_error_max_pct"] == pytest.approx(found["trim_error_27c_max_pct"], rel=1e-6)


def test_trim_keeps_the_slope_in_the_box_error():
    from gavcurveref.trim import design_step, trim_target
    from gavcurveref.post import PROJECT_ROOT
    typical = 1.1858
    target = trim_target(typical, design_step(PROJECT_ROOT))

    # Tilt one part by 1 mV over the range around the target at 27 C
    curves = flat_curves([target, target]) + np.outer((TEMPS - 27) / 105 * 1e-3, [0, 1])
    found = figures(yield_run.trim_rows(TEMPS, curves, typical))
    assert found["trim_error_27c_max_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["trim_box_error_max_pct"] == pytest.approx((85 - 27) / 105 * 1e-3 / target * 100, rel=1e-6)


def test_missing_trim_summary_fails(tmp_path):
    with pytest.raises(MeasurementError, match="summary of make trim is missing"):
        yield_run.transistor_trim_rows(tmp_path / "trim_summary.csv")


def test_transistor_trim_rows_name_their_run():
    rows = yield_run.transistor_trim_rows()
    names = [name for name, _, _, _ in rows]
    assert "transistor_trim_sigma_27c_typical_mv" in names
    assert all("make trim at commit" in about for _, _, _, about in rows)
