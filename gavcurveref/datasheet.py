"""Datasheet generator"""

import argparse
import csv
import fnmatch
import io
import itertools
import json
import math
import re
import string
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError
from gavcurveref.freshness import REPORT, VALUES, StaleError, UncommittedError, git, runs_commit
from gavcurveref.post import SETTLE_TOLERANCE, releases
from gavcurveref.rawdata import read_raw
from gavcurveref.trim import CODES, TYPICAL_FILE, UNTRIMMED_CODE, bench_param, design_step, trim_target

TEMPLATE = Path(__file__).with_name("datasheet.md.in")
OUTPUT = Path("doc") / "datasheet.md"
IMAGES = Path("doc") / "img"
RUNS = Path("build") / "signoff"
MODELS = Path("build") / "model"
PENDING = "signoff/pending"
CORNERS = ("typical", "slow", "fast")
DRAWN = ("gcr_core", "gcr_squarer")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_HEADER = ["temp_c", "vref_transistor_v", "vref_model_v", "error_mv"]
RESULT_HEADER = ["Row", "Limit", "Typical", "Slow", "Fast", "Netlist", "Status"]
NOISE_ROWS = ("noise_0p1_10hz", "noise_10hz_100khz")
CROSSING_ROWS = ("crossing_vref_27c", "crossing_tc_box", "crossing_power_up")
TRIM_ROWS = ("trim_step_smallest", "trim_step_largest", "trim_step_share", "trim_monotonic", "trim_range_high",
             "trim_range_low", "trim_tc_shift")
SEARCH_ROWS = ("trim_search_error", "trim_sigma_27c")
TRIMCTL_ROWS = ("trim_logic_bench", "trim_logic_reset", "trim_flow_routing", "trim_flow_setup_slow",
                "trim_flow_setup_fast", "trim_flow_hold_slow", "trim_flow_hold_fast")
TRIM_STEP = "trim_step"
TRIM_STEP_FIGURES = ("vref_code15_v", "vref_code0_v")
ROUTED_PICTURE = Path("doc") / "img" / "gcr_trimctl_routed.png"
STRESS_PREFIX = "stress_"
OWN_NETLISTS = {"trim_logic": "RTL in Icarus", "trim_flow": "gcr_trimctl through the stock OpenROAD flow"}
EXAMPLE_LOAD = (2e-12, 10e3)
IMAGE_LIMIT = 150_000
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
CORNER_COLOURS = {"typical": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
WHERE = re.compile(r"^(?P<corner>[\w.+-]+)(?P<at>(?: [\w.]+=[^\s,]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?$")
PRINTED = re.compile(r"^(\w+) = (\S+)$")


class DatasheetError(Exception):
    """An input that the datasheet needs and cannot read."""


# Project files

@dataclass
class Source:
    """Project files from the working tree, or from the commit of runs made in another checkout."""
    revision: str | None = None

    def text(self, name, what):
        if self.revision is None:
            return read_text(name, what)
        try:
            text = git(".", "show", f"{self.revision}:{name}")
        except StaleError:
            raise DatasheetError(f"{name}: {what} is missing at commit {self.revision}") from None
        if not text.strip():
            raise DatasheetError(f"{name}: {what} is empty at commit {self.revision}")
        return text


@dataclass
class Config:
    name: str
    path: str
    rows: dict
    corners: list
    benches: dict
    cells: list

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"{self.path}: no row {name}")
        return self.rows[name]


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


