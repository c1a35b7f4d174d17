"""Datasheet generator tests"""

import csv
import hashlib
import itertools
import json
import os
import re
import shutil
import string
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import pytest

from conftest import run_ngspice
from gavcurveref import datasheet

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("typical", "slow", "fast")
DRAWN = ("gcr_core", "gcr_squarer")
CONFIGS = ("gavcurveref", "blocks", *DRAWN)
HEADINGS = ["# gavcurveref datasheet", "## Block diagram", "## Ports", "## Operating conditions", "## Results",
            "### Block rows", "### Drawn cells", "## VREF over temperature", "### Crossings", "## Supply rejection",
            "## Output impedance", "### What VREF can drive", "## Noise", "## Mismatch and yield", "## Trim",
            "### Codes", "### Step, range and temperature coefficient", "### Trimmed spread", "### gcr_trimctl",
            "### gcr_trimctl with the macro", "## Power-down and wake", "## Ratings", "## Layout"]
PLOTS = ["vref_temp", "wake", "psrr", "noise", "zout", "trim_codes"]
GIT = ["git", "-c", "user.name=datasheet test", "-c", "user.email=datasheet-test@localhost"]


# Configurations

def config_parts(path):
    """Rows, corner names and library cells of a configuration with its include."""
    data = tomllib.loads(path.read_text())
    rows, corners, cells = [], [], []
    if "include" in data:
        rows, corners, cells = config_parts(path.parent.parent / data["include"])
    cells = data.get("library", {}).get("cells", cells)
    return rows + data.get("spec", []), corners + [corner["name"] for corner in data.get("corner", [])], cells


def drop_bench(path, bench):
    """Take a bench and every row that it feeds out of a configuration's text."""
    text = path.read_text()
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    kept = [block for block in blocks
            if not (block.startswith("[[bench]]") and f'name = "{bench}"' in block)
            and not (block.startswith("[[spec]]") and f'figure = "{bench}.' in block)]
    path.write_text("".join(kept))


# Sign-off runs as signoff writes them

def points(spec, corners):
    """Each place of a row as signoff names it in values.csv, with the folders of its runs."""
    fixed = {key: value for key, value in spec.get("at", {}).items() if not isinstance(value, list)}
    varied = {key: value for key, value in spec.get("at", {}).items() if isinstance(value, list)}
    for corner in spec.get("corners", corners):
        for values in itertools.product(*varied.values()):
            at = fixed | dict(zip(varied, values))
            point = " ".join([corner] + [f"{key}={at[key]}" for key in sorted(at)])
            folder = re.sub(r"[^\w.+-]", "_", point)
            samples = spec.get("samples")
            if samples and spec.get("statistic"):
                yield f"{point}, {spec['statistic']} of {samples} samples", \
                    [f"{folder}_sample_{number}" for number in range(1, samples + 1)]
            elif samples:
                for number in range(1, samples + 1):
                    yield f"{point} sample {number}", [f"{folder}_sample_{number}"]
            else:
                yield point, [folder]


