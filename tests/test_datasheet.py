"""Datasheet generator tests"""

import csv
import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("typical", "slow", "fast")
CELLS = ("gcr_core", "gcr_opamp", "gcr_bias", "gcr_startup", "gcr_squarer", "gcr_pdshift")
DRAWN = ("gcr_core", "gcr_squarer")
HEADINGS = ["# gavcurveref datasheet", "## Block diagram", "## Ports", "## Operating conditions", "## Results",
            "### Block rows", "### Drawn cells", "## VREF over temperature", "### Crossings", "## Supply rejection",
            "## Output impedance", "## Noise", "## Mismatch and yield", "## Power-down and wake", "## Ratings",
            "## Layout", "## Logic checks"]
PLOTS = ["vref_temp", "wake", "psrr", "noise", "zout"]


def config_rows(path):
    data = tomllib.loads(path.read_text())
    rows, corners = [], []
    if "include" in data:
        rows, corners = config_rows(path.parent.parent / data["include"])
    return rows + data.get("spec", []), corners + [corner["name"] for corner in data.get("corner", [])]


def folder_name(spec, corner):
    at = spec.get("at", {})
    name = "_".join([corner] + [f"{key}_{at[key]}" for key in sorted(at)])
    return name + ("_sample_1" if "samples" in spec else "")


def cells_text(bench, listed, extracted):
    lines = [f"* The cells of bench {bench}"]
    for cell in listed:
        lines.append(f"* {cell}, extracted by Magic" if cell in extracted else f"* {cell}")
        lines.append(f".subckt {cell} a b\n.ends {cell}")
    return "\n".join(lines) + "\n"


def write_run(folder, config, figures, listed, extracted):
    """Write values.csv, table.md, report.json and a cells.spice for every run of a configuration."""
    rows, corners = config_rows(config)
    values = [["row", "where", "value", "unit", "netlist"]]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    items = []
    for spec in rows:
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        for corner in spec.get("corners", corners):
            value = figures.get((spec["name"], corner), 1.0)
            values.append([spec["name"], corner, value, unit, "schematic"])
            run = folder / "spec" / bench / folder_name(spec, corner)
            run.mkdir(parents=True, exist_ok=True)
            (run / "cells.spice").write_text(cells_text(bench, listed, extracted))
        table.append(f"| {spec['about']} | at most 1000 | 1 | {unit} | typical | 1 | 1 | met on the schematic |")
        items.append({"name": spec["name"], "status": "pass", "text": "test case"})
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(values)
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    report = {"verdict": "PASS", "figures": {}, "checks": {}}
    if (CASE / f"{folder.name}_report.json").is_file():
        report = json.loads((CASE / f"{folder.name}_report.json").read_text())
    report["checks"]["spec"] = {"status": "pass", "items": items}
    (folder / "report.json").write_text(json.dumps(report))


def simulate(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "datasheet").mkdir(exist_ok=True)
    run_ngspice(deck, folder)


@pytest.fixture(scope="session")
def complete_case(tmp_path_factory):
    base = tmp_path_factory.mktemp("datasheet")
    print(f"building the complete datasheet case in {base}")

    # Copy the configurations and add the rows of the benches still being built
    configs = base / "signoff"
    configs.mkdir()
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, configs / path.name)

    # Write the sign-off runs
    with open(CASE / "figures.csv") as stream:
        figures = {(row["row"], row["corner"]): float(row["value"]) for row in csv.DictReader(stream)}
    runs = base / "runs"
    write_run(runs / "gavcurveref", configs / "gavcurveref.toml", figures, CELLS, DRAWN)
    write_run(runs / "blocks", configs / "blocks.toml", figures, CELLS, ())
    for cell in DRAWN:
        write_run(runs / cell, configs / f"{cell}.toml", figures, (cell,), (cell,))

    # Write the post logs of four mismatch seeds, one of which misses
    spec = runs / "gavcurveref" / "spec"
    seeds = sorted((spec / "mismatch").iterdir())
    assert len(seeds) == 1, seeds
    for number, (landed, vref) in enumerate([(1, 1.1901), (1, 1.1962), (0, 0.0012), (1, 1.1935)], start=1):
        folder = seeds[0].parent / seeds[0].name.replace("_sample_1", f"_sample_{number}")
        folder.mkdir(exist_ok=True)
        (folder / "cells.spice").write_text((seeds[0] / "cells.spice").read_text())
        (folder / "post.log").write_text(f"post: mismatch reading {folder}\nlanded = {landed}\nvref_v = {vref}\n")

    # Make the raw files of the plotted benches
    for corner in CORNERS:
        simulate("vref_temp.sp", spec / "vref_temp" / corner)
        simulate("psrr.sp", spec / "psrr" / f"{corner}_vdd_3.0")
        simulate("wake.sp", spec / "wake" / corner)
        simulate("datasheet/zout.sp", spec / "zout" / corner)
        simulate("datasheet/noise.sp", spec / "noise" / corner)

    # Write the model curves, the yield summary and the pictures
    for corner in CORNERS:
        folder = base / "model" / corner / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASE / "model_curve.csv", folder / "model_curve.csv")
    doc = base / "doc"
    (doc / "img").mkdir(parents=True)
    shutil.copy(CASE / "yield_summary.csv", doc / "yield_summary.csv")
    for cell in DRAWN:
        shutil.copy(ROOT / "doc" / "img" / f"{cell}_layout.png", doc / "img" / f"{cell}_layout.png")
    make_histogram(doc / "img" / "yield_histogram.png")
    return base