def load_config(source, name, seen=()):
    """Read a configuration with the files that it includes."""
    if name in seen:
        raise DatasheetError(f"{name}: includes itself")
    try:
        data = tomllib.loads(source.text(name, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{name}: garbled configuration ({error})") from None
    rows, corners, benches, cells = {}, [], {}, []

    # Resolve an include from the project root
    if data.get("include"):
        inner = load_config(source, data["include"], (*seen, name))
        rows, corners, benches, cells = dict(inner.rows), list(inner.corners), dict(inner.benches), list(inner.cells)
    corners += data.get("corner", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    rows.update({spec["name"]: spec for spec in data.get("spec", [])})
    cells = data.get("library", {}).get("cells", cells)
    return Config(data.get("name", Path(name).stem), name, rows, corners, benches, cells)


def read_pending(source):
    """Read the pending list as pairs of key and reason."""
    try:
        text = source.text(PENDING, "pending list")
    except DatasheetError as error:
        if "is empty" in str(error):
            return []
        raise
    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{PENDING}, line {number}: garbled, key {key} has no reason")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(entries, *keys):
    for key, reason in entries:
        if any(fnmatch.fnmatchcase(wanted, key) for wanted in keys):
            return reason
    return None


def first_clause(reason):
    """Cut a pending reason at its first colon, semicolon or opening bracket outside brackets."""
    depth = 0
    for index, char in enumerate(reason):
        if char == "(" and depth == 0 and index and reason[index - 1] == " ":
            return reason[:index].rstrip(" ,")
        if char in ":;" and depth == 0:
            return reason[:index].rstrip(" ,")
        depth += {"(": 1, ")": -1}.get(char, 0)
    return reason.rstrip(" .")


def bench_of(spec):
    return spec["figure"].split(".")[0]


# Sign-off runs

@dataclass
class Figure:
    row: str
    where: str
    corner: str
    at: tuple
    statistic: str | None
    count: int | None
    value: float
    unit: str

    def folders(self, base):
        """The run folders of this figure, one for a plain figure and one a sample for a statistic."""
        point = re.sub(r"[^\w.+-]", "_", self.where.split(",")[0])
        if self.statistic is None:
            return [base / point]
        return [base / f"{point}_sample_{number}" for number in range(1, self.count + 1)]


@dataclass
class Status:
    limit: str
    text: str
    short: str
    pending: bool


@dataclass
class Run:
    config: Config
    path: Path
    figures: dict
    table: dict
    report: dict
    items: dict
    pending: list

    def row(self, name):
        return self.config.row(name)

    def row_corners(self, name):
        spec = self.row(name)
        return list(spec.get("corners", [corner["name"] for corner in self.config.corners]))

    def row_figures(self, name, corner=None, at=None):
        figures = self.figures.get(name, [])
        return [figure for figure in figures if (corner is None or figure.corner == corner)
                and (at is None or set(at) <= set(figure.at))]

    def figure(self, row, corner):
        """The one figure of a row at a corner."""
        found = self.row_figures(row, corner)
        if len(found) != 1:
            raise DatasheetError(f"{self.path / VALUES}: {len(found)} figures of row {row} at {corner} "
                                 f"where one was expected")
        return found[0]

    def status(self, name):
        """Return the limit and the status that the run gives a row, with a pending reason where there is one."""
        spec = self.row(name)
        unit = spec.get("unit", "")
        entries = self.table.get(spec.get("about", name), [])
        item = self.items.get(name)
        if not entries and item is None:
            reason = pending_reason(self.pending, f"{self.config.name}:spec:{name}", bench_of(spec))
            if reason is None:
                raise DatasheetError(f"{self.path / REPORT}: row {name} of {self.config.path} is neither in the run "
                                     f"nor in {PENDING}, so the datasheet cannot place it; sign off "
                                     f"{self.config.path} again")
            return Status(f"{limit_words(spec)} {unit}".strip(), f"pending ({first_clause(reason)})", "pending", True)
        if len(entries) != 1:
            raise DatasheetError(f"{self.path / 'spec' / 'table.md'}: {len(entries)} lines for row {name} "
                                 f"('{spec.get('about', name)}'), so its status is unclear")
        limit, text = entries[0]
        text = re.sub(r"\s+on the (schematic|extracted[\w ]*|model|layout)", "", text).strip()
        reason = item.get("pending") if item else None
        if not reason:
            return Status(f"{limit} {unit}".strip(), text, text, False)
        short = "pending" if text == "not measured" else f"{text}, pending"
        return Status(f"{limit} {unit}".strip(), f"{short} ({first_clause(reason)})", short, True)

    def verdict_line(self):
        verdict = self.report.get("verdict")
        if not isinstance(verdict, str):
            raise DatasheetError(f"{self.path / REPORT}: no verdict")
        return f"SIGNOFF {verdict}"

    def bench_path(self, bench):
        return self.path / "spec" / bench

    def row_folders(self, name):
        """Check and return the run folders of every figure of a row."""
        base = self.bench_path(bench_of(self.row(name)))
        folders = [folder for figure in self.figures.get(name, []) for folder in figure.folders(base)]
        missing = [folder for folder in folders if not folder.is_dir()]
        if missing:
            raise DatasheetError(f"{missing[0]}: run folder of row {name} is missing")
        return folders


def limit_words(spec):
    words = [f"at least {spec['min']:g}"] if "min" in spec else []
    words += [f"at most {spec['max']:g}"] if "max" in spec else []
    return ", ".join(words)


def read_values(path):
    text = read_text(path, "values.csv of the run")
    lines = list(csv.reader(io.StringIO(text)))
    if lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is '{','.join(lines[0])}' where '{','.join(VALUES_HEADER)}' was expected")
    figures, seen = {}, set()
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: garbled, {len(fields)} fields where 5 were expected")
        row, where, value, unit, _ = (part.strip() for part in fields)
        found = WHERE.match(where)
        if not row or not found:
            raise DatasheetError(f"{path}, line {number}: garbled, no row name or a place '{where}' that is not "
                                 f"a corner with its parameters, sample or statistic")
        if (row, where) in seen:
            raise DatasheetError(f"{path}, line {number}: a second figure of row {row} at {where}")
        seen.add((row, where))
        at = tuple(tuple(pair.split("=", 1)) for pair in found.group("at").split())
        count = int(found.group("count")) if found.group("count") else None
        figures.setdefault(row, []).append(Figure(row, where, found.group("corner"), at, found.group("statistic"),
                                                  count, parse_number(value, path, number), unit))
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
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip("|"))]
        if not line.startswith("|") or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: garbled table line '{line[:60]}'")
        entries.setdefault(cells[0].replace(r"\|", "|"), []).append((cells[1], cells[7]))
    return entries


def read_json(path, what):
    text = read_text(path, what)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: garbled, the report is not an object")
    return data


def load_run(source, pending, name):
    config = load_config(source, f"signoff/{name}.toml")
    path = RUNS / name
    if not path.is_dir():
        raise DatasheetError(f"{path}: run folder of signoff/{name}.toml is missing")
    print(f"datasheet: reading {path}", file=sys.stderr)
    figures = read_values(path / VALUES)
    table = read_table(path / "spec" / "table.md")
    report = read_json(path / REPORT, "report of the sign-off run")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path / REPORT}: no spec check with items")
    items = {item["name"]: item for item in spec["items"] if isinstance(item, dict) and "name" in item}
    unknown = sorted(set(figures) - set(config.rows))
    if unknown:
        raise DatasheetError(f"{path / VALUES}: rows {', '.join(unknown)} are not in {config.path}, so the run "
                             f"belongs to another configuration")
    return Run(config, path, figures, table, report, items, pending)


def readme_parts():
    path = Path("README.md")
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
    return {"diagram": found.group(1).rstrip(), "ports": "\n".join(table)}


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
    base = run.bench_path(bench)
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
        raise DatasheetError(f"{run.bench_path(bench)}: {len(single)} run folders at {corner} where one was expected")
    return single[0]


def folder_netlist(folder, cells):
    """Read which cells a run simulated as extracted from its cells.spice."""
    text = read_text(folder / "cells.spice", "cell netlist of the run")
    extracted, schematic = [], []
    for line in text.splitlines()[1:]:
        found = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        if found and found.group(1) in cells:
            (extracted if found.group(2) else schematic).append(found.group(1))
    if not extracted and not schematic:
        return "kit devices, schematic"
    if not extracted:
        return "schematic"
    if sorted(extracted) == sorted(DRAWN) and len(schematic) == len(cells) - len(DRAWN):
        return "extracted gcr_core and gcr_squarer, other blocks schematic"
    listed = f"extracted {', '.join(extracted)}"
    return f"{listed}, schematic {', '.join(schematic)}" if schematic else listed


