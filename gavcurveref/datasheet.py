"""Datasheet generator"""

import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError, rawdata
from gavcurveref.post import SETTLE_TOLERANCE, releases
from gavcurveref.rawdata import read_raw

CORNERS = ("typical", "slow", "fast")
CELLS = ("gcr_core", "gcr_opamp", "gcr_bias", "gcr_startup", "gcr_squarer", "gcr_pdshift")
DRAWN = ("gcr_core", "gcr_squarer")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_HEADER = ["temp_c", "vref_transistor_v", "vref_model_v", "error_mv"]
NOISE_ROWS = ("noise_0p1_10hz", "noise_10hz_100khz")
CROSSING_ROWS = ("crossing_vref_27c", "crossing_tc_box", "crossing_power_up")
STRESS_PREFIX = "stress_"
IMAGE_LIMIT = 150_000
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
CORNER_COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}

# Register the noise plot with the raw reader, because rawdata names only the op, dc, ac and tran plots.
# setdefault leaves an entry that rawdata itself may carry later.
rawdata.PLOT_NAMES.setdefault("noise", "noise spectral density curves")


class DatasheetError(Exception):
    """An input that the datasheet needs and cannot read."""


@dataclass
class Figure:
    row: str
    where: str
    corner: str
    value: float
    unit: str
    netlist: str


@dataclass
class Run:
    name: str
    folder: Path
    config: Path
    rows: dict
    corners: list
    figures: dict
    table: dict
    report: dict

    def figure(self, row, corner):
        key = (row, corner)
        if key not in self.figures:
            raise DatasheetError(f"{self.folder / 'spec' / 'values.csv'}: no figure of row {row} at {corner}")
        return self.figures[key]

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"{self.config}: no row {name}")
        return self.rows[name]

    def row_corners(self, name):
        spec = self.row(name)
        return list(spec.get("corners", [corner["name"] for corner in self.corners]))

    def verdict(self, name):
        """Return the limit and the status that table.md gives a row."""
        about = self.row(name).get("about", "")
        entries = self.table.get(about, [])
        path = self.folder / "spec" / "table.md"
        if not entries:
            raise DatasheetError(f"{path}: no line for row {name} ('{about}')")
        if len(entries) > 1:
            raise DatasheetError(f"{path}: {len(entries)} lines for row {name} ('{about}'), so its status is unclear")
        limit, status = entries[0]
        status = re.sub(r"\s+on the (schematic|extracted[\w ]*|model)", "", status).strip()
        if name in self.pending():
            status += ", pending"
        return limit, status

    def pending(self):
        """Name the rows that the run's report lists as pending."""
        path = self.folder / "report.json"
        spec = self.report.get("checks", {}).get("spec")
        if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
            raise DatasheetError(f"{path}: no spec check with items")
        return {item.get("name") for item in spec["items"] if isinstance(item, dict) and item.get("pending")}

    def verdict_line(self):
        verdict = self.report.get("verdict")
        if not isinstance(verdict, str):
            raise DatasheetError(f"{self.folder / 'report.json'}: no verdict")
        return f"SIGNOFF {verdict}"


@dataclass
class Curve:
    label: str
    x: np.ndarray
    y: np.ndarray
    extra: dict = field(default_factory=dict)


@dataclass
class Inputs:
    root: Path
    runs: Path
    models: Path
    doc: Path
    macro: Run
    blocks: Run
    cells: dict
    reports: dict
    readme: dict
    limits_corners: list
    vref: dict
    model: dict
    psrr: dict
    wake: dict
    noise: dict
    zout: dict
    seeds: list
    yield_comment: str
    yield_header: list
    yield_rows: list
    folders: dict


# Plain inputs

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: {what} is not text") from None
    if not text.strip():
        raise DatasheetError(f"{path}: {what} is empty")
    return text


def parse_number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}, line {line}: garbled, '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}, line {line}: garbled, '{text}' is not a finite number")
    return value


def read_values(path):
    text = read_text(path, "values.csv of the run")
    lines = list(csv.reader(io.StringIO(text)))
    if lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is '{','.join(lines[0])}' where '{','.join(VALUES_HEADER)}' was expected")
    figures = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: garbled, {len(fields)} fields where 5 were expected")
        row, where, value, unit, netlist = (part.strip() for part in fields)
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        if not row or not corner:
            raise DatasheetError(f"{path}, line {number}: garbled, no row name or corner")
        if (row, corner) in figures:
            raise DatasheetError(f"{path}, line {number}: a second figure of row {row} at {corner}")
        figures[(row, corner)] = Figure(row, where, corner, parse_number(value, path, number), unit, netlist)
    if not figures:
        raise DatasheetError(f"{path}: holds no figures")
    return figures


def read_table(path):
    text = read_text(path, "table.md of the run")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        expected = ", ".join(TABLE_HEADER)
        raise DatasheetError(f"{path}: header is '{lines[0]}' where the columns {expected} were expected")
    entries = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: garbled table line '{line[:60]}'")
        entries.setdefault(cells[0], []).append((cells[1], cells[7]))
    return entries


def load_config(path, seen=None):
    """Read a configuration with its included files."""
    path = Path(path)
    seen = seen or set()
    if path in seen:
        raise DatasheetError(f"{path}: includes itself")
    text = read_text(path, "configuration")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: garbled configuration ({error})") from None
    rows, corners = {}, []

    # Resolve an include from the project root, the parent of the configuration's folder
    include = data.get("include")
    if include:
        rows, corners = load_config(path.parent.parent / include, seen | {path})
    corners = corners + list(data.get("corner", []))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows, corners


def load_run(runs, name, config):
    folder = Path(runs) / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: run folder of {config} is missing")
    rows, corners = load_config(config)
    print(f"datasheet: reading {folder / 'spec'}", file=sys.stderr)
    figures = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")
    _, report = read_report(runs, name)
    return Run(name, folder, Path(config), rows, corners, figures, table, report)


