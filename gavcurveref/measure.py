"""Waveform measurements"""

import numpy as np

from gavcurveref import MeasurementError


class NotSettledError(MeasurementError):
    """A signal that is still outside its band at the end of the record."""


def as_axis(x, name, strict=True, minimum=2):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < minimum:
        raise MeasurementError(f"{name} needs at least {minimum} points, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    steps = np.diff(x)
    if strict and np.any(steps <= 0):
        raise MeasurementError(f"{name} is not strictly increasing (first fault at point {np.argmax(steps <= 0) + 1})")
    if not strict and np.any(steps < 0):
        raise MeasurementError(f"{name} is not sorted (first fault at point {np.argmax(steps < 0) + 1})")
    return x


def as_wave(y, x, name, dtype=float):
    y = np.asarray(y, dtype=dtype)
    if y.shape != x.shape:
        raise MeasurementError(f"{name} holds {y.size} points against {x.size} on its axis")
    if not np.all(np.isfinite(y)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return y


def check_inside(x, x0, name):
    span = x[-1] - x[0]
    slack = 1e-9 * abs(span)
    if not x[0] - slack <= x0 <= x[-1] + slack:
        raise MeasurementError(f"{name} {x0:g} lies outside the record, {x[0]:g} to {x[-1]:g}")
    return min(max(x0, x[0]), x[-1])


def value_at(x, y, x0):
    """Interpolate y linearly at x0 inside the record."""
    x = as_axis(x, "axis")
    y = as_wave(y, x, "values")
    x0 = check_inside(x, x0, "point")
    return float(np.interp(x0, x, y))


def box_tc_ppm(temps, values, nominal_temp=27):
    """Box-method temperature coefficient in ppm per degree."""
    temps = as_axis(temps, "temperature sweep", minimum=3)
    values = as_wave(values, temps, "values")
    nominal = value_at(temps, values, nominal_temp)
    if nominal <= 0:
        raise MeasurementError(f"value at {nominal_temp} is {nominal:g}, so no relative drift can be given")
    return float((values.max() - values.min()) / nominal / (temps[-1] - temps[0]) * 1e6)


def gain_db(freq, response, f0):
    """Magnitude of a complex response in dB at f0, interpolated on log frequency."""
    freq = as_axis(freq, "frequency")
    if freq[0] <= 0:
        raise MeasurementError(f"frequency starts at {freq[0]:g}, so it has no logarithm")
    response = as_wave(response, freq, "response", dtype=complex)
    if np.any(response == 0):
        raise MeasurementError("response is zero at some frequency")
    if f0 <= 0:
        raise MeasurementError(f"frequency {f0:g} has no logarithm")
    check_inside(np.log10(freq), np.log10(f0), "log frequency")
    magnitude = 20 * np.log10(np.abs(response))
    return float(np.interp(np.log10(f0), np.log10(freq), magnitude))


def psrr_db(freq, v_supply, v_out, f0):
    """Supply rejection at f0 in dB, positive when the output moves less than the supply."""
    v_supply = np.asarray(v_supply, dtype=complex)
    v_out = np.asarray(v_out, dtype=complex)
    if v_supply.shape != v_out.shape:
        raise MeasurementError(f"supply holds {v_supply.size} points against {v_out.size} at the output")
    if np.any(v_supply == 0):
        raise MeasurementError("supply ripple is zero at some frequency")
    return -gain_db(freq, v_out / v_supply, f0)


def window(time, values, t0, t1):
    time = as_axis(time, "time", strict=False)
    values = as_wave(values, time, "values")
    if not t0 < t1:
        raise MeasurementError(f"window {t0:g} to {t1:g} is empty")
    check_inside(time, t0, "window start")
    check_inside(time, t1, "window end")

    # Add the interpolated end points to the samples inside
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, values)], values[inside], [np.interp(t1, time, values)]))
    return t, v


def window_mean(time, values, t0, t1):
    """Time-weighted mean from t0 to t1 by the trapezoidal rule."""
    t, v = window(time, values, t0, t1)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t1 - t0))


def window_peak(time, values, t0, t1):
    """Largest value from t0 to t1."""
    t, v = window(time, values, t0, t1)
    return float(v.max())