def default_value(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return (low + high) / 2
    if high is not None:
        return high / 2
    return low * 1.1 if low else 0.0


def limit_text(spec):
    words = [f"at least {spec['min']:g}"] if "min" in spec else []
    return ", ".join(words + ([f"at most {spec['max']:g}"] if "max" in spec else []))


def cells_text(bench, listed, extracted):
    lines = [f"* The cells of bench {bench}"]
    for cell in listed:
        lines.append(f"* {cell}, extracted by Magic" if cell in extracted else f"* {cell}")
        lines.append(f".subckt {cell} a b\n.ends {cell}")
    return "\n".join(lines) + "\n"


def pending_entries(base):
    entries = []
    for line in (base / "signoff" / "pending").read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def write_run(base, name, figures, extracted):
    """Write values.csv, table.md, report.json and a cells.spice for every run of a configuration."""
    folder = base / "build" / "signoff" / name
    rows, corners, cells = config_parts(base / "signoff" / f"{name}.toml")
    listed = cells if name in ("gavcurveref", "blocks") else [name]
    pending = pending_entries(base)
    values = [["row", "where", "value", "unit", "netlist"]]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    items, failed = [], False
    for spec in rows:
        bench = spec["figure"].split(".")[0]
        unit = spec.get("unit", "")
        numbers = []
        for where, runs in points(spec, corners):
            value = figures.get((spec["name"], where), default_value(spec))
            numbers.append(value)
            values.append([spec["name"], where, value, unit, "schematic"])
            for run in runs:
                (folder / "spec" / bench / run).mkdir(parents=True, exist_ok=True)
                (folder / "spec" / bench / run / "cells.spice").write_text(cells_text(bench, listed, extracted))
        met = all(spec.get("min", -1e30) <= number <= spec.get("max", 1e30) for number in numbers)
        status = ("met" if met else "missed") + " on the schematic" + (" (stretch)" if spec.get("stretch") else "")
        table.append(f"| {spec['about']} | {limit_text(spec)} | 1 | {unit} | typical | 1 | 1 | {status} |")
        if spec.get("stretch"):
            continue
        item = {"name": spec["name"], "status": "pass" if met else "fail", "text": "test case"}
        reason = [text for key, text in pending if key == f"{name}:spec:{spec['name']}"]
        if reason:
            item["pending"] = reason[0]
        failed |= not met and not reason
        items.append(item)
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(values)
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    report = {"verdict": "PASS", "figures": {}, "checks": {}}
    if (CASE / f"{name}_report.json").is_file():
        report = json.loads((CASE / f"{name}_report.json").read_text())
    report["name"] = name
    report["verdict"] = "FAIL" if failed else "OPEN" if any("pending" in item for item in items) else "PASS"
    report["checks"]["spec"] = {"status": "pass", "items": items}
    report["inputs"] = {name: hashlib.sha256((base / name).read_bytes()).hexdigest()
                        for name in ("benches/vref_typical.inc", "benches/fixture.inc")}
    (folder / "report.json").write_text(json.dumps(report))


def write_runs(base):
    """Write the sign-off runs, the seeds' post logs and the logs that the trim section reads."""
    print(f"writing the sign-off runs in {base / 'build' / 'signoff'}")
    with open(CASE / "figures.csv") as stream:
        figures = {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(stream)}
    _, _, cells = config_parts(base / "signoff" / "gavcurveref.toml")
    write_run(base, "gavcurveref", figures, DRAWN)
    write_run(base, "blocks", figures, ())
    for cell in DRAWN:
        write_run(base, cell, figures, (cell,))
    spec = base / "build" / "signoff" / "gavcurveref" / "spec"

    # Write the post logs of 40 mismatch seeds, of which the third misses
    for folder in sorted((spec / "mismatch").iterdir()):
        number = int(folder.name.rsplit("_", 1)[1])
        landed, vref = (0, 0.0012) if number == 3 else (1, 1.1900 + 0.0005 * (number - 20))
        (folder / "post.log").write_text(f"post: mismatch reading {folder}\nlanded = {landed}\nvref_v = {vref}\n")

    # Write the box TC of trim_temp and the loaded codes of trim_step
    (spec / "trim_temp" / "typical_temp_27" / "post.log").write_text(
        "post: trim_temp reading the run\ntc_code0_ppm = 1.0419\ntc_code8_ppm = 1.0418\ntc_code15_ppm = 1.0416\n"
        "tc_shift_ppm = 0.0003\n")
    if (spec / "trim_step").is_dir():
        for folder in (spec / "trim_step").iterdir():
            (folder / "command.log").write_text("trim_step: running ngspice\nvref_code15_v = 1.22776\n"
                                                "vref_code0_v = 1.14706\ncode15_error_mv = 0.26\n"
                                                "code0_error_mv = -0.1\n")


def simulate(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "datasheet").mkdir(exist_ok=True)
    run_ngspice(deck, folder)


def make_png(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(2, 1.5))
    axis.bar([1, 2, 3], [1, 3, 1])
    figure.savefig(path, dpi=50)
    plt.close(figure)


def git(base, *args):
    result = subprocess.run([*GIT, *args], cwd=base, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def settle(base):
    """Commit the sources, date them back, and date every run after them."""
    git(base, "add", "-A")
    if git(base, "status", "--porcelain").strip():
        git(base, "commit", "-q", "-m", "case")
    past, now = time.time() - 1000, time.time()
    for name in git(base, "ls-files", "-z").split("\0"):
        if name:
            os.utime(base / name, (past, past))
    for marker in itertools.chain(base.glob("build/signoff/*/report.json"), base.glob("build/*/*/spec/values.csv")):
        os.utime(marker, (now, now))


@pytest.fixture(scope="session")
def complete_case(tmp_path_factory):
    base = tmp_path_factory.mktemp("datasheet")
    print(f"building the complete datasheet case in {base}")

    # Copy the configurations, the README and the typical VREF, and add the trim_step rows if they are not there
    (base / "signoff").mkdir()
    for path in (ROOT / "signoff").glob("*.toml"):
        shutil.copy(path, base / "signoff" / path.name)
    shutil.copy(CASE / "pending", base / "signoff" / "pending")
    config = base / "signoff" / "gavcurveref.toml"
    if 'name = "trim_step"' not in config.read_text():
        config.write_text(config.read_text() + (CASE / "trim_step.toml").read_text())
    (base / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "vref_typical.inc", base / "benches")
    (base / "benches" / "fixture.inc").write_text("* fixture of the datasheet case\n")
    shutil.copy(ROOT / "README.md", base / "README.md")
    (base / ".gitignore").write_text("build/\n")

    # Write the summaries and the pictures
    doc = base / "doc"
    (doc / "img").mkdir(parents=True)
    shutil.copy(CASE / "yield_summary.csv", doc / "yield_summary.csv")
    shutil.copy(CASE / "trim_summary.csv", doc / "trim_summary.csv")
    for cell in DRAWN:
        shutil.copy(ROOT / "doc" / "img" / f"{cell}_layout.png", doc / "img" / f"{cell}_layout.png")
    make_png(doc / "img" / "yield_histogram.png")
    make_png(doc / "img" / "gcr_trimctl_routed.png")

    # Write the sign-off runs and make the raw files of the plotted benches
    write_runs(base)
    spec = base / "build" / "signoff" / "gavcurveref" / "spec"
    for corner in CORNERS:
        simulate("vref_temp.sp", spec / "vref_temp" / corner)
        simulate("psrr.sp", spec / "psrr" / f"{corner}_vdd_3.0")
        simulate("wake.sp", spec / "wake" / corner)
        simulate("datasheet/zout.sp", spec / "zout" / corner)
        simulate("datasheet/noise.sp", spec / "noise" / corner)
        simulate("trim_codes.sp", spec / "trim_codes" / f"{corner}_temp_27")

    # Write the model runs
    for corner in CORNERS:
        folder = base / "build" / "model" / corner / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASE / "model_curve.csv", folder / "model_curve.csv")
        (folder.parent.parent / "values.csv").write_text("row,where,value,unit,netlist\n")

    # Commit the sources so that the runs come from HEAD
    git(base, "init", "-q")
    settle(base)
    return base


@pytest.fixture
def case(complete_case, tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(complete_case, folder, symlinks=True)
    settle(folder)
    return folder


def generate(folder, *args):
    command = [sys.executable, "-m", "gavcurveref.datasheet", *args]
    print("running", " ".join(command), "in", folder)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300, env=env)


def written(case, *args):
    result = generate(case, *args)
    assert result.returncode == 0, result.stderr
    assert "datasheet: every input read" in result.stderr
    return (case / "doc" / "datasheet.md").read_text()


def assert_fails(case, reason, *args):
    result = generate(case, *args)
    assert result.returncode == 1, result.stderr
    assert "datasheet: cannot be written" in result.stderr
    assert reason in result.stderr, result.stderr
    assert not (case / "doc" / "datasheet.md").exists()


def make_pending(case, rows, reason):
    """Turn rows into rows whose bench is not built, as signoff reports them with a pending list."""
    run = case / "build" / "signoff" / "gavcurveref"
    abouts = {spec["about"] for spec in config_parts(case / "signoff" / "gavcurveref.toml")[0] if spec["name"] in rows}
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if line.split(",")[0] not in rows))
    table = run / "spec" / "table.md"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(re.sub(r"\| [^|]+ \|$", "| not measured |", line)
                               if line.split(" | ")[0].lstrip("| ") in abouts else line for line in lines) + "\n")
    report = json.loads((run / "report.json").read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] in rows:
            item.update(status="fail", text="there is no [[bench]] yet", pending=reason)
    (run / "report.json").write_text(json.dumps(report))
    with open(case / "signoff" / "pending", "a") as stream:
        stream.writelines(f"gavcurveref:spec:{row}  {reason}\n" for row in rows)
    settle(case)