def read_report(runs, name):
    path = Path(runs) / name / "report.json"
    text = read_text(path, "report of the sign-off run")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: garbled, the report is not an object")
    return path, report


def readme_parts(root):
    path = Path(root) / "README.md"
    text = read_text(path, "README")

    # Take the first fenced block as the block diagram
    found = re.search(r"^```[^\n]*\n(.*?)^```", text, re.MULTILINE | re.DOTALL)
    if not found or "gcr_core" not in found.group(1):
        raise DatasheetError(f"{path}: no block diagram (a fenced block that shows gcr_core)")

    # Take the table of the Ports section
    section = re.search(r"^## Ports\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    table = [line for line in (section.group(1).splitlines() if section else []) if line.startswith("|")]
    if len(table) < 3 or "VREF" not in section.group(1):
        raise DatasheetError(f"{path}: no table of ports under a 'Ports' heading")
    return {"diagram": found.group(1).rstrip(), "ports": table}


# Run folders

def condition(folder_name, corner):
    """Describe a run folder such as typical_vdd_3.0."""
    rest = folder_name[len(corner):].strip("_")
    if not rest:
        return corner
    parts = rest.split("_")
    words = []
    while parts:
        key = parts.pop(0)
        value = parts.pop(0) if parts else ""
        if key == "vdd":
            words.append(f"VDDA {value} V")
        elif key == "temp":
            words.append(f"{value} C")
        else:
            words.append(f"{key} {value}".strip())
    return f"{corner} ({', '.join(words)})"


def bench_folders(run, bench, corner):
    base = run.folder / "spec" / bench
    if not base.is_dir():
        raise DatasheetError(f"{base}: run folders of bench {bench} are missing")
    return sorted(path for path in base.iterdir()
                  if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))


def one_folder(run, bench, corner):
    folders = bench_folders(run, bench, corner)
    exact = [path for path in folders if path.name == corner]
    if exact:
        return exact[0]
    single = [path for path in folders if "_sample_" not in path.name]
    if len(single) != 1:
        base = run.folder / "spec" / bench
        raise DatasheetError(f"{base}: {len(single)} run folders at {corner} where one was expected")
    return single[0]


def folder_netlist(folder):
    """Read which cells a run simulated as extracted from its cells.spice."""
    path = folder / "cells.spice"
    text = read_text(path, "cell netlist of the run")
    extracted, schematic = [], []
    for line in text.splitlines()[1:]:
        found = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        if found and found.group(1) in CELLS:
            (extracted if found.group(2) else schematic).append(found.group(1))
    if not extracted and not schematic:
        return "kit devices, schematic"
    if not extracted:
        return "schematic"
    if sorted(extracted) == sorted(DRAWN) and len(schematic) == len(CELLS) - len(DRAWN):
        return "extracted gcr_core and gcr_squarer, other blocks schematic"
    listed = f"extracted {', '.join(extracted)}"
    return f"{listed}, schematic {', '.join(schematic)}" if schematic else listed


def row_netlist(run, name):
    bench = run.row(name)["figure"].split(".")[0]
    if bench == "model":
        return "model"
    kinds = set()
    for corner in run.row_corners(name):
        folders = bench_folders(run, bench, corner)
        if not folders:
            raise DatasheetError(f"{run.folder / 'spec' / bench}: no run folder at {corner} for row {name}")
        kinds.update(folder_netlist(folder) for folder in folders)
    if len(kinds) != 1:
        raise DatasheetError(f"{run.folder / 'spec' / bench}: row {name} mixes netlists ({'; '.join(sorted(kinds))})")
    return kinds.pop()


def read_post(path, names):
    """Read the figures that a bench's post command printed."""
    text = read_text(path, "post log of the run")
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("post:"):
            continue
        name, equals, value = line.partition(" = ")
        if not equals or not name.strip():
            raise DatasheetError(f"{path}, line {number}: garbled, '{line[:60]}' is no 'name = number' line")
        figures[name.strip()] = parse_number(value.strip(), path, number)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return figures


def read_wave(path, analysis, names, scale):
    try:
        return read_raw(path, analysis, names, scale=scale)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


# Model and yield

def read_model_curve(path):
    text = read_text(path, "model curve")
    lines = list(csv.reader(io.StringIO(text)))
    if [cell.strip() for cell in lines[0]] != MODEL_HEADER:
        raise DatasheetError(f"{path}: header is '{','.join(lines[0])}' where '{','.join(MODEL_HEADER)}' was expected")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(MODEL_HEADER):
            raise DatasheetError(f"{path}, line {number}: garbled, {len(fields)} fields where 4 were expected")
        values.append([parse_number(part.strip(), path, number) for part in fields])
    if len(values) < 2:
        raise DatasheetError(f"{path}: {len(values)} temperature points where at least two were expected")
    table = np.array(values)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: temp_c does not rise from line to line")
    return table


def read_yield(doc):
    path = Path(doc) / "yield_summary.csv"
    print(f"datasheet: reading {path}", file=sys.stderr)
    text = read_text(path, "yield summary of make yield")
    lines = text.splitlines()
    if not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line does not start with '#' and say how the file was generated")
    rows = list(csv.reader(io.StringIO("\n".join(lines[1:]))))
    rows = [row for row in rows if row]
    if len(rows) < 2:
        raise DatasheetError(f"{path}: a header and at least one line of figures were expected")
    header = [cell.strip() for cell in rows[0]]
    if not all(header):
        raise DatasheetError(f"{path}, line 2: garbled header '{lines[1]}'")
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(header):
            raise DatasheetError(f"{path}, line {number}: garbled, {len(row)} fields "
                                 f"where the header has {len(header)}")
    histogram = Path(doc) / "img" / "yield_histogram.png"
    check_png(histogram, "yield histogram of make yield")
    return lines[0].lstrip("#").strip(), header, [[cell.strip() for cell in row] for row in rows[1:]]


