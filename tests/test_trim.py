"""Trim arithmetic and the trim_codes figures"""

import numpy as np
import pytest

from gavcurveref import MeasurementError
from gavcurveref import post as post_module
from gavcurveref.trim import bench_param, code_figures, design_step, production_code, trim_target

SHARE = 0.0045
TYPICAL = 1.19


def ladder(step=SHARE, typical=TYPICAL):
    return typical * (1 + (np.arange(16) - 8) * step)


@pytest.fixture
def trim_project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "vref_typical.inc").write_text(
        f"* typical VREF\n.param vref_typical = {TYPICAL}\n.param trim_step_share = {SHARE}\n")
    monkeypatch.setattr(post_module, "PROJECT_ROOT", root)
    return root


# Procedure

def test_target_is_half_a_step_below():
    assert trim_target(1.2, 0.004) == pytest.approx(1.2 * 0.998, rel=1e-12)


@pytest.mark.parametrize("steps_high, code", [(0.0, 8), (0.4, 8), (0.7, 7), (1.6, 6), (-1.6, 10), (7.2, 1),
                                              (-7.2, 15), (8.6, 0)])
def test_code_moves_against_the_error(steps_high, code):
    # A part some steps above the target needs a code that many steps below 8
    target = trim_target(TYPICAL, SHARE)
    measured = target * (1 + steps_high * SHARE)
    print(f"{steps_high} steps high, code {production_code(measured, target, SHARE)}")
    assert production_code(measured, target, SHARE) == code


@pytest.mark.parametrize("steps_high", [9.0, -8.1, 20.0])
def test_code_outside_the_range_rejects(steps_high):
    target = trim_target(TYPICAL, SHARE)
    assert production_code(target * (1 + steps_high * SHARE), target, SHARE) is None


def test_code_needs_a_measured_vref():
    with pytest.raises(MeasurementError, match="no code can be computed"):
        production_code(float("nan"), 1.19, SHARE)
    with pytest.raises(MeasurementError, match="no code can be computed"):
        production_code(0.0, 1.19, SHARE)


# Figures of the codes

def test_even_ladder():
    target = trim_target(TYPICAL, SHARE)
    found = code_figures(ladder(), target, SHARE)
    assert found["step_min_pct"] == pytest.approx(0.45, rel=1e-9)
    assert found["step_max_pct"] == pytest.approx(0.45, rel=1e-9)
    assert found["step_share_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["monotonic"] == 1
    assert found["range_high_pct"] == pytest.approx((TYPICAL * (1 + 7 * SHARE) - target) / target * 100, rel=1e-9)
    assert found["range_low_pct"] == pytest.approx((target - TYPICAL * (1 - 8 * SHARE)) / target * 100, rel=1e-9)


def test_step_twice_the_design_is_seen():
    found = code_figures(ladder(step=2 * SHARE), trim_target(TYPICAL, SHARE), SHARE)
    assert found["step_share_error_pct"] == pytest.approx(100.0, rel=1e-9)
    assert found["step_max_pct"] == pytest.approx(0.9, rel=1e-9)


@pytest.mark.parametrize("pair", [(0, 1), (14, 15)])
def test_swapped_codes_are_not_monotonic(pair):
    values = ladder()
    values[list(pair)] = values[list(reversed(pair))]
    found = code_figures(values, trim_target(TYPICAL, SHARE), SHARE)
    assert found["monotonic"] == 0
    assert found["step_min_pct"] == pytest.approx(-0.45, rel=1e-9)


@pytest.mark.parametrize("large, small", [(3, 12), (12, 3)])
def test_smallest_and_largest_steps_in_both_orders(large, small):
    values = ladder()
    values[large + 1:] += 0.002
    values[small + 1:] -= 0.001
    found = code_figures(values, 1.18, SHARE)
    assert found["step_max_pct"] == pytest.approx((TYPICAL * SHARE + 0.002) / values[8] * 100, rel=1e-9)
    assert found["step_min_pct"] == pytest.approx((TYPICAL * SHARE - 0.001) / values[8] * 100, rel=1e-9)


@pytest.mark.parametrize("values", [np.ones(15), np.full(16, np.nan), np.ones((4, 4))])
def test_garbled_codes_fail(values):
    with pytest.raises(MeasurementError):
        code_figures(values, 1.18, SHARE)


# Parameters of the typical VREF file

def test_project_step_is_in_the_plan_window():
    share = design_step(post_module.PROJECT_ROOT)
    assert share == pytest.approx(0.6 / 133.8, rel=1e-4)


def test_step_outside_the_window_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "vref_typical.inc").write_text(".param vref_typical = 1.19\n.param trim_step_share = 0.0073\n")
    with pytest.raises(MeasurementError, match="outside 0.30 to 0.45%"):
        design_step(tmp_path)