# Complete case

def test_complete_case_has_every_section(case):
    text = written(case)
    first = text.splitlines()[0]
    commit = git(case, "rev-parse", "--short", "HEAD").strip()
    assert first.startswith("<!-- Generated by make datasheet (python3 -m gavcurveref.datasheet) from the template")
    assert f"build/signoff/gavcurveref, build/signoff/blocks, build/signoff/gcr_core and build/signoff/gcr_squarer " \
           f"of commit {commit}" in first
    assert "Do not edit this file. Edit the template or the generator" in first
    assert f"come from the sign-off runs of commit {commit} and the model runs of commit {commit}. Both were made in " \
           f"this checkout after its last change to the sources." in text
    assert str(case) not in text and str(ROOT) not in text
    lines = text.splitlines()
    for heading in HEADINGS:
        assert heading in lines, f"no heading '{heading}'"
    for plot in PLOTS:
        path = case / "doc" / "img" / f"datasheet_{plot}.png"
        assert path.is_file() and 0 < path.stat().st_size < 150_000
        assert f"](img/datasheet_{plot}.png)" in text
    assert "](img/yield_histogram.png)" in text and "](img/gcr_core_layout.png)" in text
    assert "](img/gcr_trimctl_routed.png)" in text
    assert "$" not in text


def test_complete_case_figures(case):
    text = written(case)

    # Check the figures that the text quotes
    assert "untrimmed VREF of 1.1877 V at 27 C" in text
    assert "1.1843 V to 1.1934 V over the three corners" in text
    assert "back within 0.5% of its final value 13.4 us to 16.7 us" in text
    assert "extracted gcr_core and gcr_squarer, other blocks schematic" in text
    assert "| 96,234 um2 | 4,033 fF | pass, no violation | pass, 635 devices and 14 ports match |" in text
    assert "| extracted gcr_squarer | met |" in text
    assert "| slow | 0.12 mV |" in text
    assert "| 1 Hz | 250 kohm | 250 kohm | 250 kohm |" in text
    assert "an estimate from an ngspice .noise analysis" in text
    assert "vref_27c_v | 20000 | 1.1931" in text

    # Check the seed spread of 40 seeds, of which the third misses
    assert "In this run 39 of 40 seeds landed. Their VREF lies between 0.0012 V and 1.2000 V" in text
    assert "at slow (-20 C, VDDA 3.0 V) with 40 seeds, on the extracted" in text


