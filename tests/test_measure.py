"""Measurement function tests"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from gavcurveref import MeasurementError
from gavcurveref.measure import (NotSettledError, box_tc_ppm, edges, gain_db, phase_margin_deg, psrr_db,
                                 settling_time, value_at, window_mean, window_peak, worst_case)

TEMPS = np.arange(-20, 86, 5, dtype=float)


# Box TC

def test_box_tc_of_parabola_centred_at_nominal():
    curvature = 1e-6
    values = 1.2 - curvature * (TEMPS - 27) ** 2

    # Samples peak at 25 C and bottom at 85 C, and 27 C lies between 25 and 30 C
    spread = curvature * (58 ** 2 - 2 ** 2)
    nominal = 1.2 - curvature * (0.6 * 4 + 0.4 * 9)
    assert box_tc_ppm(TEMPS, values) == pytest.approx(spread / nominal / 105 * 1e6, rel=1e-9)
    assert box_tc_ppm(TEMPS, values) == pytest.approx(26.667, abs=1e-3)


def test_box_tc_of_parabola_off_nominal():
    curvature = 2e-6
    values = 1.19 - curvature * (TEMPS - 40) ** 2
    spread = curvature * 60 ** 2
    nominal = 1.19 - curvature * (0.6 * 225 + 0.4 * 100)
    assert box_tc_ppm(TEMPS, values) == pytest.approx(spread / nominal / 105 * 1e6, rel=1e-9)


def test_box_tc_uses_the_given_nominal_temperature():
    values = 1.0 + 1e-4 * (TEMPS + 20)
    assert box_tc_ppm(TEMPS, values, nominal_temp=-20) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("temps, nominal", [
    (TEMPS[::-1], 27),
    (np.array([-20.0, 85.0]), 27),
    (TEMPS, 90),
    (np.concatenate((TEMPS[:5], TEMPS[4:])), 27),
])
def test_box_tc_rejects_what_it_cannot_judge(temps, nominal):
    with pytest.raises(MeasurementError):
        box_tc_ppm(temps, np.ones_like(temps), nominal_temp=nominal)


def test_box_tc_rejects_nan():
    values = np.ones_like(TEMPS)
    values[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        box_tc_ppm(TEMPS, values)


# Interpolation

def test_value_at_interpolates_linearly():
    assert value_at([0, 10, 20], [1, 3, 2], 12.5) == pytest.approx(2.75)
    assert value_at([0, 10, 20], [1, 3, 2], 20) == pytest.approx(2)


@pytest.mark.parametrize("x0", [-0.1, 20.1])
def test_value_at_checks_its_range(x0):
    with pytest.raises(MeasurementError, match="outside"):
        value_at([0, 10, 20], [1, 3, 2], x0)


def test_value_at_rejects_mismatched_lengths():
    with pytest.raises(MeasurementError):
        value_at([0, 10, 20], [1, 3], 5)


# PSRR

def divider(freq, top=175e3, bottom=100e3, capacitance=1e-9):
    lower = bottom / (1 + 2j * np.pi * freq * bottom * capacitance)
    return lower / (top + lower)


def test_psrr_of_one_pole_divider():
    freq = np.logspace(0, 7, 50)
    supply = 0.8 * np.exp(0.3j) * np.ones_like(freq)
    out = supply * divider(freq)
    for f0 in (100, 100e3):
        expected = -20 * math.log10(abs(divider(f0)))
        assert psrr_db(freq, supply, out, f0) == pytest.approx(expected, abs=0.01)
    assert psrr_db(freq, supply, out, 100) == pytest.approx(8.79, abs=0.01)
    assert psrr_db(freq, supply, out, 100e3) == pytest.approx(40.83, abs=0.01)


def test_psrr_sign_follows_argument_order():
    freq = np.logspace(0, 7, 50)
    supply = np.ones_like(freq, dtype=complex)
    out = divider(freq)
    assert psrr_db(freq, out, supply, 100e3) == pytest.approx(-psrr_db(freq, supply, out, 100e3))
    assert psrr_db(freq, supply, out, 100e3) > 0


def test_gain_db_interpolates_on_log_frequency():
    freq = np.array([10.0, 1000.0])
    response = np.array([100.0, 1.0])
    assert gain_db(freq, response, 100) == pytest.approx(20.0)


@pytest.mark.parametrize("f0", [0.5, 2e7, -1])
def test_psrr_checks_its_range(f0):
    freq = np.logspace(0, 7, 50)
    with pytest.raises(MeasurementError):
        psrr_db(freq, np.ones_like(freq), divider(freq), f0)


def test_psrr_rejects_zero_supply():
    freq = np.logspace(0, 7, 50)
    supply = np.ones_like(freq)
    supply[10] = 0
    with pytest.raises(MeasurementError, match="zero"):
        psrr_db(freq, supply, divider(freq), 100)


# Settling

def exponential(start=5e-6, tau=1e-6, final=1.2, initial=0.0, stop=40e-6, points=20001):
    time = np.linspace(0, stop, points)
    values = np.where(time < start, initial, final + (initial - final) * np.exp(-(time - start) / tau))
    return time, values


def test_settling_of_rising_exponential():
    time, values = exponential()
    assert settling_time(time, values, 5e-6) == pytest.approx(math.log(200) * 1e-6, abs=5e-9)


def test_settling_of_falling_exponential():
    time, values = exponential(initial=2.4)
    assert settling_time(time, values, 5e-6) == pytest.approx(math.log(200) * 1e-6, abs=5e-9)


def test_settling_follows_tolerance():
    time, values = exponential()
    assert settling_time(time, values, 5e-6, tolerance=0.01) == pytest.approx(math.log(100) * 1e-6, abs=5e-9)


def test_settling_with_given_final():
    time, values = exponential()
    settle = settling_time(time, values, 5e-6, tolerance=0.01, final=1.21)
    assert settle == pytest.approx(math.log(1.2 / (1.2 - 1.21 * 0.99)) * 1e-6, abs=5e-9)


def test_settling_of_ringing_edge():
    tau, period = 1e-6, 0.4e-6
    time = np.linspace(0, 20e-6, 200001)
    ripple = 0.02 * np.exp(-time / tau) * np.sin(2 * np.pi * time / period)
    values = 1.0 + ripple

    # Find the last exit on the analytic signal, after the peak near 1.3 us
    def excess(t):
        return abs(0.02 * math.exp(-t / tau) * math.sin(2 * math.pi * t / period)) - 0.005
    omega = 2 * math.pi / period
    peak = (6 * math.pi + math.atan(omega * tau)) / omega
    assert excess(peak) > 0 and excess(peak + period / 2) < 0
    expected = brentq(excess, peak, 1.4e-6)
    assert settling_time(time, values, 0.0) == pytest.approx(expected, abs=2e-9)
    assert settling_time(time, values, 0.0) == pytest.approx(1.33e-6, abs=0.03e-6)


def test_settling_counts_from_start():
    time, values = exponential(start=5e-6)
    early = settling_time(time, values, 3e-6)
    late = settling_time(time, values, 5e-6)
    assert early - late == pytest.approx(2e-6, abs=1e-12)


def test_settling_of_settled_signal_is_zero():
    time = np.linspace(0, 1e-5, 101)
    assert settling_time(time, np.full_like(time, 1.2), 1e-6) == 0.0


def test_settling_raises_on_ramp():
    time = np.linspace(0, 1e-5, 1001)
    with pytest.raises(NotSettledError):
        settling_time(time, 1.2 * time / 1e-5, 0.0)


def test_settling_raises_on_lasting_oscillation():
    time = np.linspace(0, 1e-5, 10001)
    with pytest.raises(NotSettledError):
        settling_time(time, 1.2 + 0.012 * np.sin(2 * np.pi * time / 0.1e-6), 0.0)


@pytest.mark.parametrize("start", [-1e-6, 40e-6, 50e-6])
def test_settling_rejects_start_outside_record(start):
    time, values = exponential()
    with pytest.raises(MeasurementError, match="outside"):
        settling_time(time, values, start)


def test_settling_rejects_unsorted_time():
    time, values = exponential()
    with pytest.raises(MeasurementError, match="sorted"):
        settling_time(time[::-1], values, 5e-6)


# Edges

def triangle():
    time = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 7.0])
    values = np.array([0.0, 1.0, 0.0, 1.0, 1.0, 0.0])
    return time, values


def test_rising_edges():
    time, values = triangle()
    assert edges(time, values, 0.25, "rising") == pytest.approx([0.25, 2.5])


def test_falling_edges():
    time, values = triangle()
    assert edges(time, values, 0.25, "falling") == pytest.approx([1.75, 6.5])


def test_no_edge_gives_empty_list():
    time, values = triangle()
    assert len(edges(time, values, 2.0, "rising")) == 0


def test_edges_reject_unknown_direction():
    time, values = triangle()
    with pytest.raises(MeasurementError):
        edges(time, values, 0.5, "up")


# Window mean and peak

def test_window_mean_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 1.2, 10.0])
    values = np.array([0.0, 0.0, 10.0, 0.0, 0.0])
    assert window_mean(time, values, 0.0, 10.0) == pytest.approx(0.1)


def test_window_mean_interpolates_its_ends():
    time = np.array([0.0, 1.0, 1.1, 1.2, 10.0])
    values = np.array([0.0, 0.0, 10.0, 0.0, 0.0])
    assert window_mean(time, values, 0.5, 1.15) == pytest.approx(0.875 / 0.65)


def test_window_mean_of_offset_sine():
    time = np.sort(np.concatenate((np.linspace(0, 3e-6, 3001), np.random.default_rng(7).uniform(0, 3e-6, 500))))
    values = 0.5 + np.sin(2 * np.pi * time / 1e-6)
    assert window_mean(time, values, 0.0, 2e-6) == pytest.approx(0.5, abs=1e-5)


def test_window_peak():
    time = np.array([0.0, 1.0, 1.1, 1.2, 10.0])
    values = np.array([0.0, 0.0, 10.0, 0.0, 0.0])
    assert window_peak(time, values, 1.05, 1.08) == pytest.approx(8.0)
    assert window_peak(time, values, 0.0, 10.0) == pytest.approx(10.0)
    assert window_peak(time, -values, 1.0, 1.2) == pytest.approx(0.0)


@pytest.mark.parametrize("t0, t1", [(-1.0, 2.0), (2.0, 11.0), (3.0, 3.0), (4.0, 2.0)])
def test_windows_reject_bad_limits(t0, t1):
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasurementError):
        window_mean(time, time, t0, t1)
    with pytest.raises(MeasurementError):
        window_peak(time, time, t0, t1)


# Phase margin

def poles_loop(freq, gain, poles):
    response = gain * np.ones_like(freq, dtype=complex)
    for pole in poles:
        response = response / (1 + 1j * freq / pole)
    return response


def unity_crossing(gain, poles):
    def excess(f):
        return math.log(gain) - sum(0.5 * math.log(1 + (f / pole) ** 2) for pole in poles)
    return brentq(excess, 1e-3, 1e12)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(0, 8, 161)
    crossing = unity_crossing(1000, (10, 10e3))
    expected = 180 - math.degrees(math.atan(crossing / 10) + math.atan(crossing / 10e3))
    margin, found = phase_margin_deg(freq, poles_loop(freq, 1000, (10, 10e3)))
    assert margin == pytest.approx(expected, abs=0.1)
    assert margin == pytest.approx(51.9, abs=0.2)
    assert found == pytest.approx(crossing, rel=0.005)


def test_phase_margin_past_minus_180_degrees():
    freq = np.logspace(0, 8, 161)
    poles = (10, 1e3, 1e4)
    crossing = unity_crossing(1e4, poles)
    expected = 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)
    margin, found = phase_margin_deg(freq, poles_loop(freq, 1e4, poles))
    assert expected < 0
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(crossing, rel=0.005)


def test_phase_margin_with_dominant_pole_below_sweep():
    freq = np.logspace(1, 8, 141)
    poles = (0.1, 30e3)
    crossing = unity_crossing(1e6, poles)
    expected = 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)
    margin, found = phase_margin_deg(freq, poles_loop(freq, 1e6, poles))
    assert margin == pytest.approx(expected, abs=0.1)
    assert found == pytest.approx(crossing, rel=0.005)


@pytest.mark.parametrize("poles", [(10, 10e3), (0.1, 30e3)])
def test_phase_margin_rejects_positive_feedback(poles):
    freq = np.logspace(1, 8, 141)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin_deg(freq, -poles_loop(freq, 1e6, poles))


def test_phase_margin_rejects_loop_below_unity():
    freq = np.logspace(0, 8, 161)
    with pytest.raises(MeasurementError, match="below unity"):
        phase_margin_deg(freq, poles_loop(freq, 0.5, (10,)))


def test_phase_margin_rejects_loop_that_never_crosses():
    freq = np.logspace(0, 3, 61)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin_deg(freq, poles_loop(freq, 1e6, (10, 1e5)))


# Worst case

@pytest.mark.parametrize("kind, expected", [("max", ("slow", 7.5)), ("min", ("fast", -2.0))])
def test_worst_case_in_both_orders(kind, expected):
    values = {"typical": 3.0, "slow": 7.5, "fast": -2.0}
    assert worst_case(values, kind) == expected
    assert worst_case(dict(reversed(list(values.items()))), kind) == expected


def test_worst_case_tie_does_not_follow_order():
    values = {"slow": 5.0, "fast": 5.0, "typical": 1.0}
    assert worst_case(values, "max") == worst_case(dict(reversed(list(values.items()))), "max")


@pytest.mark.parametrize("values, kind", [({}, "max"), ({"slow": 1.0}, "worst"), ({"slow": float("nan")}, "max"),
                                          ({"slow": None}, "min")])
def test_worst_case_rejects_bad_input(values, kind):
    with pytest.raises(MeasurementError):
        worst_case(values, kind)