def check_png(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} is missing")
    if not path.read_bytes().startswith(PNG_SIGNATURE):
        raise DatasheetError(f"{path}: {what} is not a PNG file")


# Gather

def read_vref(macro, folders):
    vref = {}
    for corner in CORNERS:
        folder = one_folder(macro, "vref_temp", corner)
        folders[("vref_temp", corner)] = [folder]
        record = read_wave(folder / "vref_temp.raw", "dc", ["v(vref)"], "temp-sweep")
        vref[corner] = Curve(condition(folder.name, corner), record.scale, record["v(vref)"])
    return vref


def read_models(macro, models):
    model = {}
    for corner in CORNERS:
        path = models / corner / "spec" / "model" / corner / "model_curve.csv"
        print(f"datasheet: reading {path}", file=sys.stderr)
        table = read_model_curve(path)
        model[corner] = Curve(corner, table[:, 0], table[:, 2],
                              {"error_mv": table[:, 3], "path": path})
    return model


def read_psrr(macro, folders):
    psrr = {}
    for corner in CORNERS:
        folder = one_folder(macro, "psrr", corner)
        folders[("psrr", corner)] = [folder]
        record = read_wave(folder / "psrr.raw", "ac", ["v(vref)", "v(vdda)"], "frequency")
        ratio = np.abs(record["v(vdda)"]) / np.abs(record["v(vref)"])
        psrr[corner] = Curve(condition(folder.name, corner), record.scale, 20 * np.log10(ratio))
    return psrr


def read_wake(macro, folders):
    wake = {}
    for corner in CORNERS:
        folder = one_folder(macro, "wake", corner)
        folders[("wake", corner)] = [folder]
        path = folder / "wake.raw"
        record = read_wave(path, "tran", ["v(vref)", "v(pd)"], "time")
        try:
            found = releases(path)
        except MeasurementError as error:
            raise DatasheetError(str(error)) from None
        if any(release.settle is None for release in found):
            raise DatasheetError(f"{path}: VREF does not settle after every release")
        slowest = max(found, key=lambda release: release.settle)
        wake[corner] = Curve(condition(folder.name, corner), record.scale, record["v(vref)"],
                             {"release": slowest, "count": len(found)})
    return wake


def read_noise(macro, folders):
    noise = {}
    for name in NOISE_ROWS:
        macro.row(name)
    bench = macro.row(NOISE_ROWS[0])["figure"].split(".")[0]
    for corner in macro.row_corners(NOISE_ROWS[0]):
        for name in NOISE_ROWS:
            macro.figure(name, corner)
        folder = one_folder(macro, bench, corner)
        folders[(bench, corner)] = [folder]
        record = read_wave(folder / "noise_spectrum.raw", "noise", ["onoise_spectrum"], "frequency")
        noise[corner] = Curve(condition(folder.name, corner), record.scale, np.abs(record["onoise_spectrum"]))
    return noise


def read_zout(macro, folders):
    zout = {}
    rows = sorted({row for row, _ in macro.figures if row.startswith("zout")})
    if not rows:
        raise DatasheetError(f"{macro.folder / 'spec' / 'values.csv'}: no row whose name begins with zout")
    bench = macro.row(rows[0])["figure"].split(".")[0]
    corners = sorted({corner for row, corner in macro.figures if row in rows},
                     key=lambda corner: CORNERS.index(corner) if corner in CORNERS else len(CORNERS))
    for corner in corners:
        folder = one_folder(macro, bench, corner)
        folders[(bench, corner)] = [folder]
        record = read_wave(folder / "zout.raw", "ac", ["v(vref)"], "frequency")
        zout[corner] = Curve(condition(folder.name, corner), record.scale, np.abs(record["v(vref)"]), {"rows": rows})
    return zout


def read_seeds(macro, folders):
    bench = macro.row("mismatch_landing")["figure"].split(".")[0]
    seed_folders = bench_folders(macro, bench, "slow")
    if not seed_folders:
        raise DatasheetError(f"{macro.folder / 'spec' / bench}: no seed at slow")
    folders[(bench, "slow")] = seed_folders
    return [read_post(folder / "post.log", ["landed", "vref_v"]) for folder in seed_folders]


def check_pictures(doc):
    for cell in DRAWN:
        check_png(doc / "img" / f"{cell}_layout.png", f"layout picture of {cell}")


def gather(root, configs, runs, models, doc):
    """Read every input, and name every one that is missing or garbled."""
    root, configs, runs, models, doc = Path(root), Path(configs), Path(runs), Path(models), Path(doc)
    problems = []

    def attempt(reader, *args):
        try:
            return reader(*args)
        except DatasheetError as error:
            problems.append(str(error))
            return None

    # Read the sign-off runs, which every section needs
    macro = attempt(load_run, runs, "gavcurveref", configs / "gavcurveref.toml")
    blocks = attempt(load_run, runs, "blocks", configs / "blocks.toml")
    cells = {cell: attempt(load_run, runs, cell, configs / f"{cell}.toml") for cell in DRAWN}
    limits = attempt(load_config, configs / "gavcurveref.limits.toml")
    if macro is None or blocks is None or None in cells.values() or limits is None:
        raise DatasheetError("\n  ".join(["the sign-off runs cannot be read:"] + problems))
    reports = {cell: (run.folder / "report.json", run.report) for cell, run in cells.items()}

    # Read the curves, the model, the seeds and the yield run
    folders = {}
    parts = {
        "vref": attempt(read_vref, macro, folders),
        "model": attempt(read_models, macro, models),
        "psrr": attempt(read_psrr, macro, folders),
        "wake": attempt(read_wake, macro, folders),
        "noise": attempt(read_noise, macro, folders),
        "zout": attempt(read_zout, macro, folders),
        "seeds": attempt(read_seeds, macro, folders),
        "yield": attempt(read_yield, doc),
        "readme": attempt(readme_parts, root),
    }
    attempt(macro.figure, "model_agreement", "slow")
    attempt(check_pictures, doc)
    if problems:
        count = f"{len(problems)} input{'s' if len(problems) > 1 else ''} missing or unreadable:"
        raise DatasheetError("\n  ".join([count] + problems))
    yield_comment, yield_header, yield_rows = parts["yield"]
    return Inputs(root, runs, models, doc, macro, blocks, cells, reports, parts["readme"], limits[1], parts["vref"],
                  parts["model"], parts["psrr"], parts["wake"], parts["noise"], parts["zout"], parts["seeds"],
                  yield_comment, yield_header, yield_rows, folders)