def test_missing_or_doubled_parameter_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file is missing"):
        bench_param(tmp_path, "vref_typical")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "vref_typical.inc").write_text(".param trim_step_share = 0.004\n"
                                                           ".param trim_step_share = 0.0045\n")
    with pytest.raises(MeasurementError, match="found 2"):
        bench_param(tmp_path, "trim_step_share")


# The trim_codes bench

def test_trim_codes_known_ladder(ngspice, parse, post_in_process, trim_project, tmp_path):
    ngspice("trim_codes.sp", tmp_path)
    code, captured = post_in_process("trim_codes", tmp_path)
    assert code == 0, captured.err
    found = parse(captured.out)
    assert found["step_min_pct"] == pytest.approx(0.45, rel=1e-6)
    assert found["monotonic"] == 1
    assert found["vref_code15_v"] == pytest.approx(TYPICAL * (1 + 7 * SHARE), rel=1e-7)
    code, captured = post_in_process("trim_temp", tmp_path)
    assert code == 0, captured.err
    found = parse(captured.out)
    assert found["tc_code0_ppm"] == pytest.approx(2.2, rel=1e-6)
    assert found["tc_code8_ppm"] == pytest.approx(2.0, rel=1e-6)
    assert found["tc_code15_ppm"] == pytest.approx(2.1, rel=1e-6)
    assert found["tc_shift_ppm"] == pytest.approx(0.2, rel=1e-5)


def test_trim_codes_swapped_codes(ngspice, parse, post_in_process, trim_project, tmp_path):
    ngspice("trim_codes.sp", tmp_path, {"(v(place) - 8)": "(v(place) + u(0.5 - v(place)) - u(v(place) - 0.5)*u(1.5 - v(place)) - 8)"})
    code, captured = post_in_process("trim_codes", tmp_path)
    assert code == 0, captured.err
    assert parse(captured.out)["monotonic"] == 0


def test_trim_codes_short_sweep_fails(ngspice, post_in_process, trim_project, tmp_path):
    ngspice("trim_codes.sp", tmp_path, {"dc vtrim_code 0 15 1": "dc vtrim_code 0 14 1"})
    code, captured = post_in_process("trim_codes", tmp_path)
    assert code == 1 and captured.out == ""
    assert "the sweep runs over 15 codes" in captured.err


def test_trim_codes_missing_sweep_fails(ngspice, post_in_process, trim_project, tmp_path):
    ngspice("trim_codes.sp", tmp_path)
    (tmp_path / "trim_temp_15.raw").unlink()
    code, captured = post_in_process("trim_temp", tmp_path)
    assert code == 1 and captured.out == ""
    assert "trim_temp_15.raw" in captured.err


def test_trim_codes_dead_core_fails(ngspice, post_in_process, trim_project, tmp_path):
    ngspice("trim_codes.sp", tmp_path, {"bvref vref 0 v = 1.19 *": "bvref vref 0 v = 0.19 *"})
    code, captured = post_in_process("trim_codes", tmp_path)
    assert code == 1 and captured.out == ""
    assert "core has not started at trim code" in captured.err


# Summary of a trim search run

def sample_folder(root, corner, sample, code, error, vref):
    folder = root / "spec" / "trim_search" / f"{corner}_temp_27_vdd_3.3_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"trim_search: running ngspice\ncode = {code}\ntrimmed_error_pct = {error}\n"
                                        f"vref_code8_v = {vref}\nvref_trimmed_v = 1.18\ntap_error_mv = 0\n")
    return folder