def test_drive_example_comes_from_the_figures(case):
    text = written(case)

    # Check 2 pF at 10 kHz from 1.1877 V, 23.75 nA, through 250 kohm, 5.94 mV or 0.50%
    assert "output resistance of 250 kohm at typical (row zout_dc, up to 262 kohm at slow)" in text
    assert "2 pF recharged from VREF at 10 kHz draws C VREF f = 23.8 nA at the typical VREF of 1.1877 V" in text
    assert "drops VREF by 5.94 mV (0.50%) at typical" in text


def test_rows_with_several_figures(case):
    text = written(case)

    # Check the stress cases, one line each
    about = "Worst gate-source, gate-drain or drain-source voltage of any signal-path hv MOS over power-up, " \
            "power-down and wake"
    assert f"| {about}, stress_case 1 | at most 3.3 V | 4.1100 V | 4.1070 V | schematic | missed, pending " \
           f"(signal-path devices see up to 4.11 V at fast) |" in text
    assert f"| {about}, stress_case 2 | at most 3.3 V | 3.6000 V | 1.6500 V |" in text
    assert "`stress_signal_path` is missed, pending." in text

    # Check the samples of the trim search and its sigma
    assert "| -0.196 % to 0.216 %, 20 samples | 0 % to 0 %, 20 samples | -0.215 % to 0 %, 20 samples |" in text
    assert "| at most 0.0095 V | 8.7 mV |  |  |" in text
    assert "The 60 trimmed samples of typical, slow and fast lie between -0.215 and 0.216% of the target." in text
    assert "Before the trim, the 40 samples at typical have a sigma of 8.7 mV." in text


