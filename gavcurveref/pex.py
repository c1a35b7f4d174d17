"""Schematic and extracted figures side by side"""

import csv
import sys
from pathlib import Path

from gavcurveref import MeasurementError


def read_values(folder):
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"no values.csv in {folder}: the run made no figures")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    values = {}
    for row in rows:
        try:
            values[(row["row"], row["where"])] = (float(row["value"]), row["unit"])
        except (KeyError, ValueError) as error:
            raise MeasurementError(f"{path}: unreadable line {row}") from error
    return values


def compare(schematic_folder, extracted_folder):
    schematic = read_values(schematic_folder)
    extracted = read_values(extracted_folder)

    # Require the same rows from both runs
    missing = sorted(set(schematic) ^ set(extracted))
    if missing:
        names = ", ".join(f"{row} at {where}" for row, where in missing)
        raise MeasurementError(f"only one of the two runs has {names}")

    lines = [f"{'row':24} {'where':10} {'schematic':>12} {'extracted':>12} {'change':>10}  unit"]
    for key in sorted(schematic):
        row, where = key
        before, unit = schematic[key]
        after, _ = extracted[key]
        lines.append(f"{row:24} {where:10} {before:12.5g} {after:12.5g} {after - before:+10.3g}  {unit}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gavcurveref.pex SCHEMATIC_SPEC_FOLDER EXTRACTED_SPEC_FOLDER", file=sys.stderr)
        return 2
    print(f"pex: comparing {argv[0]} with {argv[1]}")
    try:
        lines = compare(*argv)
    except MeasurementError as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