def test_summary_of_known_samples(tmp_path):
    from gavcurveref.trim_summary import read_run, summarise
    for sample, (code, error, vref) in enumerate([(7, 0.1, 1.18), (9, -0.2, 1.19), (7, 0.05, 1.20)], start=1):
        sample_folder(tmp_path, "slow", sample, code, error, vref)
    rows = summarise(read_run(tmp_path))
    assert len(rows) == 1
    row = rows[0]
    assert row["samples"] == 3
    assert float(row["sigma_vref_27c_mv"]) == pytest.approx(10.0, rel=1e-6)
    assert row["codes_used"] == "7:2 9:1"
    assert (row["lowest_code"], row["highest_code"]) == (7, 9)
    assert float(row["worst_trimmed_error_pct"]) == pytest.approx(-0.2)


def test_summary_refuses_a_sample_that_did_not_trim(tmp_path):
    from gavcurveref.trim_summary import read_run
    sample_folder(tmp_path, "fast", 1, 8, 0.1, 1.18)
    folder = sample_folder(tmp_path, "fast", 2, 8, 0.1, 1.18)
    (folder / "command.log").write_text("trim_search: cannot be judged: the core has not started\n")
    with pytest.raises(MeasurementError, match="did not trim"):
        read_run(tmp_path)


def test_summary_refuses_an_empty_run(tmp_path):
    from gavcurveref.trim_summary import main
    assert main([str(tmp_path), "--csv", str(tmp_path / "out.csv")]) == 1
    assert not (tmp_path / "out.csv").exists()


# Measurement of one trim search sample

TARGET = trim_target(TYPICAL, SHARE)


def sample_run(ngspice, folder, steps_high=2.3, held=6, shift=0.0, na=0.66):
    """Raw files of one sample whose VREF at code 8 lies some steps above the target."""
    vref8 = TARGET * (1 + steps_high * SHARE)
    ngspice("trim_search.sp", folder, {".param share = 0.0045 vref8 = 1.19 na = 0.66":
                                       f".param share = {SHARE} vref8 = {vref8!r} na = {na}"})
    ngspice("trim_search_trimmed.sp", folder, {".param vref8 = 1.19 share = 0.0045 held = 6 shift = 0":
                                               f".param vref8 = {vref8!r} share = {SHARE} held = {held} shift = {shift}"})
    return vref8


def test_search_of_a_high_part(ngspice, tmp_path):
    from gavcurveref.trim_search import measure
    vref8 = sample_run(ngspice, tmp_path)
    found = measure(tmp_path, "trim_search: chosen code 6\n", TARGET, SHARE)
    print(found)
    assert found["code"] == 6
    trimmed = vref8 * (1 - 2 * SHARE)
    assert found["vref_trimmed_v"] == pytest.approx(trimmed, abs=1e-9)
    assert found["trimmed_error_pct"] == pytest.approx((trimmed - TARGET) / TARGET * 100, abs=1e-6)
    assert found["vref_code8_v"] == pytest.approx(vref8, abs=1e-9)


def test_search_of_a_low_part(ngspice, tmp_path):
    from gavcurveref.trim_search import measure
    sample_run(ngspice, tmp_path, steps_high=-3.2, held=11)
    assert measure(tmp_path, "trim_search: chosen code 11\n", TARGET, SHARE)["code"] == 11


@pytest.mark.parametrize("log, held, shift, na, message", [
    ("trim_search: chosen code 7\n", 6, 0.0, 0.66, "the deck chose code 7 where the procedure gives 6"),
    ("", 6, 0.0, 0.66, "reported 0 chosen codes"),
    ("trim_search: chosen code 6\n", 7, 0.0, 0.66, "the drivers held code 7 in the check of code 6"),
    ("trim_search: chosen code 6\n", 6, 1e-3, 0.66, "against"),
    ("trim_search: chosen code 6\n", 6, 0.0, 0.05, "the core has not started"),
])
def test_search_refuses_a_bad_sample(ngspice, tmp_path, log, held, shift, na, message):
    from gavcurveref.trim_search import measure
    sample_run(ngspice, tmp_path, held=held, shift=shift, na=na)
    with pytest.raises(MeasurementError, match=message):
        measure(tmp_path, log, TARGET, SHARE)


def test_search_rejects_a_part_out_of_range(ngspice, tmp_path):
    from gavcurveref.trim_search import measure
    sample_run(ngspice, tmp_path, steps_high=9.5, held=0)
    with pytest.raises(MeasurementError, match="so the part is rejected"):
        measure(tmp_path, "trim_search: chosen code 0\n", TARGET, SHARE)
