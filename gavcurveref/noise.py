"""Noise integrals and device shares"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError
from gavcurveref.measure import as_axis, as_wave

SUMMARY_LINE = re.compile(r"^(\S.*?) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
TOTAL_AGREEMENT = 0.01


def band_rms(freq, density, low, high):
    """Integrate a noise density in V/sqrt(Hz) from low to high and return V rms.

    Between two points the power density is taken as a power of frequency, as ngspice
    integrates it, so a flat or 1/f spectrum is exact on any grid.
    """
    freq = as_axis(freq, "frequency")
    density = as_wave(density, freq, "noise density")
    if freq[0] <= 0:
        raise MeasurementError(f"frequency starts at {freq[0]:g} Hz, so it has no logarithm")
    if np.any(density < 0):
        raise MeasurementError("noise density is negative at some frequency")
    if not 0 < low < high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz is empty")
    slack = 1e-9
    if low < freq[0] * (1 - slack) or high > freq[-1] * (1 + slack):
        raise MeasurementError(f"band {low:g} to {high:g} Hz is not inside the spectrum, "
                               f"{freq[0]:g} to {freq[-1]:g} Hz")
    low = max(low, freq[0])
    high = min(high, freq[-1])
    power = density ** 2

    # Cut the grid to the band, with power-law points at its edges
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    values = np.array([power_at(freq, power, f) for f in grid])

    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        total += segment_power(f1, f2, s1, s2)
    return math.sqrt(total)


def power_at(freq, power, f0):
    index = int(np.searchsorted(freq, f0))
    if index < len(freq) and math.isclose(freq[index], f0, rel_tol=1e-12):
        return float(power[index])
    f1, f2 = freq[index - 1], freq[index]
    s1, s2 = power[index - 1], power[index]
    if s1 <= 0 or s2 <= 0:
        return float(s1 + (s2 - s1) * (f0 - f1) / (f2 - f1))
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    return float(s1 * (f0 / f1) ** exponent)


def segment_power(f1, f2, s1, s2):
    # Fall back to a straight line where the density touches zero
    if s1 <= 0 or s2 <= 0:
        return 0.5 * (s1 + s2) * (f2 - f1)
    exponent = math.log(s2 / s1) / math.log(f2 / f1)
    if abs(exponent + 1) < 1e-9:
        return s1 * f1 * math.log(f2 / f1)
    return s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)


@dataclass
class NoiseSummary:
    path: Path
    total: float
    shares: dict[str, float] = field(default_factory=dict)
    sources: dict[str, float] = field(default_factory=dict)

    def top(self, count):
        ranked = sorted(self.shares.items(), key=lambda item: item[1], reverse=True)
        return ranked[:count]


def read_summary(path, prefix="onoise_total"):
    """Read the integrated totals that ngspice prints with `print all` after a noise run.

    Each device gets the root of the summed squares of its own sources. The device line
    that ngspice prints beside them is ignored, because for the kit's compiled models it
    does not equal its sources.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: noise summary is missing")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    lines = [line for line in lines if line]
    if not lines:
        raise MeasurementError(f"{path}: noise summary is empty")

    # Parse every line as a name and a value
    entries = []
    for number, line in enumerate(lines, 1):
        match = SUMMARY_LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}: garbled line {number}, '{line[:60]}'")
        value = float(match.group(2))
        if not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{path}: line {number} holds {value:g}, not a noise level")
        entries.append((match.group(1), value))

    totals = [value for name, value in entries if name == prefix]
    if len(totals) != 1:
        raise MeasurementError(f"{path}: {len(totals)} '{prefix}' lines where one was expected")
    summary = NoiseSummary(path, totals[0])

    # Take each source after its device line
    named = [(name[len(prefix) + 1:], value) for name, value in entries if name.startswith(prefix + "_")]
    if not named:
        raise MeasurementError(f"{path}: no device shares, so the noise run had no pts_per_summary")
    power = {}
    device = None
    for position, (name, value) in enumerate(named):
        if device is not None and name.startswith(device + "_"):
            power[device] = power.get(device, 0.0) + value ** 2
            summary.sources[name] = summary.sources.get(name, 0.0) + value ** 2
            continue
        following = named[position + 1][0] if position + 1 < len(named) else ""
        if following.startswith(name + "_"):
            device = name
            power.setdefault(device, 0.0)
        else:
            device = None
            power[name] = power.get(name, 0.0) + value ** 2
            summary.sources[name] = summary.sources.get(name, 0.0) + value ** 2

    # Group the kit's inner devices under the cell instance
    for name, share in power.items():
        cell = instance_name(name)
        summary.shares[cell] = summary.shares.get(cell, 0.0) + share
    summary.shares = {cell: math.sqrt(share) for cell, share in summary.shares.items()}
    summary.sources = {name: math.sqrt(share) for name, share in summary.sources.items()}

    # Check that the shares make up the total
    summed = math.sqrt(sum(share ** 2 for share in summary.shares.values()))
    if summary.total <= 0:
        raise MeasurementError(f"{path}: total noise is zero")
    if abs(summed / summary.total - 1) > TOTAL_AGREEMENT:
        raise MeasurementError(f"{path}: device shares add up to {summed:.4g} V rms "
                               f"against a total of {summary.total:.4g} V rms")
    return summary


def instance_name(name):
    """Name a noise source's cell instance, without the bench's own hierarchy."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    while len(parts) > 1 and parts[0] in ("xdut", "xblocks"):
        parts = parts[1:]
    if len(parts) > 1:
        parts = parts[:-1]
    return ".".join(parts)


def figure_name(text):
    return re.sub(r"[^0-9a-z]+", "_", text.lower()).strip("_")