# Text helpers

def show(value, unit=""):
    if unit == "V" and abs(value) < 0.1:
        return show(value * 1e3, "mV") if abs(value) >= 1e-4 else f"{value * 1e6:.3g} uV"
    if unit == "V":
        text = f"{value:.4f}"
    elif abs(value) >= 1000:
        text = f"{value:,.0f}"
    else:
        text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def show_frequency(frequency):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, "")):
        if frequency >= scale:
            return f"{frequency / scale:g} {prefix}Hz"
    return f"{frequency:g} Hz"


def show_ohm(value):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, "")):
        if value >= scale:
            return f"{value / scale:.3g} {prefix}ohm"
    return f"{value:.3g} ohm"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def summary(run, names):
    """Say in one sentence which rows have which status."""
    groups = {}
    for name in names:
        groups.setdefault(run.verdict(name)[1], []).append(f"`{name}`")
    parts = []
    for status, group in groups.items():
        listed = listing(group)
        parts.append(f"{listed} {'is' if len(group) == 1 else 'are'} {status}")
    return (", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]) + "."


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def where_of(run, row, corners=CORNERS):
    values = []
    for corner in corners:
        if corner in run.row_corners(row):
            figure = run.figure(row, corner)
            values.append(show(figure.value, figure.unit))
        else:
            values.append("")
    return values


def result_rows(run, names):
    rows = []
    for name in names:
        spec = run.row(name)
        limit, status = run.verdict(name)
        unit = spec.get("unit", "")
        limit = f"{limit} {unit}".strip()
        about = spec.get("about", name)
        rows.append([about, limit, *where_of(run, name), row_netlist(run, name), status])
    return rows


def unmet(run, names):
    return [name for name in names if not run.verdict(name)[1].startswith("met")]


def report_figure(path, report, name):
    """Find a named figure anywhere in a report."""
    found = []

    def walk(node):
        if isinstance(node, dict):
            for key, value in node.items():
                if key == name and isinstance(value, (int, float)) and not isinstance(value, bool):
                    found.append(float(value))
                walk(value)
        elif isinstance(node, list):
            for value in node:
                walk(value)

    walk(report)
    if not found:
        raise DatasheetError(f"{path}: no figure {name}")
    if len(set(found)) > 1:
        raise DatasheetError(f"{path}: {len(found)} different values of {name}")
    return found[0]


def report_check(path, report, name):
    """Return the status of a check such as drc or lvs, with what its first item says."""
    check = report.get("checks", {}).get(name) if isinstance(report.get("checks"), dict) else None
    if not isinstance(check, dict) or not isinstance(check.get("status"), str):
        raise DatasheetError(f"{path}: no check {name} with a status")
    items = [item for item in check.get("items", []) if isinstance(item, dict) and item.get("text")]
    return f"{check['status']}, {items[0]['text']}" if items else check["status"]


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    size = path.stat().st_size
    if size > IMAGE_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over the {IMAGE_LIMIT} bytes allowed for a datasheet plot")
    print(f"datasheet: wrote {path} ({size // 1000} kB)", file=sys.stderr)


def plot_vref(plt, inputs, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.0))
    for corner, curve in inputs.vref.items():
        colour = CORNER_COLOURS[corner]
        left.plot(curve.x, curve.y, color=colour, label=corner)
        nominal = np.interp(27, curve.x, curve.y)
        right.plot(curve.x, (curve.y - nominal) * 1e3, color=colour, label=f"{corner}, extracted")
        model = inputs.model[corner]
        model_nominal = np.interp(27, model.x, model.y)
        right.plot(model.x, (model.y - model_nominal) * 1e3, color=colour, linestyle="--", marker=".",
                   markersize=3, label=f"{corner}, model")
    left.set_xlabel("Temperature (C)")
    left.set_ylabel("VREF (V)")
    left.legend(loc="best")
    right.set_xlabel("Temperature (C)")
    right.set_ylabel("VREF - VREF(27 C) (mV)")
    right.legend(loc="best", fontsize=6)
    save(plt, figure, path)


def plot_wake(plt, inputs, path):
    figure, (whole, near) = plt.subplots(1, 2, figsize=(7.2, 3.0))
    for corner, curve in inputs.wake.items():
        release = curve.extra["release"]
        colour = CORNER_COLOURS[corner]
        window = (curve.x >= release.time - 1e-6) & (curve.x <= min(release.end, release.time + 30e-6))
        time = (curve.x[window] - release.time) * 1e6
        whole.plot(time, curve.y[window], color=colour, label=f"{corner}, {release.settle * 1e6:.1f} us")
        near.plot(time, (curve.y[window] / release.final - 1) * 100, color=colour, label=corner)
        near.axvline(release.settle * 1e6, color=colour, linestyle=":", linewidth=0.8)
    for sign in (-1, 1):
        near.axhline(sign * SETTLE_TOLERANCE * 100, color="black", linestyle="--", linewidth=0.6)
    near.set_ylim(-3 * SETTLE_TOLERANCE * 100, 3 * SETTLE_TOLERANCE * 100)
    whole.set_xlabel("Time after PD release (us)")
    whole.set_ylabel("VREF (V)")
    whole.legend(loc="upper right")
    near.set_xlabel("Time after PD release (us)")
    near.set_ylabel("VREF against its final value (%)")
    save(plt, figure, path)