def row_netlist(run, name):
    bench = bench_of(run.row(name))
    if bench == "model":
        return "model"
    if bench in OWN_NETLISTS:
        return OWN_NETLISTS[bench]
    folders = run.row_folders(name)
    if not folders:
        return ""
    kinds = {folder_netlist(folder, run.config.cells) for folder in folders}
    if len(kinds) != 1:
        raise DatasheetError(f"{run.bench_path(bench)}: row {name} mixes netlists ({'; '.join(sorted(kinds))})")
    return kinds.pop()


def read_printed(path, names, what):
    """Read 'name = number' lines, passing over a command's progress lines."""
    text = read_text(path, what)
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        found = PRINTED.match(line.strip())
        if found:
            figures[found.group(1)] = parse_number(found.group(2), path, number)
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}")
    return figures


def read_post(path, names):
    """Read the figures that a bench's post command printed, refusing any other line."""
    text = read_text(path, "post log of the run")
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip() and not line.startswith("post:") and not PRINTED.match(line.strip()):
            raise DatasheetError(f"{path}, line {number}: garbled, '{line[:60]}' is no 'name = number' line")
    return read_printed(path, names, "post log of the run")


def read_wave(path, analysis, names, scale):
    try:
        return read_raw(path, analysis, names, scale=scale)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def check_png(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: {what} is missing")
    if not path.read_bytes().startswith(PNG_SIGNATURE):
        raise DatasheetError(f"{path}: {what} is not a PNG file")


def read_csv_summary(path, what):
    """Read a committed summary whose first line says how it was generated."""
    print(f"datasheet: reading {path}", file=sys.stderr)
    text = read_text(path, what)
    lines = text.splitlines()
    if not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line does not start with '#' and say how the file was generated")
    rows = [row for row in csv.reader(io.StringIO("\n".join(lines[1:]))) if row]
    if len(rows) < 2:
        raise DatasheetError(f"{path}: a header and at least one line of figures were expected")
    header = [cell.strip() for cell in rows[0]]
    if not all(header):
        raise DatasheetError(f"{path}, line 2: garbled header '{lines[1]}'")
    for number, row in enumerate(rows[1:], start=3):
        if len(row) != len(header):
            raise DatasheetError(f"{path}, line {number}: garbled, {len(row)} fields where the header has "
                                 f"{len(header)}")
    return lines[0].lstrip("#").strip(), header, [[cell.strip() for cell in row] for row in rows[1:]]


# Curves

@dataclass
class Curve:
    label: str
    x: np.ndarray
    y: np.ndarray
    extra: dict = field(default_factory=dict)


def corner_waves(macro, folders, bench, raw, analysis, names, scale):
    """Read one raw file of a bench at each corner, with the words for its run folder."""
    waves = {}
    for corner in CORNERS:
        folder = one_folder(macro, bench, corner)
        folders[(bench, corner)] = [folder]
        waves[corner] = (condition(folder.name, corner), read_wave(folder / raw, analysis, names, scale))
    return waves


def read_vref(macro, folders):
    waves = corner_waves(macro, folders, "vref_temp", "vref_temp.raw", "dc", ["v(vref)"], "temp-sweep")
    return {corner: Curve(label, record.scale, record["v(vref)"]) for corner, (label, record) in waves.items()}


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


def read_models():
    model = {}
    for corner in CORNERS:
        path = MODELS / corner / "spec" / "model" / corner / "model_curve.csv"
        print(f"datasheet: reading {path}", file=sys.stderr)
        table = read_model_curve(path)
        model[corner] = Curve(corner, table[:, 0], table[:, 2], {"error_mv": table[:, 3], "path": path})
    return model


def read_psrr(macro, folders):
    psrr = {}
    for corner, (label, record) in corner_waves(macro, folders, "psrr", "psrr.raw", "ac", ["v(vref)", "v(vdda)"],
                                                "frequency").items():
        ratio = np.abs(record["v(vdda)"]) / np.abs(record["v(vref)"])
        psrr[corner] = Curve(label, record.scale, 20 * np.log10(ratio))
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
    bench = bench_of(macro.row(NOISE_ROWS[0]))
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
    rows = sorted(row for row in macro.figures if row.startswith("zout"))
    if not rows:
        raise DatasheetError(f"{macro.path / VALUES}: no row whose name begins with zout")
    bench = bench_of(macro.row(rows[0]))
    corners = sorted({figure.corner for row in rows for figure in macro.figures[row]},
                     key=lambda corner: CORNERS.index(corner) if corner in CORNERS else len(CORNERS))
    for corner in corners:
        folder = one_folder(macro, bench, corner)
        folders[(bench, corner)] = [folder]
        record = read_wave(folder / "zout.raw", "ac", ["v(vref)"], "frequency")
        zout[corner] = Curve(condition(folder.name, corner), record.scale, np.abs(record["v(vref)"]), {"rows": rows})
    return zout


def read_seeds(macro, folders):
    bench = bench_of(macro.row("mismatch_landing"))
    seed_folders = macro.row_folders("mismatch_landing")
    if not seed_folders:
        raise DatasheetError(f"{macro.bench_path(bench)}: no seed at slow")
    folders[(bench, "slow")] = seed_folders
    return [read_post(folder / "post.log", ["landed", "vref_v"]) for folder in seed_folders]


# Trim inputs

def read_trim_codes(macro, folders):
    codes = {}
    for corner, (label, record) in corner_waves(macro, folders, "trim_codes", "trim_codes.raw", "dc", ["v(vref)"],
                                                "v(v-sweep)").items():
        if len(record.scale) != CODES or np.max(np.abs(record.scale - np.arange(CODES))) > 1e-6:
            raise DatasheetError(f"{record.path}: the sweep runs over {len(record.scale)} codes, not 0 to {CODES - 1}")
        codes[corner] = Curve(label, record.scale, record["v(vref)"])
    return codes


def read_trim_temp(macro, folders):
    folder = one_folder(macro, "trim_temp", "typical")
    folders[("trim_temp", "typical")] = [folder]
    return read_post(folder / "post.log", ["tc_code0_ppm", "tc_code8_ppm", "tc_code15_ppm"])


def read_trim_design(source):
    """The design step, the typical VREF and the trim target of the runs' commit."""
    if source.revision is not None:
        name = str(TYPICAL_FILE)
        if source.text(name, "typical VREF file") != read_text(name, "typical VREF file"):
            raise DatasheetError(f"{name}: differs from commit {source.revision}, whose runs are read")
    try:
        share = design_step(Path("."))
        typical = bench_param(Path("."), "vref_typical")
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    return {"share": share, "typical": typical, "target": trim_target(typical, share)}


def trim_step_rows(macro):
    return [name for name, spec in macro.config.rows.items() if bench_of(spec) == TRIM_STEP]


def read_trim_step(macro, folders):
    """VREF at codes 15 and 0 that the register loaded, or None while the bench is pending."""
    rows = trim_step_rows(macro)
    if not rows:
        if pending_reason(macro.pending, TRIM_STEP, f"{macro.config.name}:spec:{TRIM_STEP}*") is None:
            raise DatasheetError(f"{macro.config.path}: no row of bench {TRIM_STEP}, and {PENDING} does not list it")
        return None
    if all(macro.status(name).pending and not macro.figures.get(name) for name in rows):
        return None
    found = {}
    for corner in macro.row_corners(rows[0]):
        folder = one_folder(macro, TRIM_STEP, corner)
        folders[(TRIM_STEP, corner)] = [folder]
        found[corner] = read_printed(folder / "command.log", TRIM_STEP_FIGURES, f"log of the {TRIM_STEP} command")
    return found


def read_routed_picture(macro):
    """Whether the routed block's picture is there, which it must be once the flow rows are measured."""
    flow = [name for name in TRIMCTL_ROWS if bench_of(macro.row(name)) == "trim_flow"]
    if ROUTED_PICTURE.is_file():
        check_png(ROUTED_PICTURE, "picture of the routed gcr_trimctl")
        return True
    if all(macro.status(name).pending for name in flow):
        return False
    raise DatasheetError(f"{ROUTED_PICTURE}: picture of the routed gcr_trimctl is missing, while the flow rows are "
                         f"measured")


# Gather

@dataclass
class Inputs:
    signoff_commit: str
    runs_origin: str
    model_commit: str
    macro: Run
    blocks: Run
    cells: dict
    limits: Config
    parts: dict
    folders: dict


def check_pictures():
    for cell in DRAWN:
        check_png(IMAGES / f"{cell}_layout.png", f"layout picture of {cell}")


def gather(runs_revision=None):
    """Read every input, and name every one that is missing or garbled."""
    problems = []

    def attempt(reader, *args):
        try:
            return reader(*args)
        except DatasheetError as error:
            problems.append(str(error))
            return None

    # Name the commits of the runs
    names = ["gavcurveref", "blocks", *DRAWN]
    try:
        signoff_commit = runs_commit(".", [RUNS / name for name in names], REPORT, runs_revision)
        model_commit = runs_commit(".", [MODELS / corner for corner in CORNERS], VALUES)
    except UncommittedError as error:
        raise DatasheetError(str(error)) from None
    except StaleError as error:
        raise DatasheetError(f"the runs come from no commit that git can name: {error}; run make datasheet, "
                             f"which runs them again") from None
    print(f"datasheet: sign-off runs of commit {signoff_commit}, model runs of commit {model_commit}", file=sys.stderr)
    if runs_revision:
        note = (f"The sign-off runs were made in another checkout of commit {signoff_commit}, such as CI's clone, and "
                f"the inputs and pending reasons that their reports record match that commit.")
    else:
        note = "Both were made in this checkout after its last change to the sources."

    # Read the sign-off runs, which every section needs
    source = Source(runs_revision)
    pending = attempt(read_pending, source)
    runs = {name: attempt(load_run, source, pending, name) for name in names}
    limits = attempt(load_config, source, "signoff/gavcurveref.limits.toml")
    if None in runs.values() or limits is None or pending is None:
        raise DatasheetError("\n  ".join(["the sign-off runs cannot be read:"] + problems))
    macro, blocks = runs["gavcurveref"], runs["blocks"]

    # Read the curves, the model, the seeds, the trim and the summaries
    folders = {}
    parts = {
        "vref": attempt(read_vref, macro, folders),
        "model": attempt(read_models),
        "psrr": attempt(read_psrr, macro, folders),
        "wake": attempt(read_wake, macro, folders),
        "noise": attempt(read_noise, macro, folders),
        "zout": attempt(read_zout, macro, folders),
        "seeds": attempt(read_seeds, macro, folders),
        "trim_codes": attempt(read_trim_codes, macro, folders),
        "trim_temp": attempt(read_trim_temp, macro, folders),
        "trim_design": attempt(read_trim_design, source),
        "trim_step": attempt(read_trim_step, macro, folders),
        "routed": attempt(read_routed_picture, macro),
        "yield": attempt(read_csv_summary, Path("doc") / "yield_summary.csv", "yield summary of make yield"),
        "trim_summary": attempt(read_csv_summary, Path("doc") / "trim_summary.csv", "trim summary of make trim"),
        "readme": attempt(readme_parts),
    }
    attempt(check_png, IMAGES / "yield_histogram.png", "yield histogram of make yield")
    attempt(check_pictures)
    for run in (macro, blocks, *(runs[cell] for cell in DRAWN)):
        for name in run.config.rows:
            attempt(run.status, name)
    if problems:
        count = f"{len(problems)} input{'s' if len(problems) > 1 else ''} missing or unreadable:"
        raise DatasheetError("\n  ".join([count] + problems))
    return Inputs(signoff_commit, note, model_commit, macro, blocks, {cell: runs[cell] for cell in DRAWN}, limits,
                  parts, folders)


# Text helpers

def show(value, unit=""):
    if unit == "V" and abs(value) < 0.1:
        return show(value * 1e3, "mV") if abs(value) >= 1e-4 else show_si(value, "V")
    if unit == "V":
        text = f"{value:.4f}"
    elif abs(value) >= 1000:
        text = f"{value:,.0f}"
    else:
        text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def show_si(value, unit):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def summary(run, names):
    """Say which rows have which status, a sentence for each status."""
    groups = {}
    for name in names:
        groups.setdefault(run.status(name).short, []).append(f"`{name}`")
    return " ".join(f"{listing(group)} {'is' if len(group) == 1 else 'are'} {status}."
                    for status, group in groups.items())


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def cell_text(figures):
    """One figure as it is, several samples as their range."""
    if not figures:
        return ""
    unit = figures[0].unit
    if len(figures) == 1:
        return show(figures[0].value, unit)
    values = [figure.value for figure in figures]
    return f"{show(min(values), unit)} to {show(max(values), unit)}, {len(values)} samples"


def combinations(spec):
    """The settings of a row's varied parameters, such as stress_case 1 to 3, each as pairs."""
    varied = [(key, value) for key, value in spec.get("at", {}).items() if isinstance(value, list)]
    keys = [key for key, _ in varied]
    return [tuple(zip(keys, (str(item) for item in values)))
            for values in itertools.product(*(value for _, value in varied))]


def row_lines(run, names, corners=CORNERS):
    """Table lines of rows at the given corners, one for each setting of a varied parameter."""
    lines = []
    for name in names:
        spec = run.row(name)
        status = run.status(name)
        judged = set(run.row_corners(name))
        for setting in combinations(spec):
            label = spec.get("about", name) + "".join(f", {key} {value}" for key, value in setting)
            cells = []
            for corner in corners:
                figures = run.row_figures(name, corner, setting)
                if corner in judged and not figures and not status.pending:
                    words = "".join(f" {key}={value}" for key, value in setting)
                    raise DatasheetError(f"{run.path / VALUES}: no figure of row {name} at {corner}{words}")
                cells.append(cell_text(figures))
            lines.append([label, status.limit, *cells, row_netlist(run, name), status.text])
    return lines


def unmet(run, names):
    return [name for name in names if not run.status(name).text.startswith("met")]


def misses_sentence(run, names, lead="Not every row is met.", done="Every row is met."):
    misses = unmet(run, names)
    return f"{lead} {summary(run, misses)}" if misses else done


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


def source(inputs, bench, corners):
    """Name the run folders that a plot or a figure comes from."""
    places, kinds = [], set()
    for corner in corners:
        folders = inputs.folders[(bench, corner)]
        kinds.update(folder_netlist(folder, inputs.macro.config.cells) for folder in folders)
        place = condition(re.sub(r"_sample_\d+$", "", folders[0].name), corner)
        places.append(place if len(folders) == 1 else f"{place} with {len(folders)} seeds")
    return (f"bench {bench} of `signoff run signoff/gavcurveref.toml` at {listing(places)}, on the "
            f"{' and '.join(sorted(kinds))} netlist, run folders {inputs.macro.bench_path(bench)}")


def first_bench(inputs, prefix):
    benches = {bench for bench, _ in inputs.folders if bench.startswith(prefix)}
    if len(benches) != 1:
        raise DatasheetError(f"{len(benches)} benches found for {prefix}")
    return benches.pop()


def decade_points(curve):
    low, high = math.ceil(math.log10(curve.x[0])), math.floor(math.log10(curve.x[-1]))
    points = [10.0 ** k for k in range(low, high + 1)]
    if not points:
        raise DatasheetError(f"{curve.label}: the sweep spans no whole decade")
    return points


def at_frequency(curve, frequency):
    return float(10 ** np.interp(math.log10(frequency), np.log10(curve.x), np.log10(curve.y)))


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
    for corner, curve in inputs.parts["vref"].items():
        colour = CORNER_COLOURS[corner]
        left.plot(curve.x, curve.y, color=colour, label=corner)
        nominal = np.interp(27, curve.x, curve.y)
        right.plot(curve.x, (curve.y - nominal) * 1e3, color=colour, label=f"{corner}, extracted")
        model = inputs.parts["model"][corner]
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
    for corner, curve in inputs.parts["wake"].items():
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
    plot_spectrum(plt, inputs.parts["psrr"], path, "PSRR (dB)", log_y=False)


def plot_noise(plt, inputs, path):
    plot_spectrum(plt, inputs.parts["noise"], path, "Output noise (nV/sqrt(Hz))", scale=1e9)


def plot_zout(plt, inputs, path):
    plot_spectrum(plt, inputs.parts["zout"], path, "|Zout| of VREF (ohm)")


def plot_trim_codes(plt, inputs, path):
    figure, axis = plt.subplots(figsize=(4.8, 3.0))
    for corner, curve in inputs.parts["trim_codes"].items():
        axis.plot(curve.x, curve.y, color=CORNER_COLOURS[corner], marker=".", markersize=4, label=curve.label)
    axis.axhline(inputs.parts["trim_design"]["target"], color="black", linestyle="--", linewidth=0.6,
                 label="trim target")
    axis.set_xticks(range(0, CODES, 3))
    axis.set_xlabel("Trim code")
    axis.set_ylabel("VREF at 27 C (V)")
    axis.legend(loc="upper left")
    save(plt, figure, path)


PLOTS = {"vref_temp": plot_vref, "wake": plot_wake, "psrr": plot_psrr, "noise": plot_noise, "zout": plot_zout,
         "trim_codes": plot_trim_codes}


# Template values

def values_design(inputs):
    macro, parts = inputs.macro, inputs.parts
    vref = {corner: macro.figure("vref_27c", corner).value for corner in CORNERS}
    wakes = [macro.figure("wake_time", corner) for corner in CORNERS]
    step = macro.figure("trim_step_smallest", "typical")
    return {
        "signoff_runs": listing(str(RUNS / name) for name in ("gavcurveref", "blocks", *DRAWN)),
        "signoff_commit": inputs.signoff_commit,
        "runs_origin": inputs.runs_origin,
        "model_runs": listing(str(MODELS / corner) for corner in CORNERS),
        "model_commit": inputs.model_commit,
        "vref_typical": show(vref["typical"], "V"),
        "vref_low": show(min(vref.values()), "V"),
        "vref_high": show(max(vref.values()), "V"),
        "tc_typical": f"{macro.figure('tc_box', 'typical').value:.2f} ppm/C",
        "trim_step_typical": show(step.value, step.unit),
        "wake_low": f"{min(wake.value for wake in wakes):.1f} us",
        "wake_high": f"{max(wake.value for wake in wakes):.1f} us",
        "diagram": parts["readme"]["diagram"],
        "ports_table": parts["readme"]["ports"],
    }


def values_conditions(inputs):
    rows = []
    for corner in inputs.limits.corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        vddd = corner.get("params", {}).get("vddd", "")
        rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']} V", f"{vddd} V",
                     f"{corner['temp']} C", passives])
    return {"corners_table": markdown_table(["Corner", "Process", "VDDA", "VDDD", "Temperature",
                                             "Passives and bipolars"], rows)}


