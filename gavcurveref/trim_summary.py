"""Summary of a trim search run"""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError

FIGURES = ("code", "trimmed_error_pct", "vref_code8_v", "vref_trimmed_v", "tap_error_mv")
FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_temp_(?P<temp>[-0-9.]+)_vdd_(?P<vdd>[0-9.]+)_sample_(?P<sample>\d+)$")
LINE = re.compile(r"^(\w+) = (\S+)$")
CODES = 16


def read_sample(folder):
    """Figures that one sample's trim search printed, refusing a missing or garbled log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: the sample's log is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"{log}: '{line.strip()}' holds no number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"{log}: no {', '.join(missing)}, so the sample did not trim")
    return found


def read_run(run):
    """Samples of every corner in a run folder of the trim_search bench."""
    bench = Path(run) / "spec" / "trim_search"
    if not bench.is_dir():
        raise MeasurementError(f"{bench}: no trim_search runs in this folder")
    corners = {}
    for folder in sorted(bench.iterdir()):
        match = FOLDER.match(folder.name)
        if not folder.is_dir() or not match:
            continue
        corners.setdefault(match.group("corner"), []).append(read_sample(folder))
    if not corners:
        raise MeasurementError(f"{bench}: no sample folders")
    return corners


def summarise(corners):
    rows = []
    for corner, samples in corners.items():
        if len(samples) < 2:
            raise MeasurementError(f"corner {corner} has {len(samples)} sample, too few for a sigma")
        untrimmed = np.array([sample["vref_code8_v"] for sample in samples])
        errors = np.array([sample["trimmed_error_pct"] for sample in samples])
        codes = np.array([int(round(sample["code"])) for sample in samples])
        counts = np.bincount(codes, minlength=CODES)
        rows.append({"corner": corner,
                     "samples": len(samples),
                     "mean_vref_code8_v": f"{untrimmed.mean():.5f}",
                     "sigma_vref_27c_mv": f"{untrimmed.std(ddof=1) * 1e3:.3f}",
                     "lowest_code": int(codes.min()),
                     "highest_code": int(codes.max()),
                     "codes_used": " ".join(f"{code}:{count}" for code, count in enumerate(counts) if count),
                     "worst_trimmed_error_pct": f"{errors[np.argmax(np.abs(errors))]:.4f}",
                     "sigma_trimmed_mv": f"{np.std([s['vref_trimmed_v'] for s in samples], ddof=1) * 1e3:.3f}"})
    return rows


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=10,
                                cwd=Path(__file__).resolve().parent.parent)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def write(rows, path, run):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by python3 -m gavcurveref.trim_summary from {run} at commit {commit()}, "
                     "trim_search through signoff sim, extracted gcr_core and gcr_squarer, 3.3 V, 27 C\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.trim_summary",
                                     description="Summarise the samples of a trim_search run by corner.")
    parser.add_argument("run", help="run folder of signoff sim, holding spec/trim_search")
    parser.add_argument("--csv", required=True, help="summary to write")
    args = parser.parse_args(argv)
    try:
        print(f"trim_summary: reading {args.run}", file=sys.stderr)
        rows = summarise(read_run(args.run))
    except MeasurementError as error:
        print(f"trim_summary: cannot be written: {error}", file=sys.stderr)
        return 1
    write(rows, args.csv, args.run)
    for row in rows:
        print(f"trim_summary: {row['corner']}: {row['samples']} samples, sigma {row['sigma_vref_27c_mv']} mV, "
              f"codes {row['lowest_code']} to {row['highest_code']}, worst error {row['worst_trimmed_error_pct']}%",
              file=sys.stderr)
    print(f"trim_summary: wrote {args.csv}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