def test_trim_section(case):
    text = written(case)

    # Check the code table of the case ladder, 1.19 V with steps of 0.45%
    assert "| 0 | 1.1472 V | 1.1472 V | 1.1472 V |" in text
    assert "| 8, untrimmed | 1.1900 V | 1.1900 V | 1.1900 V |" in text
    assert "| 15 | 1.2275 V | 1.2275 V | 1.2275 V |" in text
    assert "| 15 | 1.0416 ppm/C |" in text
    assert "trims to a target of 1.1831 V, half a design step of 0.4484%" in text
    assert "whose first line says: Written by python3 -m gavcurveref.trim_summary from build/trim at commit " \
           "0000000" in text
    assert "[Trim, section Production procedure](trim.rst#production-procedure)" in text

    # Check the loaded codes against the sweep, 1.22776 V against 1.227485 V and 1.14706 V against 1.14716 V
    assert "| typical | 1.2278 V | 1.2275 V | +0.275 mV | 1.1471 V | 1.1472 V | -0.100 mV |" in text
    assert "VREF at code 15 loaded by gcr_trimctl" in text


def test_rows_of_unbuilt_benches_are_pending(case):
    flow = ["trim_flow_routing", "trim_flow_setup_slow", "trim_flow_setup_fast", "trim_flow_hold_slow",
            "trim_flow_hold_fast"]
    (case / "doc" / "img" / "gcr_trimctl_routed.png").unlink()
    make_pending(case, flow, "not built yet: the flow script comes with the register")
    text = written(case)
    assert "| Routing violations of gcr_trimctl after the stock OpenROAD flow | at most 0 |  | gcr_trimctl through " \
           "the stock OpenROAD flow | pending (not built yet) |" in text
    assert "The picture of the routed block comes with the flow, whose rows are pending." in text
    assert "`trim_flow_routing`, `trim_flow_setup_slow`, `trim_flow_setup_fast`, `trim_flow_hold_slow` and " \
           "`trim_flow_hold_fast` are pending." in text


def test_measured_flow_needs_its_picture(case):
    (case / "doc" / "img" / "gcr_trimctl_routed.png").unlink()
    assert_fails(case, "picture of the routed gcr_trimctl is missing, while the flow rows are measured")


def test_bench_that_is_not_built_yet_is_pending(case):
    drop_bench(case / "signoff" / "gavcurveref.toml", "trim_step")
    with open(case / "signoff" / "pending", "a") as stream:
        stream.write("trim_step  not built yet: the whole-macro bench of the register (a test case)\n")
    shutil.rmtree(case / "build" / "signoff" / "gavcurveref" / "spec" / "trim_step")
    write_runs(case)
    settle(case)
    text = written(case)
    assert "| Bench | Status |\n|---|---|\n| trim_step | pending (not built yet) |" in text


def test_row_that_cannot_be_placed_stops(case):
    drop_bench(case / "signoff" / "gavcurveref.toml", "trim_step")
    shutil.rmtree(case / "build" / "signoff" / "gavcurveref" / "spec" / "trim_step")
    write_runs(case)
    settle(case)
    assert_fails(case, "no row of bench trim_step, and signoff/pending does not list it")