def plot_spectrum(plt, curves, path, ylabel, scale=1.0, log_y=True):
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    for corner, curve in curves.items():
        axis.plot(curve.x, curve.y * scale, color=CORNER_COLOURS.get(corner, "black"), label=curve.label)
    axis.set_xscale("log")
    if log_y:
        axis.set_yscale("log")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.legend(loc="best")
    save(plt, figure, path)


def plot_psrr(plt, inputs, path):
    plot_spectrum(plt, inputs.psrr, path, "PSRR (dB)", log_y=False)


def plot_noise(plt, inputs, path):
    plot_spectrum(plt, inputs.noise, path, "Output noise (nV/sqrt(Hz))", scale=1e9)


def plot_zout(plt, inputs, path):
    plot_spectrum(plt, inputs.zout, path, "|Zout| of VREF (ohm)")


# Sections

def source(inputs, bench, corners):
    """Name the run folders that a plot or a figure comes from."""
    places, kinds = [], set()
    for corner in corners:
        folders = inputs.folders[(bench, corner)]
        kinds.update(folder_netlist(folder) for folder in folders)
        place = condition(re.sub(r"_sample_\d+$", "", folders[0].name), corner)
        places.append(place if len(folders) == 1 else f"{place} with {len(folders)} seeds")
    return (f"bench {bench} of `signoff run signoff/gavcurveref.toml` at {listing(places)}, on the "
            f"{' and '.join(sorted(kinds))} netlist, run folders {inputs.runs / 'gavcurveref' / 'spec' / bench}")


def section_design(inputs):
    macro = inputs.macro
    vref = {corner: macro.figure("vref_27c", corner).value for corner in CORNERS}
    wakes = [macro.figure("wake_time", corner).value for corner in CORNERS]
    tc = macro.figure("tc_box", "typical").value
    return f"""# gavcurveref datasheet

gavcurveref is a power-gated, curvature-compensated bandgap reference hard macro on IHP SG13G2 for the column ADCs of an image-sensor chip. From a VDDA of 3.0 to 3.6 V it gives an untrimmed VREF of {vref['typical']:.4f} V at 27 C at the typical corner, and {min(vref.values()):.4f} to {max(vref.values()):.4f} V over the three corners. Its box-method TC over -20 to 85 C is {tc:.2f} ppm/C at typical. You power it down between frames with PD, and VREF is back within 0.5% of its final value {min(wakes):.1f} to {max(wakes):.1f} us after PD is released.

A Kuijk pair of npn13G2 (16 and 128 instances of one emitter) sets IPTAT = VT ln 8 / R2, and an rppd resistor R1 from each diode node to VSS adds VBE/R1, so each cascoded PMOS leg carries a current I0 that is flat over temperature. A translinear loop of saturated hv NMOS squares a copy of IPTAT over a flat bias Ia, which is taken from I0. The output leg's I0 and the squared current I_sq both enter the top of the output branch, which runs down a trim string of 15 equal steps and then through R3 + R4 to VSS. VREF is taken from one of the string's 16 taps through a tree of hv NMOS pass devices, chosen by TRIM[3:0]. With R the resistance under VREF at code 8 (R3 + R4 and eight steps), VREF is then

```
VREF(T) = R/R1 VBE(T) + R/R2 (VT ln 8 + Vos) + R I_sq(T)
```

with Vos the op-amp offset, and the last term cancels the T ln T bow of VBE. Every tap carries the same current, so each code scales the whole VREF(T) by a fixed ratio. A two-stage Miller op-amp holds both diode nodes equal, a beta multiplier biases it, a start-up injects into the core until IPTAT exists, and hv level shifters turn PD and the trim bits into VDDA-level signals. Every MOS is sg13_hv, resistors are rppd and capacitors cap_cmim. The figures of this datasheet are taken at trim code 8, the untrimmed code.

## Block diagram

```
{inputs.readme['diagram']}
```

## Ports

{chr(10).join(inputs.readme['ports'])}
"""


def section_conditions(inputs):
    rows = []
    for corner in inputs.limits_corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        vddd = corner.get("params", {}).get("vddd", "")
        rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']} V", f"{vddd} V",
                     f"{corner['temp']} C", passives])
    conditions = markdown_table(["Condition", "Range"], [
        ["VDDA", "3.0 to 3.6 V"],
        ["VDDD", "1.08 to 1.32 V"],
        ["Temperature", "-20 to 85 C"],
        ["Load on VREF", "up to 2 pF"],
        ["PD pulse", "at least 2 us high or low"],
    ])
    corners = markdown_table(["Corner", "Process", "VDDA", "VDDD", "Temperature", "Passives and bipolars"], rows)
    return f"""## Operating conditions

Run the macro within these conditions.

{conditions}

Every row of the specification is judged at the corners below. A row that names fewer corners gives its reason in the configuration.

{corners}
"""


