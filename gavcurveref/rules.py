"""Latch-up and wide-metal rule measurements"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gavcurveref import MeasurementError

# SG13G2 layers as numbered in the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "TRANS": (26, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "EmWind": (33, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
MEASURED = ("Activ", "pSD", "nSD.block", "NWell", "PWell.block", "DigiSub", "IND", *METALS)

LATCHUP_REACH = 20.0
LATCHUP_RULE = "LU.b"

# Largest shortfall of the reach disk
DISK_TOLERANCE = 0.005
MARKERS_SHOWN = 10


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    label: str
    width: float
    run: float
    space: float
    exempt: str = ""


SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", "M1", 0.3, 1.0, 0.22),
    SpacingRule("M1.f", "Metal1", "M1", 10.0, 10.0, 0.6),
    *(rule for level in range(2, 6) for rule in (
        SpacingRule("Mn.e", f"Metal{level}", f"M{level}", 0.39, 1.0, 0.24),
        SpacingRule("Mn.f", f"Metal{level}", f"M{level}", 10.0, 10.0, 0.6),
    )),
    SpacingRule("TM2.bR", "TopMetal2", "TM2", 5.0, 50.0, 5.0, exempt="IND"),
)


@dataclass
class Result:
    label: str
    violations: int
    note: str = ""
    markers: tuple = ()


def top_cell(layout, path):
    tops = list(layout.top_cells())
    if len(tops) == 1:
        return tops[0]
    named = layout.cell(path.stem)
    if named is not None:
        return named
    if not tops:
        raise MeasurementError("it holds no cell")
    names = ", ".join(sorted(cell.name for cell in tops))
    raise MeasurementError(f"it has {len(tops)} top cells ({names}) and none is named {path.stem}")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("the file does not exist")
    if path.stat().st_size == 0:
        raise MeasurementError("the file is empty")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"KLayout cannot read it ({str(error).splitlines()[0]})") from None

    cell = top_cell(layout, path)
    if cell.bbox().empty():
        raise MeasurementError(f"its top cell {cell.name} holds no shapes")
    return layout, cell


def flatten(layout, cell):
    regions = {}
    for name in MEASURED:
        index = layout.find_layer(*LAYERS[name])
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions


def disk(radius, tolerance):
    # Place vertices on the axes and round them inwards, so that the polygon stays
    # inside the circle and an exact Manhattan distance of the radius still passes.
    steps = math.pi / math.acos(max(-1.0, 1.0 - tolerance / radius))
    count = max(8, 4 * math.ceil(steps / 4))
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / count)),
                       int(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def out_of_reach(nplus, ties, radius, tolerance):
    # Clip the ties to a square window first, which holds every tie within the radius
    near = ties & nplus.sized(radius + 2)
    if near.is_empty():
        return nplus.dup()
    covered = near.minkowski_sum(disk(radius, tolerance)) + near
    return nplus - covered


def latchup(regions, dbu):
    # Derive the N+ areas and the substrate ties
    digisub = regions["DigiSub"]
    border = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    wells = regions["NWell"] + regions["PWell.block"] + border
    activ = regions["Activ"]
    nplus = (activ - regions["pSD"] - regions["nSD.block"] - wells).merged()
    ties = ((activ & regions["pSD"]) - wells).merged()

    if nplus.is_empty():
        return Result(LATCHUP_RULE, 0, "no N+ outside NWell")
    if ties.is_empty():
        markers = tuple(polygon.bbox() for polygon in nplus.each())
        return Result(LATCHUP_RULE, nplus.count(), "no substrate tie", markers)

    # Measure every part of N+ against the rule's reach
    reach = round(LATCHUP_REACH / dbu)
    tolerance = max(1, round(DISK_TOLERANCE / dbu))
    beyond = out_of_reach(nplus, ties, reach, tolerance)
    offenders = nplus.interacting(beyond)
    markers = tuple(polygon.bbox() for polygon in beyond.merged().each())

    # Bisect for the worst distance, keeping only the parts still out of reach
    if beyond.is_empty():
        low, high, remaining = 0, reach, nplus
    else:
        low, high, remaining = reach, (nplus + ties).bbox().perimeter() // 2 + 1, beyond
    while high - low > 1:
        middle = (low + high) // 2
        left = out_of_reach(remaining, ties, middle, tolerance)
        if left.is_empty():
            high = middle
        else:
            low, remaining = middle, left
    return Result(LATCHUP_RULE, offenders.count(), f"worst distance {high * dbu:.2f} um", markers)


def wide_spacing(regions, rule, dbu):
    label = f"{rule.label} wide spacing {rule.name}"
    metal = regions[rule.layer]
    if metal.is_empty():
        return Result(label, 0, f"no {rule.layer}")

    # Open the lines by half the width, which leaves only parts wider than it
    lines = metal - regions[rule.exempt] if rule.exempt else metal
    half = round(rule.width / dbu) // 2
    wide = lines.sized(-half).sized(half) & lines
    if wide.is_empty():
        return Result(label, 0, f"no {rule.layer} wider than {rule.width:g} um")

    # Check without shielding, because each wide edge lies on a line edge that would
    # otherwise shield it and hide the gap between two wide lines.
    pairs = metal.separation_check(wide, round(rule.space / dbu), False, db.Region.Projection,
                                   None, round(rule.run / dbu) + 1, None, False)
    gaps = pairs.polygons().merged()
    markers = tuple(polygon.bbox() for polygon in gaps.each())
    return Result(label, gaps.count(), "", markers)


def measure(path):
    layout, cell = load(path)
    dbu = layout.dbu
    regions = flatten(layout, cell)
    counts = ", ".join(f"{name} {regions[name].count()}" for name in ("Activ", "pSD", "NWell", *METALS))
    print(f"rules: {path} top cell {cell.name}, flattened polygons: {counts}", flush=True)

    if regions["Activ"].is_empty():
        raise MeasurementError("it has no Activ, so LU.b cannot be measured")
    if all(regions[name].is_empty() for name in METALS):
        raise MeasurementError("it has no metal on Metal1 to Metal5 or TopMetal2, so the spacing cannot be measured")

    print(f"rules: {cell.name} measuring LU.b within {LATCHUP_REACH:g} um", flush=True)
    results = [latchup(regions, dbu)]
    for rule in SPACING_RULES:
        results.append(wide_spacing(regions, rule, dbu))
    return cell.name, dbu, results


def report(name, dbu, result):
    note = f" ({result.note})" if result.note else ""
    print(f"{name} {result.label}: {result.violations} violations{note}", flush=True)
    for box in result.markers[:MARKERS_SHOWN]:
        print(f"  {result.label} at {box.to_dtype(dbu)}")
    if len(result.markers) > MARKERS_SHOWN:
        print(f"  {result.label}: {len(result.markers) - MARKERS_SHOWN} more markers")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.rules",
                                     description="Measure LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS file, its top cell named like the file")
    args = parser.parse_args(argv)

    passed = True
    for path in args.gds:
        print(f"rules: reading {path}", flush=True)
        try:
            name, dbu, results = measure(path)
        except (MeasurementError, RuntimeError) as error:
            print(f"rules: {path} cannot be measured: {error}", flush=True)
            passed = False
            continue
        for result in results:
            report(name, dbu, result)
            passed = passed and result.violations == 0

    print(f"rules: {'PASS' if passed else 'FAIL'}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