def test_row_missing_from_the_run_stops(case):
    config = case / "signoff" / "gavcurveref.toml"
    config.write_text(config.read_text() + '\n[[spec]]\nname = "late_row"\nfigure = "wake.late_us"\nmax = 1\n'
                                           'about = "A row that the run does not know"\n')
    settle(case)
    assert_fails(case, "row late_row of signoff/gavcurveref.toml is neither in the run nor in signoff/pending")


# Freshness and commits

def test_source_newer_than_the_runs_stops(case):
    # Date the source explicitly, because the kernel stamps files from a coarse clock that can lag time.time()
    later = time.time() + 10
    os.utime(case / "signoff" / "blocks.toml", (later, later))
    assert_fails(case, "build/signoff/gavcurveref is older than signoff/blocks.toml; run make datasheet")


def test_uncommitted_source_stops(case):
    with open(case / "signoff" / "pending", "a") as stream:
        stream.write("late_key  a line that is not committed\n")
    assert_fails(case, "the sources differ from HEAD (signoff/pending), so no run comes from a commit; commit "
                       "them first")


def test_missing_report_stops(case):
    (case / "build" / "signoff" / "blocks" / "report.json").unlink()
    assert_fails(case, "build/signoff/blocks: no report.json, so the run is missing or did not end")


def test_runs_of_another_checkout_name_their_commit(case):
    commit = git(case, "rev-parse", "--short", "HEAD").strip()
    (case / "signoff" / "extra.txt").write_text("a source added after the runs\n")
    git(case, "add", "-A")
    git(case, "commit", "-q", "-m", "later")
    settle(case)
    text = written(case, "--runs-commit", commit)
    later = git(case, "rev-parse", "--short", "HEAD").strip()
    assert f"come from the sign-off runs of commit {commit} and the model runs of commit {later}. The sign-off runs " \
           f"were made in another checkout of commit {commit}, such as CI's clone, and the inputs and pending " \
           f"reasons that their reports record match that commit." in text


def test_runs_of_another_commit_are_checked_against_it(case):
    commit = git(case, "rev-parse", "--short", "HEAD").strip()
    fixture = case / "benches" / "fixture.inc"
    fixture.write_text(fixture.read_text() + "* a later comment\n")
    git(case, "commit", "-q", "-am", "later")
    settle(case)
    later = git(case, "rev-parse", "--short", "HEAD").strip()
    assert_fails(case, f"input benches/fixture.inc differs from commit {later}", "--runs-commit", later)
    assert generate(case, "--runs-commit", commit).returncode == 0


def test_typical_vref_of_another_commit_stops(case):
    commit = git(case, "rev-parse", "--short", "HEAD").strip()
    typical = case / "benches" / "vref_typical.inc"
    typical.write_text(typical.read_text() + "* a later comment\n")
    git(case, "commit", "-q", "-am", "later")
    settle(case)
    assert_fails(case, f"benches/vref_typical.inc: differs from commit {commit}, whose runs are read", "--runs-commit",
                 commit)


# Missing and garbled inputs

def test_missing_values_fails(case):
    (case / "build" / "signoff" / "gavcurveref" / "spec" / "values.csv").unlink()
    assert_fails(case, "values.csv: values.csv of the run is missing")


def test_missing_model_curve_fails(case):
    (case / "build" / "model" / "slow" / "spec" / "model" / "slow" / "model_curve.csv").unlink()
    assert_fails(case, "model_curve.csv: model curve is missing")


def test_garbled_values_line_fails(case):
    path = case / "build" / "signoff" / "gavcurveref" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split(",")[2], "1.18x")
    path.write_text("\n".join(lines) + "\n")
    settle(case)
    assert_fails(case, "values.csv, line 4: garbled, '1.18x' is not a number")


def test_garbled_place_fails(case):
    path = case / "build" / "signoff" / "gavcurveref" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("vref_27c,slow,", "vref_27c,slow at -20 C,"))
    settle(case)
    assert_fails(case, "values.csv, line 3: garbled, no row name or a place 'slow at -20 C'")


def test_garbled_model_line_fails(case):
    path = case / "build" / "model" / "fast" / "spec" / "model" / "fast" / "model_curve.csv"
    path.write_text(path.read_text() + "90,1.1876\n")
    assert_fails(case, "model_curve.csv, line 5: garbled, 2 fields where 4 were expected")