def section_results(inputs):
    macro, blocks = inputs.macro, inputs.blocks
    names = list(macro.rows)
    header = ["Row", "Limit", "Typical", "Slow", "Fast", "Netlist", "Status"]
    misses = unmet(macro, names)
    missed = f"Not every row is met. {summary(macro, misses)}" if misses else "Every row is met."
    block_names = [name for name in blocks.rows
                   if name not in CROSSING_ROWS and not name.startswith(STRESS_PREFIX)
                   and set(blocks.row_corners(name)) & set(CORNERS)]
    cells, cell_rows = [], []
    for cell in DRAWN:
        path, report = inputs.reports[cell]
        cells.append([cell, show(report_figure(path, report, f"{cell}.area_um2"), "um2"),
                      show(report_figure(path, report, f"{cell}.wiring_fF"), "fF"),
                      report_check(path, report, "drc"), report_check(path, report, "lvs")])
        run = inputs.cells[cell]
        cell_rows += result_rows(run, list(run.rows))
    return f"""## Results

The table gives every row of the whole macro at the three corners. The rows come from `signoff run signoff/gavcurveref.toml` in {macro.folder}, which ended {macro.verdict_line()}. Its whole-macro testbenches simulate the netlists that Magic extracts from gcr_core and gcr_squarer in the same run, with capacitance only, and the other four blocks as schematics with junction areas and estimated wire loads. The model row compares the error model with the extracted curve. The Netlist column gives what the runs of each row simulated, as their run folders record it. signoff itself calls the whole-macro runs "on the schematic", because four blocks are schematics. A blank cell is a corner at which the row is not judged, and a stretch row gates nothing.

{markdown_table(header, result_rows(macro, names))}

{missed}

### Block rows

The block testbenches of `signoff run signoff/blocks.toml` in {blocks.folder}, which ended {blocks.verdict_line()}, run on the schematics at the same corners. Their rows belong to the project and give the figures that the model and the budgets use.

{markdown_table(header, result_rows(blocks, block_names))}

### Drawn cells

gcr_core and gcr_squarer are drawn in Magic. The figures below come from the reports of `signoff run signoff/gcr_core.toml` and `signoff run signoff/gcr_squarer.toml` in {inputs.runs}, which ended {inputs.cells['gcr_core'].verdict_line()} and {inputs.cells['gcr_squarer'].verdict_line()}. DRC is the kit's KLayout deck, and LVS is Magic against netgen.

{markdown_table(["Cell", "Area", "Wiring capacitance", "DRC", "LVS"], cells)}

Each drawn cell also has a row of its own on the cell alone, simulated on the netlist that Magic extracts from it in the same run.

{markdown_table(header, cell_rows)}
"""


def section_temperature(inputs, image):
    macro, blocks = inputs.macro, inputs.blocks
    models = inputs.model
    errors = [[corner, show(float(np.max(np.abs(models[corner].extra["error_mv"]))), "mV"),
               f"{models[corner].x[0]:g} to {models[corner].x[-1]:g} C, {len(models[corner].x)} points"]
              for corner in CORNERS]
    agreement = macro.figure("model_agreement", "slow")
    agreement_limit, agreement_status = macro.verdict("model_agreement")
    crossing_rows = []
    by_name = {corner["name"]: corner for corner in blocks.corners}
    for name in blocks.row_corners("crossing_tc_box"):
        corner = by_name.get(name, {})
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "hbt") if key in corner) or "typical"
        crossing_rows.append([name, corner.get("process", ""), f"{corner.get('vdd', '')} V", passives,
                              *(show(blocks.figure(row, name).value, blocks.figure(row, name).unit)
                                for row in CROSSING_ROWS)])
    crossing_status = summary(blocks, CROSSING_ROWS)
    model_paths = ", ".join(str(models[corner].extra["path"]) for corner in CORNERS)
    return f"""## VREF over temperature

VREF is swept from -20 to 85 C in 5 C steps at each corner's supply. The box-method TC is the span of VREF over the sweep divided by VREF at 27 C and by 105 C. The right-hand plot sets the error model beside the transistor curve, both referred to their values at 27 C.

![VREF over temperature]({image})

The curves on the left and the solid curves on the right are from {source(inputs, 'vref_temp', CORNERS)}. The dashed curves are the model's VREF(T) from `make model CORNER=typical`, `slow` and `fast` (`signoff sim signoff/gavcurveref.toml model --corner CORNER -j 1 --out build/model/CORNER`), read from {model_paths}.

The model takes VBE(T), the PTAT and squared-current coefficients, Ia, the op-amp offset and the .noise spectrum from block runs at the same corner, and computes VREF(T) from the core equation. The specification binds its agreement with the extracted curve at the slow corner, where the sign-off run gives {show(agreement.value, agreement.unit)} against {agreement_limit} {agreement.unit} ({agreement_status}). The largest error that each model run writes beside its own transistor curve is below.

{markdown_table(["Corner", "Largest error", "Points"], errors)}

### Crossings

The specification binds the TC at the typical corner only. The crossings of the specification's ranges are corners of signoff/blocks.toml, where vref_temp and power_up run on the schematics of all six blocks (`signoff run signoff/blocks.toml`, run folders {blocks.folder / 'spec' / 'vref_temp'} and {blocks.folder / 'spec' / 'power_up'}). Each crossing sweeps temperature at its own supply, so its own temperature does not enter the TC. The bipolar and resistor corners leave a linear slope that a later trim of R3+R4 does not remove, so expect the larger TC figures wherever those corners apply. Of these rows, {crossing_status}

{markdown_table(["Corner", "Process", "VDDA", "Passives and bipolars", "VREF at 27 C", "Box TC", "VREF after power-up"], crossing_rows)}
"""


def decade_points(curve):
    low, high = math.ceil(math.log10(curve.x[0])), math.floor(math.log10(curve.x[-1]))
    points = [10.0 ** k for k in range(low, high + 1)]
    if not points:
        raise DatasheetError(f"{curve.label}: the sweep spans no whole decade")
    return points


def at_frequency(curve, frequency):
    return float(10 ** np.interp(math.log10(frequency), np.log10(curve.x), np.log10(curve.y)))


def section_psrr(inputs, image):
    rows = result_rows(inputs.macro, ["psrr_100hz", "psrr_100khz"])
    low = inputs.macro.figure("psrr_100hz", "typical")
    high = inputs.macro.figure("psrr_100khz", "typical")
    return f"""## Supply rejection

PSRR is the ratio of a small signal on VDDA to the signal that it makes on VREF, with 2 pF on VREF and the supply at 3.0 V. At typical it falls from {show(low.value, low.unit)} at 100 Hz to {show(high.value, high.unit)} at 100 kHz, above the bandwidth of the core loop, so keep supply ripple at those frequencies off VDDA.

{markdown_table(["Row", "Limit", "Typical", "Slow", "Fast", "Netlist", "Status"], rows)}

![PSRR against frequency]({image})

The curves are from {source(inputs, 'psrr', CORNERS)}.
"""