def make_histogram(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(2, 1.5))
    axis.bar([1, 2, 3], [1, 3, 1])
    figure.savefig(path, dpi=50)
    plt.close(figure)


@pytest.fixture
def case(complete_case, tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(complete_case, folder)
    return folder


def generate(folder):
    command = [sys.executable, "-m", "gavcurveref.datasheet", "--signoff", str(folder / "signoff"),
               "--runs", str(folder / "runs"), "--models", str(folder / "model"), "--doc", str(folder / "doc")]
    print("running", " ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def assert_fails(case, reason):
    result = generate(case)
    assert result.returncode == 1, result.stderr
    assert "datasheet: cannot be written" in result.stderr
    assert reason in result.stderr, result.stderr
    assert not (case / "doc" / "datasheet.md").exists()


# Complete case

def test_complete_case_has_every_section(case):
    result = generate(case)
    assert result.returncode == 0, result.stderr
    assert "datasheet: every input read" in result.stderr
    text = (case / "doc" / "datasheet.md").read_text()
    first = text.splitlines()[0]
    assert first.startswith("<!-- Generated by make datasheet (python3 -m gavcurveref.datasheet)")
    assert str(case / "runs") in first and str(case / "model") in first
    lines = text.splitlines()
    for heading in HEADINGS:
        assert heading in lines, f"no heading '{heading}'"
    for plot in PLOTS:
        path = case / "doc" / "img" / f"datasheet_{plot}.png"
        assert path.is_file() and 0 < path.stat().st_size < 150_000
        assert f"](img/datasheet_{plot}.png)" in text
    assert "](img/yield_histogram.png)" in text and "](img/gcr_core_layout.png)" in text


def test_complete_case_figures(case):
    result = generate(case)
    assert result.returncode == 0, result.stderr
    text = (case / "doc" / "datasheet.md").read_text()

    # Check the figures that the text quotes
    assert "untrimmed VREF of 1.1877 V at 27 C" in text
    assert "1.1843 to 1.1934 V over the three corners" in text
    assert "back within 0.5% of its final value 13.4 to 16.7 us" in text
    assert "extracted gcr_core and gcr_squarer, other blocks schematic" in text
    assert "| 96,234 um2 | 4,033 fF | pass, no violation | pass, 635 devices and 14 ports match |" in text
    assert "| extracted gcr_squarer | met |" in text

    # Check the largest model error of the case curve
    assert "| slow | 0.12 mV |" in text

    # Check the output impedance of 250 kohm and 2 pF at 1 Hz and near its pole
    assert "| 1 Hz | 250 kohm | 250 kohm | 250 kohm |" in text
    assert "time constant near 0.5 us" in text
    assert "an estimate from an ngspice .noise analysis" in text
    assert "vref_27c_v | 20000 | 1.1931" in text

    # Check the seed spread, whose sample sigma of 0.0012, 1.1901, 1.1935 and 1.1962 V is 596.04 mV
    assert "In this run 3 of 4 seeds landed. Their VREF lies between 0.0012 and 1.1962 V" in text
    assert "a sample sigma of 596.04 mV" in text
    assert "at slow (-20 C, VDDA 3.0 V) with 4 seeds, on the extracted" in text


# Missing and garbled inputs

def test_missing_values_fails(case):
    (case / "runs" / "gavcurveref" / "spec" / "values.csv").unlink()
    assert_fails(case, "values.csv: values.csv of the run is missing")


def test_missing_model_curve_fails(case):
    (case / "model" / "slow" / "spec" / "model" / "slow" / "model_curve.csv").unlink()
    assert_fails(case, "model_curve.csv: model curve is missing")


def test_garbled_values_line_fails(case):
    path = case / "runs" / "gavcurveref" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split(",")[2], "1.18x")
    path.write_text("\n".join(lines) + "\n")
    assert_fails(case, "values.csv, line 4: garbled, '1.18x' is not a number")


def test_garbled_model_line_fails(case):
    path = case / "model" / "fast" / "spec" / "model" / "fast" / "model_curve.csv"
    path.write_text(path.read_text() + "90,1.1876\n")
    assert_fails(case, "model_curve.csv, line 5: garbled, 2 fields where 4 were expected")


@pytest.mark.parametrize("victim, reason", [
    ("runs/gavcurveref/spec/noise/typical/noise_spectrum.raw", "raw file is missing"),
    ("runs/gcr_squarer/report.json", "report of the sign-off run is missing"),
    ("doc/yield_summary.csv", "yield summary of make yield is missing"),
    ("doc/img/yield_histogram.png", "yield histogram of make yield is missing"),
    ("runs/blocks/spec/table.md", "table.md of the run is missing"),
])
def test_missing_input_fails(case, victim, reason):
    (case / victim).unlink()
    assert_fails(case, reason)


def test_missing_noise_row_fails(case):
    path = case / "runs" / "gavcurveref" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("noise_0p1_10hz,")))
    assert_fails(case, "no figure of row noise_0p1_10hz at typical")


def test_yield_summary_without_comment_fails(case):
    path = case / "doc" / "yield_summary.csv"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    assert_fails(case, "the first line does not start with '#'")


def test_garbled_seed_log_fails(case):
    path = next((case / "runs" / "gavcurveref" / "spec" / "mismatch").glob("*_sample_3")) / "post.log"
    path.write_text(path.read_text().replace("vref_v = ", "vref_v: "))
    assert_fails(case, "no 'name = number' line")


def test_truncated_raw_fails(case):
    path = case / "runs" / "gavcurveref" / "spec" / "wake" / "slow" / "wake.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert_fails(case, "wake.raw: truncated")