@pytest.mark.parametrize("victim, reason", [
    ("build/signoff/gavcurveref/spec/noise/typical/noise_spectrum.raw", "raw file is missing"),
    ("build/signoff/gavcurveref/spec/trim_codes/slow_temp_27/trim_codes.raw", "raw file is missing"),
    ("build/signoff/gavcurveref/spec/trim_temp/typical_temp_27/post.log", "post log of the run is missing"),
    ("build/signoff/gavcurveref/spec/trim_step/fast_temp_27/command.log", "log of the trim_step command is missing"),
    ("build/signoff/gcr_squarer/report.json", "no report.json, so the run is missing"),
    ("doc/yield_summary.csv", "yield summary of make yield is missing"),
    ("doc/trim_summary.csv", "trim summary of make trim is missing"),
    ("doc/img/yield_histogram.png", "yield histogram of make yield is missing"),
    ("build/signoff/blocks/spec/table.md", "table.md of the run is missing"),
])
def test_missing_input_fails(case, victim, reason):
    (case / victim).unlink()
    assert_fails(case, reason)


def test_missing_noise_row_fails(case):
    path = case / "build" / "signoff" / "gavcurveref" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("noise_0p1_10hz,")))
    settle(case)
    assert_fails(case, "0 figures of row noise_0p1_10hz at typical where one was expected")


def test_missing_stress_case_fails(case):
    path = case / "build" / "signoff" / "blocks" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("stress_npn_vce,fast stress_case=3,")))
    settle(case)
    assert_fails(case, "no figure of row stress_npn_vce at fast stress_case=3")


def test_trim_summary_without_comment_fails(case):
    path = case / "doc" / "trim_summary.csv"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    assert_fails(case, "trim_summary.csv: the first line does not start with '#'")


def test_garbled_seed_log_fails(case):
    path = next((case / "build" / "signoff" / "gavcurveref" / "spec" / "mismatch").glob("*_sample_3")) / "post.log"
    path.write_text(path.read_text().replace("vref_v = ", "vref_v: "))
    assert_fails(case, "no 'name = number' line")


def test_truncated_raw_fails(case):
    path = case / "build" / "signoff" / "gavcurveref" / "spec" / "wake" / "slow" / "wake.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert_fails(case, "wake.raw: truncated")


# Template and helpers

def test_template_needs_every_value_and_no_other():
    template = string.Template("VREF is ${vref} at ${corner}.\n")
    assert datasheet.fill(template, {"vref": "1.19 V", "corner": "typical"}) == "VREF is 1.19 V at typical.\n"
    with pytest.raises(datasheet.DatasheetError, match=r"without a value \(corner\)"):
        datasheet.fill(template, {"vref": "1.19 V"})
    with pytest.raises(datasheet.DatasheetError, match=r"without a placeholder \(extra\)"):
        datasheet.fill(template, {"vref": "1.19 V", "corner": "typical", "extra": "x"})
    with pytest.raises(datasheet.DatasheetError, match="a '\\$' that starts no placeholder"):
        datasheet.fill(string.Template("costs $ 5\n"), {})


def test_template_of_the_project_is_filled_by_the_generator():
    names = set(string.Template(datasheet.TEMPLATE.read_text()).get_identifiers())
    assert {"trim_codes_table", "trim_step_results", "example_drop", "signoff_commit"} <= names


@pytest.mark.parametrize("reason, clause", [
    ("not built yet: the flow comes with the register", "not built yet"),
    ("VREF noise is 41.3 uV (CI sign-off; 52.9 uV before) against 40 uV; the mirrors lead",
     "VREF noise is 41.3 uV"),
    ("signal-path devices see 4.11 V at fast (stress_case 1), against 3.3 V: the start-up", "signal-path devices see "
     "4.11 V at fast"),
    ("no clause mark at all.", "no clause mark at all"),
])
def test_first_clause(reason, clause):
    assert datasheet.first_clause(reason) == clause