def values_results(inputs):
    macro, blocks = inputs.macro, inputs.blocks
    block_names = [name for name in blocks.config.rows
                   if name not in CROSSING_ROWS and not name.startswith(STRESS_PREFIX)
                   and set(blocks.row_corners(name)) & set(CORNERS)]
    cells, cell_rows = [], []
    for cell, run in inputs.cells.items():
        path = run.path / REPORT
        cells.append([cell, show(report_figure(path, run.report, f"{cell}.area_um2"), "um2"),
                      show(report_figure(path, run.report, f"{cell}.wiring_fF"), "fF"),
                      report_check(path, run.report, "drc"), report_check(path, run.report, "lvs")])
        cell_rows += row_lines(run, list(run.config.rows))
    schematic = [cell for cell in macro.config.cells if cell not in DRAWN]
    return {
        "macro_run": str(macro.path),
        "macro_verdict": macro.verdict_line(),
        "schematic_blocks": listing(schematic),
        "macro_table": markdown_table(RESULT_HEADER, row_lines(macro, list(macro.config.rows))),
        "macro_misses": misses_sentence(macro, list(macro.config.rows)),
        "blocks_run": str(blocks.path),
        "blocks_verdict": blocks.verdict_line(),
        "blocks_table": markdown_table(RESULT_HEADER, row_lines(blocks, block_names)),
        "core_run": str(inputs.cells["gcr_core"].path),
        "squarer_run": str(inputs.cells["gcr_squarer"].path),
        "core_verdict": inputs.cells["gcr_core"].verdict_line(),
        "squarer_verdict": inputs.cells["gcr_squarer"].verdict_line(),
        "cells_table": markdown_table(["Cell", "Area", "Wiring capacitance", "DRC", "LVS"], cells),
        "cell_rows_table": markdown_table(RESULT_HEADER, cell_rows),
    }