def edges(time, values, threshold, direction):
    """Times at which the signal crosses threshold in the given direction."""
    time = as_axis(time, "time", strict=False)
    values = as_wave(values, time, "values")
    before, after = values[:-1], values[1:]
    if direction == "rising":
        hits = np.flatnonzero((before < threshold) & (after >= threshold))
    elif direction == "falling":
        hits = np.flatnonzero((before > threshold) & (after <= threshold))
    else:
        raise MeasurementError(f"edge direction must be rising or falling, not {direction}")
    fraction = (threshold - values[hits]) / (values[hits + 1] - values[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def settling_time(time, values, t_start, tolerance=0.005, final=None):
    """Time from t_start to the last exit from the band around the final value."""
    time = as_axis(time, "time", strict=False)
    values = as_wave(values, time, "values")
    if tolerance <= 0:
        raise MeasurementError(f"tolerance {tolerance:g} must be positive")
    if not time[0] <= t_start < time[-1]:
        raise MeasurementError(f"start {t_start:g} lies outside the record, {time[0]:g} to {time[-1]:g}")

    # Take the final value from the last 2% of the record
    settled_from = time[-1]
    if final is None:
        settled_from = time[-1] - 0.02 * (time[-1] - t_start)
        final = window_mean(time, values, settled_from, time[-1])
    band = tolerance * abs(final)

    # Find the last sample outside the band
    after = np.flatnonzero(time >= t_start)
    error = np.abs(values[after] - final)
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return 0.0
    last = after[outside[-1]]
    if last == len(time) - 1 or time[last] >= settled_from:
        raise NotSettledError(f"signal is still {error[outside[-1]]:.4g} from its final value {final:.6g} "
                              f"at {time[last]:g}, outside the band of {band:.4g}")

    # Interpolate the crossing of the band edge
    edge = final + np.sign(values[last] - final) * band
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - t_start)


def phase_margin_deg(freq, loop_gain):
    """Phase margin and unity-gain frequency of a loop gain that is positive at low frequency."""
    freq = as_axis(freq, "frequency", minimum=3)
    if freq[0] <= 0:
        raise MeasurementError(f"frequency starts at {freq[0]:g}, so it has no logarithm")
    loop_gain = as_wave(loop_gain, freq, "loop gain", dtype=complex)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain starts at {magnitude[0]:.4g}, below unity")

    # Reject positive feedback
    # A dominant pole below the sweep can bring the start near -90 deg, while a
    # swapped sign puts it near +180 deg or, past such a pole, near +90 deg.
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if not -135 < phase[0] < 45:
        raise MeasurementError(f"loop gain starts at a phase of {phase[0]:.1f} deg, outside -135 to 45 deg, "
                               "so the loop is not negative feedback at low frequency")

    # Interpolate the first unity crossing on log scales
    below = np.flatnonzero(magnitude <= 1)
    if len(below) == 0:
        raise MeasurementError(f"loop gain never falls to unity (it ends at {magnitude[-1]:.4g})")
    k = below[0]
    log_freq = np.log10(freq[k - 1:k + 1])
    log_gain = np.log10(magnitude[k - 1:k + 1])
    fraction = log_gain[0] / (log_gain[0] - log_gain[1])
    log_crossing = log_freq[0] + fraction * (log_freq[1] - log_freq[0])
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return float(180 + crossing_phase), float(10 ** log_crossing)


def worst_case(named_values, kind):
    """Name and value of the worst entry, largest for 'max' and smallest for 'min'."""
    if kind not in ("max", "min"):
        raise MeasurementError(f"worst-case kind must be max or min, not {kind}")
    if not named_values:
        raise MeasurementError("no values to pick the worst from")
    for name, value in named_values.items():
        try:
            finite = np.isfinite(float(value))
        except (TypeError, ValueError):
            finite = False
        if not finite:
            raise MeasurementError(f"{name} has no finite value ({value!r})")

    # Break ties by name so that the input order never matters
    sign = -1 if kind == "max" else 1
    name = min(named_values, key=lambda key: (sign * named_values[key], str(key)))
    return name, named_values[name]