def section_zout(inputs, image):
    macro = inputs.macro
    corners = list(inputs.zout)
    first = inputs.zout[corners[0]]
    points = decade_points(first)
    table = [[show_frequency(frequency), *(show_ohm(at_frequency(inputs.zout[corner], frequency)) for corner in corners)]
             for frequency in points]
    row_names = first.extra["rows"]
    rows = []
    for name in row_names:
        spec = macro.row(name)
        limit, status = macro.verdict(name)
        values = [show(macro.figure(name, corner).value, macro.figure(name, corner).unit)
                  if (name, corner) in macro.figures else "" for corner in CORNERS]
        rows.append([spec.get("about", name), f"{limit} {spec.get('unit', '')}".strip(), *values,
                     row_netlist(macro, name), status])
    low = min(at_frequency(inputs.zout[corner], points[0]) for corner in corners)
    high = max(at_frequency(inputs.zout[corner], points[0]) for corner in corners)
    return f"""## Output impedance

VREF is the output leg's current flowing into R3+R4, so no buffer drives it. Its output impedance at {show_frequency(points[0])} is {show_ohm(low)} to {show_ohm(high)} over the corners, and it falls at higher frequencies as the load takes over. An ADC that samples VREF onto a capacitor draws charge from it, and that charge comes back only through this impedance, with a time constant near {show(high * 2e-12 * 1e6, 'us')} for the 2 pF of the testbenches. Buffer VREF, or hold it on a reservoir capacitor that is large against the charge taken per conversion. A load above 2 pF slows the wake as well.

{markdown_table(["Row", "Limit", "Typical", "Slow", "Fast", "Netlist", "Status"], rows)}

{markdown_table(["Frequency", *corners], table)}

![Output impedance against frequency]({image})

The curves are from {source(inputs, first_bench(inputs, 'zout'), corners)}, with a 1 A AC current into VREF, so |v(vref)| is |Zout| in ohm.
"""


def first_bench(inputs, prefix):
    benches = {bench for bench, _ in inputs.folders if bench.startswith(prefix)}
    if len(benches) != 1:
        raise DatasheetError(f"{len(benches)} benches found for {prefix}")
    return benches.pop()


def section_noise(inputs, image):
    macro = inputs.macro
    corners = list(inputs.noise)
    rows = []
    for name in NOISE_ROWS:
        spec = macro.row(name)
        limit, status = macro.verdict(name)
        rows.append([spec.get("about", name), f"{limit} {spec.get('unit', '')}".strip(), *where_of(macro, name),
                     row_netlist(macro, name), status])
    return f"""## Noise

The noise figures are an estimate from an ngspice .noise analysis of VREF around the running point. ngspice's devices are silent in a transient run, so no time-domain noise is simulated. The 2 pF load alone gives a kT/C noise of about 45 uV rms.

{markdown_table(["Row", "Limit", "Typical", "Slow", "Fast", "Netlist", "Status"], rows)}

![Output noise spectrum]({image})

The spectra are from {source(inputs, first_bench(inputs, 'noise'), corners)}.
"""


def section_mismatch(inputs):
    macro = inputs.macro
    rows = result_rows(macro, ["mismatch_landing", "mismatch_sigma"])
    header = inputs.yield_header
    vref = np.array([seed["vref_v"] for seed in inputs.seeds])
    landed = sum(seed["landed"] == 1 for seed in inputs.seeds)
    typical = macro.figure("vref_27c", "typical").value
    return f"""## Mismatch and yield

The mismatch testbench wakes the macro at the slow corner, 3.0 V and -20 C, once for each of 40 fixed seeds, and counts a seed as landed when the core starts and VREF settles within 3% of the typical VREF. The sigma row is the spread of VREF over the same 40 seeds.

{markdown_table(["Row", "Limit", "Typical", "Slow", "Fast", "Netlist", "Status"], rows)}

In this run {landed} of {len(inputs.seeds)} seeds landed. Their VREF lies between {vref.min():.4f} and {vref.max():.4f} V, with a mean of {vref.mean():.4f} V and a sample sigma of {vref.std(ddof=1) * 1e3:.2f} mV, against {typical:.4f} V at 27 C at the typical corner ({source(inputs, first_bench(inputs, "mismatch"), ["slow"])}).

The long yield run is made on the model by `make yield N=20000`, because it is too long for transistors in CI. The summary below is read from {inputs.doc / 'yield_summary.csv'}, whose first line says: {inputs.yield_comment}

{markdown_table(header, inputs.yield_rows)}

![Yield histogram](img/yield_histogram.png)

The histogram is the one that `make yield N=20000` draws from the model.
"""


def section_power(inputs, image):
    macro = inputs.macro
    rows = result_rows(macro, ["wake_time", "supply_current", "powerdown_current", "function"])
    wakes = {corner: macro.figure("wake_time", corner).value for corner in CORNERS}
    slowest = max(wakes, key=wakes.get)
    idd = macro.figure("supply_current", "typical")
    ipd = macro.figure("powerdown_current", "fast")
    counts = {curve.extra["count"] for curve in inputs.wake.values()}
    peaks = {}
    for corner, curve in inputs.wake.items():
        release = curve.extra["release"]
        after = (curve.x >= release.time) & (curve.x <= release.end)
        peaks[corner] = float(curve.y[after].max())
    highest = max(peaks, key=peaks.get)
    return f"""## Power-down and wake

Drive PD high between frames. PD high, or VDDD absent, opens every DC path from VDDA to VSS and pulls VREF to VSS. When you release PD, the level shifter enables the blocks, a capacitor kick starts the core and the bias, and the core loop settles. VREF is within 0.5% of its final value after {min(wakes.values()):.1f} to {max(wakes.values()):.1f} us, the longest at the {slowest} corner. Release PD at least that long before the first conversion of a frame, or 20 us before it to cover the specification's limit. Keep PD high or low for at least 2 us at a time.

VREF is not monotonic during the wake. It rises as high as {peaks[highest]:.2f} V ({listing(f"{peaks[corner]:.2f} V at {corner}" for corner in peaks)}) before the core loop brings it back, so an ADC input that sees VREF must tolerate that level, or be held off VREF until the wake time has passed.

The supply current while running is {show(idd.value, idd.unit)} at 3.3 V, 27 C and typical, and the power-down current is {show(ipd.value, ipd.unit)} at 3.6 V, 85 C and fast, averaged from 100 us to 1 ms after PD entry. Over a frame period T in which the macro runs for a time t_on, including the wake, its mean current is (I_run t_on + I_pd (T - t_on)) / T.

{markdown_table(["Row", "Limit", "Typical", "Slow", "Fast", "Netlist", "Status"], rows)}

![VREF after PD release]({image})

The plot shows the slower of the {' or '.join(str(count) for count in sorted(counts))} releases of each run. The right-hand plot shows the last part of the wake against the final value, with the 0.5% band dashed and each settling time dotted. The curves are from {source(inputs, 'wake', CORNERS)}, with a 1 ns PD edge and 2 pF on VREF.
"""