def values_temperature(inputs, images):
    macro, blocks, models = inputs.macro, inputs.blocks, inputs.parts["model"]
    errors = [[corner, show(float(np.max(np.abs(models[corner].extra["error_mv"]))), "mV"),
               f"{models[corner].x[0]:g} to {models[corner].x[-1]:g} C, {len(models[corner].x)} points"]
              for corner in CORNERS]
    agreement = macro.figure("model_agreement", "slow")
    agreement_status = macro.status("model_agreement")
    crossing_rows = []
    by_name = {corner["name"]: corner for corner in blocks.config.corners}
    for name in blocks.row_corners("crossing_tc_box"):
        corner = by_name.get(name, {})
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "hbt") if key in corner) or "typical"
        crossing_rows.append([name, corner.get("process", ""), f"{corner.get('vdd', '')} V", passives,
                              *(show(blocks.figure(row, name).value, blocks.figure(row, name).unit)
                                for row in CROSSING_ROWS)])
    return {
        "vref_temp_image": images["vref_temp"],
        "vref_temp_source": source(inputs, "vref_temp", CORNERS),
        "model_paths": listing(str(models[corner].extra["path"]) for corner in CORNERS),
        "agreement": show(agreement.value, agreement.unit),
        "agreement_limit": agreement_status.limit,
        "agreement_status": agreement_status.text,
        "model_errors_table": markdown_table(["Corner", "Largest error", "Points"], errors),
        "crossing_folders": listing(str(blocks.bench_path(bench)) for bench in ("vref_temp", "power_up")),
        "crossing_status": summary(blocks, CROSSING_ROWS),
        "crossing_table": markdown_table(["Corner", "Process", "VDDA", "Passives and bipolars", "VREF at 27 C",
                                          "Box TC", "VREF after power-up"], crossing_rows),
    }


