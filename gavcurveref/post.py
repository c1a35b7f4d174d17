"""Bench figures from raw files"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError
from gavcurveref.measure import (NotSettledError, box_tc_ppm, edges, gain_db, phase_margin_deg, psrr_db,
                                 settling_time, value_at, window_mean, window_peak, worst_case)
from gavcurveref.noise import band_rms, figure_name, read_summary
from gavcurveref.rawdata import read_raw
from gavcurveref.trim import CODES, bench_param, code_figures, design_step, trim_target

PROJECT_ROOT = Path(__file__).resolve().parent.parent
RUNNING_VREF = (0.9, 1.5)
SETTLE_TOLERANCE = 0.005
FINAL_WINDOW = 1e-6
PD_HIGH_MINIMUM = 0.5
NOISE_BANDS = {"0p1_10hz": (0.1, 10), "10hz_100khz": (10, 100e3)}
NOISE_AGREEMENT = 0.02
NOISE_LEADERS = 5
RESISTOR_NOISE = re.compile(r"\.nr1_body thermal noise$")
ZOUT_POINTS = {"100hz": 100, "10khz": 10e3, "100khz": 100e3, "1mhz": 1e6}


@dataclass
class Release:
    time: float
    end: float
    final: float
    last_sample: float
    settle: float | None
    peak: float


def check_running(vref, where):
    low, high = RUNNING_VREF
    if not low <= vref <= high:
        raise MeasurementError(f"core has not started {where}: VREF is {vref:.4g} V, outside {low} to {high} V")


def pd_edges(time, pd, path):
    high = float(pd.max())
    if high < PD_HIGH_MINIMUM:
        raise MeasurementError(f"{path}: PD never goes high (its maximum is {high:.3g} V)")
    rising = edges(time, pd, high / 2, "rising")
    falling = edges(time, pd, high / 2, "falling")
    starts = edges(time, pd, high / 10, "rising")
    return rising, falling, starts


def releases(path):
    record = read_raw(path, "tran", ["v(vref)", "v(pd)"], scale="time")
    time, vref, pd = record.scale, record["v(vref)"], record["v(pd)"]
    rising, falling, starts = pd_edges(time, pd, path)
    if len(falling) == 0:
        raise MeasurementError(f"{path}: PD is never released")

    found = []
    for release in falling:
        # Close the release at the next power-down entry
        later = rising[rising > release]
        end = later[0] if len(later) else time[-1]
        if end - FINAL_WINDOW <= release:
            raise MeasurementError(f"{path}: the release at {release * 1e6:.4g} us lasts "
                                   f"{(end - release) * 1e6:.3g} us, shorter than the final-value window")
        final = window_mean(time, vref, end - FINAL_WINDOW, end)

        # Stop the settling search where the next PD edge begins to rise, because VREF
        # may already be pulled down before PD reaches half its swing.
        edge_starts = starts[(starts > release) & (starts <= end)]
        stop = edge_starts[-1] if len(later) and len(edge_starts) else end
        segment = time <= stop
        try:
            settle = settling_time(time[segment], vref[segment], release, SETTLE_TOLERANCE, final)
        except NotSettledError:
            settle = None
        after = segment & (time >= release)
        found.append(Release(release, end, final, float(vref[segment][-1]), settle, float(np.max(vref[after]))))
    return found


def vref_temp(folder):
    temps, vref = temperature_sweep(folder / "vref_temp.raw")
    vref_27c = value_at(temps, vref, 27)
    return {"vref_27c_v": vref_27c, "tc_box_ppm": box_tc_ppm(temps, vref, 27),
            "vref_typical_offset_mv": (vref_27c - typical_vref(PROJECT_ROOT)) * 1e3}


def temperature_sweep(path):
    """VREF over -20 to 85 C in 5 C steps, with the core running at every point."""
    record = read_raw(path, "dc", ["v(vref)"], scale="temp-sweep")
    temps, vref = record.scale, record["v(vref)"]
    expected = np.arange(-20, 86, 5)
    if len(temps) != len(expected) or np.max(np.abs(temps - expected)) > 1e-6:
        raise MeasurementError(f"{path}: the sweep runs over {len(temps)} points from {temps[0]:g} "
                               f"to {temps[-1]:g} C, not -20 to 85 C in 5 C steps")
    for temp, value in zip(temps, vref):
        check_running(value, f"at {temp:g} C in {path.name}")
    return temps, vref


def trim_codes(folder):
    path = folder / "trim_codes.raw"
    record = read_raw(path, "dc", ["v(vref)"], scale="v(v-sweep)")
    if len(record.scale) != CODES or np.max(np.abs(record.scale - np.arange(CODES))) > 1e-6:
        raise MeasurementError(f"{path}: the sweep runs over {len(record.scale)} codes, not 0 to {CODES - 1}")
    vrefs = record["v(vref)"]
    for code, value in enumerate(vrefs):
        check_running(value, f"at trim code {code}")
    share = design_step(PROJECT_ROOT)
    figures = code_figures(vrefs, trim_target(typical_vref(PROJECT_ROOT), share), share)
    figures.update({"vref_code0_v": vrefs[0], "vref_code8_v": vrefs[8], "vref_code15_v": vrefs[15]})
    return figures


def trim_temp(folder):
    """Box TC at both ends of the trim range against code 8."""
    tc = {code: box_tc_ppm(*temperature_sweep(folder / f"trim_temp_{code}.raw"), 27) for code in (0, 8, 15)}
    return {"tc_code0_ppm": tc[0], "tc_code8_ppm": tc[8], "tc_code15_ppm": tc[15],
            "tc_shift_ppm": max(abs(tc[0] - tc[8]), abs(tc[15] - tc[8]))}


def psrr(folder):
    point = read_raw(folder / "psrr_op.raw", "op", ["v(vref)"])
    vref = point.value("v(vref)")
    check_running(vref, "at the operating point")

    record = read_raw(folder / "psrr.raw", "ac", ["v(vref)", "v(vdda)"], scale="frequency")
    freq, out, supply = record.scale, record["v(vref)"], record["v(vdda)"]
    return {"vref_v": vref,
            "psrr_100hz_db": psrr_db(freq, supply, out, 100),
            "psrr_100khz_db": psrr_db(freq, supply, out, 100e3)}


def wake(folder):
    path = folder / "wake.raw"
    found = releases(path)
    for release in found:
        check_running(release.final, f"after the release at {release.time * 1e6:.4g} us")
        if release.settle is None:
            raise MeasurementError(f"{path}: VREF does not settle after the release at {release.time * 1e6:.4g} us")

    settles = [release.settle * 1e6 for release in found]
    return {"settle_us": max(settles), "settle_first_us": settles[0], "settle_last_us": settles[-1],
            "vref_v": found[-1].final, "peak_v": max(release.peak for release in found)}


def typical_vref(root):
    return bench_param(root, "vref_typical")


def mismatch(folder):
    path = folder / "mismatch.raw"
    typical = typical_vref(PROJECT_ROOT)
    found = releases(path)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} PD releases where the bench makes one")

    # Count a core that never starts or never settles as a miss
    release = found[0]
    if release.settle is None:
        return {"landed": 0, "vref_v": release.last_sample}
    landed = abs(release.final - typical) <= 0.03 * typical
    return {"landed": int(landed), "vref_v": release.final}


def supply_record(path):
    """Running current, VREF and power-down current of one supply run."""
    names = ["i(vvdda)", "i(vvddd)", "v(pd)", "v(vref)"]
    record = read_raw(path, "tran", names, scale="time")
    time, vref = record.scale, record["v(vref)"]
    current = -(record["i(vvdda)"] + record["i(vvddd)"])

    # Find the single power-down entry
    rising, _, _ = pd_edges(time, record["v(pd)"], path)
    if len(rising) != 1:
        raise MeasurementError(f"{path}: {len(rising)} rising PD edges where the bench makes one")
    entry = rising[0]
    if time[-1] < entry + 1e-3:
        raise MeasurementError(f"{path}: the record ends {(time[-1] - entry) * 1e6:.4g} us after power-down "
                               "entry, before the 1 ms leakage window closes")

    running = (entry - 20e-6, entry - 2e-6)
    vref_mean = window_mean(time, vref, *running)
    check_running(vref_mean, f"before power-down entry in {path.name}")
    return {"idd_ua": window_mean(time, current, *running) * 1e6,
            "vref_v": vref_mean,
            "ipd_na": window_mean(time, current, entry + 100e-6, entry + 1e-3) * 1e9,
            "ipd_peak_ua": window_peak(time, current, entry, entry + 10e-6) * 1e6}


def supply(folder):
    figures = supply_record(folder / "supply.raw")

    # Add the power-down current at both ends of the trim range
    for code in (0, 15):
        other = supply_record(folder / f"supply_code{code}.raw")
        figures[f"vref_code{code}_v"] = other["vref_v"]
        figures[f"ipd_code{code}_na"] = other["ipd_na"]
    return figures


def loop(folder):
    point = read_raw(folder / "loop_op.raw", "op", ["v(vref)"])
    vref = point.value("v(vref)")
    check_running(vref, "at the operating point")

    record = read_raw(folder / "loop.raw", "ac", ["tloop"], scale="frequency")
    freq, gain = record.scale, record["tloop"]
    margin, crossing = phase_margin_deg(freq, gain)
    return {"vref_v": vref, "phase_margin_deg": margin, "unity_gain_khz": crossing / 1e3,
            "loop_gain_db": gain_db(freq, gain, 100)}


def power_up(folder):
    names = ["v(vref)", "v(vdda)", "v(vddd)", "v(pd)"]
    records = {case: read_raw(folder / f"power_up_{case}.raw", "tran", names, scale="time")
               for case in ("late", "slow", "pdhigh")}

    # Take the final VREF furthest from 1.2 V
    finals = {}
    for case in ("late", "slow"):
        time = records[case].scale
        finals[case] = window_mean(time, records[case]["v(vref)"], time[-1] - 2e-6, time[-1])
    worst, _ = worst_case({case: abs(value - 1.2) for case, value in finals.items()}, "max")

    # Look for VREF while VDDD is absent
    absent = []
    for record in records.values():
        mask = (record["v(vddd)"] < 0.3) & (record["v(vdda)"] > 2.5)
        if mask.any():
            absent.append(float(record["v(vref)"][mask].max()))
    if not absent:
        raise MeasurementError(f"{folder}: no power-up record has VDDA above 2.5 V while VDDD is below 0.3 V")

    # Look for VREF held low by PD once VDDA is up
    record = records["pdhigh"]
    time, vdda = record.scale, record["v(vdda)"]
    if vdda[0] >= 2.5:
        start = time[0]
    else:
        crossings = edges(time, vdda, 2.5, "rising")
        if len(crossings) == 0:
            raise MeasurementError(f"{record.path}: VDDA never passes 2.5 V")
        start = crossings[0]
    if start >= time[-1]:
        raise MeasurementError(f"{record.path}: VDDA passes 2.5 V only at the end of the record")

    return {"vref_v": finals[worst], "vref_absent_v": max(absent),
            "vref_pdhigh_v": window_peak(time, record["v(vref)"], start, time[-1])}


def noise(folder):
    point = read_raw(folder / "noise_op.raw", "op", ["v(vref)"])
    vref = point.value("v(vref)")
    check_running(vref, "at the operating point")

    record = read_raw(folder / "noise_spectrum.raw", "noise", ["onoise_spectrum"], scale="frequency")
    figures = {"vref_v": vref}
    leaders = {}
    for band, (low, high) in NOISE_BANDS.items():
        rms = band_rms(record.scale, record["onoise_spectrum"], low, high)
        summary = read_summary(folder / f"noise_{band}.txt")

        # Hold the spectrum's integral to the band run's own total
        if abs(rms / summary.total - 1) > NOISE_AGREEMENT:
            raise MeasurementError(f"{record.path}: {rms * 1e6:.4g} uV rms from {low:g} to {high:g} Hz against "
                                   f"{summary.total * 1e6:.4g} uV rms in {summary.path.name}")

        # Make sure the rppd resistors are not silent
        if not any(RESISTOR_NOISE.search(name) and value > 0 for name, value in summary.sources.items()):
            raise MeasurementError(f"{summary.path}: no rppd resistor adds thermal noise, so the run is not trusted")

        figures[f"noise_{band}_uv"] = rms * 1e6
        leaders[band] = (summary.total, summary.top(NOISE_LEADERS))

    # Name the leading devices of each band
    for band, (total, top) in leaders.items():
        for device, share in top:
            print(f"post: noise {band} {device} {share * 1e6:.4g} uV rms, "
                  f"{100 * (share / total) ** 2:.1f}% of the power", file=sys.stderr)
            figures[f"noise_{band}_{figure_name(device)}_uv"] = share * 1e6
    return figures


def zout(folder):
    point = read_raw(folder / "zout_op.raw", "op", ["v(vref)"])
    vref = point.value("v(vref)")
    check_running(vref, "at the operating point")

    # Take the DC resistance from the slope of the current steps
    steps = read_raw(folder / "zout_dc.raw", "dc", ["v(vref)"])
    current, level = steps.scale, steps["v(vref)"]
    if len(current) < 2 or np.ptp(current) <= 0:
        raise MeasurementError(f"{steps.path}: the injected current is not stepped")
    for value in level:
        check_running(value, "with the test current injected")
    slope = np.polyfit(current, level, 1)[0]

    record = read_raw(folder / "zout.raw", "ac", ["v(vref)"], scale="frequency")
    figures = {"vref_v": vref, "zout_dc_kohm": slope / 1e3}
    for label, freq in ZOUT_POINTS.items():
        figures[f"zout_{label}_kohm"] = 10 ** (gain_db(record.scale, record["v(vref)"], freq) / 20) / 1e3
    return figures


BENCHES = {
    "vref_temp": vref_temp,
    "trim_codes": trim_codes,
    "trim_temp": trim_temp,
    "psrr": psrr,
    "wake": wake,
    "mismatch": mismatch,
    "supply": supply,
    "loop": loop,
    "power_up": power_up,
    "noise": noise,
    "zout": zout,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.post",
                                     description="Print the figures of one bench from the raw files of its run.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"post: {args.bench} has no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    print(f"post: {args.bench} reading {folder}", file=sys.stderr)

    # Print nothing unless every figure is judged
    try:
        figures = BENCHES[args.bench](Path(folder))
    except MeasurementError as error:
        print(f"post: {args.bench} cannot be judged: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