def section_ratings(inputs):
    blocks = inputs.blocks
    names = [name for name in blocks.rows if name.startswith(STRESS_PREFIX)]
    if not names:
        raise DatasheetError(f"{blocks.config}: no stress rows")
    corners = sorted({corner for name in names for corner in blocks.row_corners(name)})
    rows = []
    for name in names:
        spec = blocks.row(name)
        limit, status = blocks.verdict(name)
        rows.append([spec.get("about", name), f"{limit} {spec.get('unit', '')}".strip(),
                     *where_of(blocks, name, corners), row_netlist(blocks, name), status])
    misses = unmet(blocks, names)
    missed = (f"Not every stress row is met, so the ratings above are not yet shown to hold. {summary(blocks, misses)}"
              if misses else "Every stress row is met.")
    return f"""## Ratings

Run the macro at a VDDA of 3.6 V at most. The PD switches and the level shifter see the full VDDA across their terminals, up to 3.6 V, which is 9% above the 3.3 V rating that the process specification gives sg13_hv devices. This is a rating of the macro. The signal-path devices are meant to stay at or below 3.3 V, and the npn13G2 devices within the least BVCEO, BVEBO and BVCBO of the process specification.

The stress testbench of `signoff run signoff/blocks.toml` (run folders {blocks.folder / 'spec' / 'stress'}, {row_netlist(blocks, names[0])} netlists of all six blocks, at {listing(corners)}) takes the macro through power-up in both supply orders, power-down entry and two wake releases, and gives the worst voltage of every device.

{markdown_table(["Row", "Limit", *corners, "Netlist", "Status"], rows)}

{missed}
"""


def section_layout(inputs):
    return """## Layout

gcr_core holds the npn13G2 array of Q1, Q2 and the IPTAT copy in common centroid with a ring of dummies, the interleaved rppd rows of R1A, R1B, R2, R3 and R4, and the PMOS legs as interdigitated unit fingers. gcr_squarer holds its four loop devices as a common-centroid quad with dummies. The area, wiring capacitance, DRC and LVS of both cells are in the Results section.

![gcr_core layout](img/gcr_core_layout.png)

![gcr_squarer layout](img/gcr_squarer_layout.png)

The pictures are those of the layout notes (Layout, sections gcr_core and gcr_squarer), which describe both cells in full.
"""


def section_logic():
    return """## Logic checks

The macro has no logic. PD is taken in by hv transistors of the level shifter, and no clocked or stored state exists, so the logic checks of the specification (a self-checking testbench, a reset test, the OpenROAD flow and a logic fault) do not apply to it.
"""


# Main

def first_line(inputs):
    runs = inputs.runs
    models = inputs.models
    return (f"<!-- Generated by make datasheet (python3 -m gavcurveref.datasheet) from the signoff runs in "
            f"{runs}/gavcurveref, {runs}/blocks, {runs}/gcr_core and {runs}/gcr_squarer, the model runs in "
            f"{models}/typical, {models}/slow and {models}/fast, and {inputs.doc}/yield_summary.csv of make yield. "
            f"Edit the generator, not this file. -->")


def write(inputs, out):
    out = Path(out)
    images = out.parent / "img"
    images.mkdir(parents=True, exist_ok=True)
    plt = pyplot()
    names = {}
    for name, plot in (("vref_temp", plot_vref), ("wake", plot_wake), ("psrr", plot_psrr),
                       ("noise", plot_noise), ("zout", plot_zout)):
        path = images / f"datasheet_{name}.png"
        plot(plt, inputs, path)
        names[name] = f"img/{path.name}"

    sections = [
        first_line(inputs),
        section_design(inputs),
        section_conditions(inputs),
        section_results(inputs),
        section_temperature(inputs, names["vref_temp"]),
        section_psrr(inputs, names["psrr"]),
        section_zout(inputs, names["zout"]),
        section_noise(inputs, names["noise"]),
        section_mismatch(inputs),
        section_power(inputs, names["wake"]),
        section_ratings(inputs),
        section_layout(inputs),
        section_logic(),
    ]
    out.write_text("\n".join(section.rstrip() + "\n" for section in sections))
    print(f"datasheet: wrote {out}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.datasheet",
                                     description="Write the datasheet from the last sign-off run and the model.")
    parser.add_argument("--runs", default="build/signoff", help="folder of the signoff runs (default build/signoff)")
    parser.add_argument("--models", default="build/model", help="folder of the model runs (default build/model)")
    parser.add_argument("--signoff", default="signoff", help="folder of the configurations (default signoff)")
    parser.add_argument("--doc", default="doc", help="folder of the datasheet and the yield summary (default doc)")
    args = parser.parse_args(argv)

    # Read every input before anything is written
    try:
        inputs = gather(Path.cwd(), args.signoff, args.runs, args.models, args.doc)
        print("datasheet: every input read", file=sys.stderr)
        write(inputs, Path(args.doc) / "datasheet.md")
    except DatasheetError as error:
        print(f"datasheet: cannot be written: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