def values_psrr(inputs, images):
    macro = inputs.macro
    low = macro.figure("psrr_100hz", "typical")
    high = macro.figure("psrr_100khz", "typical")
    return {
        "psrr_low": show(low.value, low.unit),
        "psrr_high": show(high.value, high.unit),
        "psrr_table": markdown_table(RESULT_HEADER, row_lines(macro, ["psrr_100hz", "psrr_100khz"])),
        "psrr_image": images["psrr"],
        "psrr_source": source(inputs, "psrr", CORNERS),
    }


def values_zout(inputs, images):
    macro, zout = inputs.macro, inputs.parts["zout"]
    corners = list(zout)
    first = zout[corners[0]]
    points = decade_points(first)
    table = [[show_si(frequency, "Hz"), *(show_si(at_frequency(zout[corner], frequency), "ohm") for corner in corners)]
             for frequency in points]
    low = min(at_frequency(zout[corner], points[0]) for corner in corners)
    high = max(at_frequency(zout[corner], points[0]) for corner in corners)

    # Work the charge example from the DC resistance and the typical VREF
    resistance = {corner: macro.figure("zout_dc", corner).value * 1e3 for corner in macro.row_corners("zout_dc")}
    highest = max(resistance, key=resistance.get)
    vref = macro.figure("vref_27c", "typical").value
    capacitance, rate = EXAMPLE_LOAD
    current = capacitance * vref * rate
    drop = current * resistance["typical"]
    return {
        "zout_first_frequency": show_si(points[0], "Hz"),
        "zout_low": show_si(low, "ohm"),
        "zout_high": show_si(high, "ohm"),
        "zout_table": markdown_table(RESULT_HEADER, row_lines(macro, first.extra["rows"])),
        "zout_frequency_table": markdown_table(["Frequency", *corners], table),
        "zout_image": images["zout"],
        "zout_source": source(inputs, first_bench(inputs, "zout"), corners),
        "zout_dc_typical": show_si(resistance["typical"], "ohm"),
        "zout_dc_highest": show_si(resistance[highest], "ohm"),
        "zout_dc_highest_corner": highest,
        "zout_tau": show_si(high * 2e-12, "s"),
        "example_capacitance": show_si(capacitance, "F"),
        "example_rate": show_si(rate, "Hz"),
        "example_current": show_si(current, "A"),
        "example_drop": show_si(drop, "V"),
        "example_share": f"{drop / vref * 100:.2f}%",
    }


def values_noise(inputs, images):
    macro = inputs.macro
    return {
        "noise_table": markdown_table(RESULT_HEADER, row_lines(macro, NOISE_ROWS)),
        "noise_image": images["noise"],
        "noise_source": source(inputs, first_bench(inputs, "noise"), list(inputs.parts["noise"])),
    }


def values_mismatch(inputs):
    macro, seeds = inputs.macro, inputs.parts["seeds"]
    comment, header, rows = inputs.parts["yield"]
    vref = np.array([seed["vref_v"] for seed in seeds])
    return {
        "mismatch_table": markdown_table(RESULT_HEADER, row_lines(macro, ["mismatch_landing", "mismatch_sigma"])),
        "seeds_landed": str(sum(seed["landed"] == 1 for seed in seeds)),
        "seeds_count": str(len(seeds)),
        "seeds_low": f"{vref.min():.4f} V",
        "seeds_high": f"{vref.max():.4f} V",
        "seeds_mean": f"{vref.mean():.4f} V",
        "seeds_sigma": f"{vref.std(ddof=1) * 1e3:.2f} mV",
        "mismatch_source": source(inputs, first_bench(inputs, "mismatch"), ["slow"]),
        "yield_comment": comment,
        "yield_table": markdown_table(header, rows),
    }


def values_trim(inputs, images):
    macro, parts = inputs.macro, inputs.parts
    codes, design = parts["trim_codes"], parts["trim_design"]
    code_rows = [[str(code), *(show(float(codes[corner].y[code]), "V") for corner in CORNERS)]
                 for code in range(CODES)]
    code_rows[UNTRIMMED_CODE][0] += ", untrimmed"
    tc = parts["trim_temp"]
    tc_rows = [[str(code), f"{tc[f'tc_code{code}_ppm']:.4f} ppm/C"] for code in (0, UNTRIMMED_CODE, CODES - 1)]

    # Summarise the CI trim search over every corner
    errors = macro.row_figures("trim_search_error")
    sigma = macro.row_figures("trim_sigma_27c")
    search = []
    if errors:
        values = [figure.value for figure in errors]
        corners = listing(sorted({figure.corner for figure in errors}, key=CORNERS.index))
        search.append(f"The {len(values)} trimmed samples of {corners} lie between {min(values):.3f} and "
                      f"{max(values):.3f}% of the target.")
    if sigma:
        search.append(f"Before the trim, the {sigma[0].count} samples at typical have a sigma of "
                      f"{show(sigma[0].value, sigma[0].unit)}.")
    if search:
        search.append(f"Both come from bench trim_search of `signoff run signoff/gavcurveref.toml`, run folders "
                      f"{macro.bench_path('trim_search')}.")
    comment, header, rows = parts["trim_summary"]
    return {
        "trim_codes_source": source(inputs, "trim_codes", CORNERS),
        "trim_codes_table": markdown_table(["Code", "Typical", "Slow", "Fast"], code_rows),
        "trim_codes_image": images["trim_codes"],
        "trim_target": show(design["target"], "V"),
        "design_step": f"{design['share'] * 100:.4g}%",
        "trim_rows_table": markdown_table(RESULT_HEADER, row_lines(macro, TRIM_ROWS)),
        "trim_temp_source": source(inputs, "trim_temp", ["typical"]),
        "trim_tc_table": markdown_table(["Code", "Box TC"], tc_rows),
        "trim_search_table": markdown_table(RESULT_HEADER, row_lines(macro, SEARCH_ROWS)),
        "trim_search_summary": " ".join(search),
        "trim_summary_comment": comment,
        "trim_summary_table": markdown_table(header, rows),
    }


def values_trimctl(inputs):
    macro = inputs.macro
    lines = row_lines(macro, TRIMCTL_ROWS, corners=["typical"])
    table = markdown_table(["Row", "Limit", "Figure", "Run on", "Status"], lines)
    if inputs.parts["routed"]:
        picture = (f"![gcr_trimctl routed](img/{ROUTED_PICTURE.name})\n\nThe picture of the routed block is the one "
                   f"committed beside the flow, and its generator names the run that made it.")
    else:
        picture = "The picture of the routed block comes with the flow, whose rows are pending."
    return {"trimctl_table": table, "trimctl_picture": picture}


def values_trim_step(inputs):
    macro, found = inputs.macro, inputs.parts["trim_step"]
    rows = trim_step_rows(macro)
    if not rows:
        reason = pending_reason(macro.pending, TRIM_STEP, f"{macro.config.name}:spec:{TRIM_STEP}*")
        table = markdown_table(["Bench", "Status"], [[TRIM_STEP, f"pending ({first_clause(reason)})"]])
        return {"trim_step_results": table}
    parts = [markdown_table(RESULT_HEADER, row_lines(macro, rows))]
    if found:
        codes = inputs.parts["trim_codes"]
        lines = []
        for corner, figures in found.items():
            sweep = codes[corner].y
            lines.append([corner, show(figures["vref_code15_v"], "V"), show(float(sweep[15]), "V"),
                          f"{(figures['vref_code15_v'] - sweep[15]) * 1e3:+.3f} mV",
                          show(figures["vref_code0_v"], "V"), show(float(sweep[0]), "V"),
                          f"{(figures['vref_code0_v'] - sweep[0]) * 1e3:+.3f} mV"])
        parts.append(markdown_table(["Corner", "Code 15 loaded", "Code 15 swept", "Difference", "Code 0 loaded",
                                     "Code 0 swept", "Difference"], lines))
        parts.append(f"The loaded codes are from bench {TRIM_STEP} of `signoff run signoff/gavcurveref.toml`, run "
                     f"folders {macro.bench_path(TRIM_STEP)}, and the swept codes from the trim_codes runs above.")
    return {"trim_step_results": "\n\n".join(parts)}


def values_power(inputs, images):
    macro, wake = inputs.macro, inputs.parts["wake"]
    wakes = {corner: macro.figure("wake_time", corner).value for corner in CORNERS}
    idd = macro.figure("supply_current", "typical")
    ipd = macro.figure("powerdown_current", "fast")
    counts = sorted({curve.extra["count"] for curve in wake.values()})
    return {
        "wake_slowest": max(wakes, key=wakes.get),
        "supply_current": show(idd.value, idd.unit),
        "powerdown_current": show(ipd.value, ipd.unit),
        "power_table": markdown_table(RESULT_HEADER, row_lines(macro, ["wake_time", "supply_current",
                                                                       "powerdown_current", "function"])),
        "wake_image": images["wake"],
        "wake_releases": " or ".join(str(count) for count in counts),
        "wake_source": source(inputs, "wake", CORNERS),
    }


def values_ratings(inputs):
    blocks = inputs.blocks
    names = [name for name in blocks.config.rows if name.startswith(STRESS_PREFIX)]
    if not names:
        raise DatasheetError(f"{blocks.config.path}: no stress rows")
    corners = sorted({corner for name in names for corner in blocks.row_corners(name)})
    return {
        "stress_folders": str(blocks.bench_path(bench_of(blocks.row(names[0])))),
        "stress_netlist": row_netlist(blocks, names[0]),
        "stress_corners": listing(corners),
        "stress_table": markdown_table(["Row", "Limit", *corners, "Netlist", "Status"],
                                       row_lines(blocks, names, corners)),
        "stress_misses": misses_sentence(blocks, names, "Not every stress row is met, so the ratings above are not "
                                         "yet shown to hold.", "Every stress row is met."),
    }


# Main

def fill(template, values):
    """Fill the template, refusing a placeholder without a value and a value without a placeholder."""
    names = set(template.get_identifiers())
    if not template.is_valid():
        raise DatasheetError(f"{TEMPLATE}: a '$' that starts no placeholder (write '$$' for a dollar sign)")
    missing, unused = sorted(names - set(values)), sorted(set(values) - names)
    if missing or unused:
        raise DatasheetError(f"{TEMPLATE}: placeholders without a value ({', '.join(missing) or 'none'}) and "
                             f"values without a placeholder ({', '.join(unused) or 'none'})")
    return template.substitute(values)


def write(inputs):
    template = string.Template(read_text(TEMPLATE, "datasheet template"))
    images = {name: f"img/datasheet_{name}.png" for name in PLOTS}

    # Fill every table before any file is written
    values = {}
    for part in (values_design(inputs), values_conditions(inputs), values_results(inputs),
                 values_temperature(inputs, images), values_psrr(inputs, images), values_zout(inputs, images),
                 values_noise(inputs, images), values_mismatch(inputs), values_trim(inputs, images),
                 values_trimctl(inputs), values_trim_step(inputs), values_power(inputs, images),
                 values_ratings(inputs)):
        values.update(part)
    text = fill(template, values)

    # Draw the plots, then write the datasheet
    IMAGES.mkdir(parents=True, exist_ok=True)
    plt = pyplot()
    for name, plot in PLOTS.items():
        plot(plt, inputs, OUTPUT.parent / images[name])
    OUTPUT.write_text(text)
    print(f"datasheet: wrote {OUTPUT} from the sign-off runs of commit {inputs.signoff_commit} and the model runs "
          f"of commit {inputs.model_commit}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.datasheet",
                                     description="Write doc/datasheet.md from the last sign-off runs in build/signoff "
                                                 "and the model runs in build/model. Run it from the project root.")
    parser.add_argument("--runs-commit", metavar="REVISION",
                        help="the sign-off runs were made in another checkout of this commit, such as CI's clone")
    args = parser.parse_args(argv)
    if not Path("signoff").is_dir() or not TEMPLATE.is_file():
        print("datasheet: cannot be written: run it from the project root, which holds signoff/", file=sys.stderr)
        return 1

    # Read every input before anything is written
    try:
        inputs = gather(args.runs_commit)
        print("datasheet: every input read", file=sys.stderr)
        write(inputs)
    except DatasheetError as error:
        print(f"datasheet: cannot be written: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
