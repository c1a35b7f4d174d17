"""ngspice raw files"""

import logging
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

from gavcurveref import MeasurementError

# spicelib logs its own complaints, and the checks below give the reason instead
logging.getLogger("spicelib").addHandler(logging.NullHandler())

PLOT_NAMES = {
    "op": "operating point",
    "dc": "dc transfer characteristic",
    "ac": "ac analysis",
    "tran": "transient analysis",
    "noise": "noise spectral density curves",
}

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


@dataclass
class PlotHeader:
    name: str
    complex_data: bool
    points: int
    variables: list[str]
    binary: bool


@dataclass
class RawRecord:
    path: Path
    analysis: str
    scale_name: str | None
    scale: np.ndarray | None
    vectors: dict[str, np.ndarray] = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise MeasurementError(f"{self.path}: vector {name} was not read")
        return self.vectors[key]

    def value(self, name):
        wave = self[name]
        if len(wave) != 1:
            raise MeasurementError(f"{self.path}: {name} holds {len(wave)} points where one was expected")
        return wave[0]


def read_raw(path, analysis, names, scale=None):
    """Read the named vectors of one analysis from an ngspice raw file."""
    path = Path(path)
    if analysis not in PLOT_NAMES:
        raise MeasurementError(f"{path}: unknown analysis {analysis}")
    if not path.is_file():
        raise MeasurementError(f"{path}: raw file is missing")
    blob = path.read_bytes()
    if not blob.strip():
        raise MeasurementError(f"{path}: raw file is empty")

    # Check the structure before spicelib sees it
    headers = scan_plots(path, blob)
    index = pick_plot(path, headers, analysis)
    header = headers[index]

    # Read the data through spicelib
    try:
        raw = RawRead(path, "*", dialect="ngspice", verbose=False)
        plots = raw.plots
    except Exception as error:
        raise MeasurementError(f"{path}: spicelib could not read it ({type(error).__name__}: {error})") from error
    if len(plots) != len(headers):
        raise MeasurementError(f"{path}: spicelib found {len(plots)} plots where the file holds {len(headers)}")
    plot = plots[index]
    if plot.nPoints != header.points:
        raise MeasurementError(f"{path}: spicelib read {plot.nPoints} points where the header says {header.points}")

    # Find each vector without regard to case
    by_name = {}
    for position, trace_name in enumerate(header.variables):
        key = trace_name.lower()
        if key in by_name:
            raise MeasurementError(f"{path}: vector {trace_name} appears twice")
        by_name[key] = position

    record = RawRecord(path, analysis, None, None)
    if analysis != "op":
        record.scale_name = header.variables[0].lower()
        if scale is not None and record.scale_name != scale.lower():
            raise MeasurementError(f"{path}: scale is {header.variables[0]} where {scale} was expected")
        record.scale = fetch(path, plot, header.variables[0], header.points, real=True)

    for name in names:
        key = name.lower()
        position = locate(path, by_name, key)
        if position is None:
            found = ", ".join(header.variables)
            raise MeasurementError(f"{path}: vector {name} is missing (the file holds {found})")
        real = not header.complex_data
        record.vectors[key] = fetch(path, plot, header.variables[position], header.points, real=real)
    return record


def locate(path, by_name, key):
    if key in by_name:
        return by_name[key]

    # Accept a vector made by let, which ngspice writes as v(name) or i(name) after its type
    if "(" in key:
        return None
    typed = [by_name[f"{kind}({key})"] for kind in "vi" if f"{kind}({key})" in by_name]
    if len(typed) > 1:
        raise MeasurementError(f"{path}: both v({key}) and i({key}) are present, so {key} is unclear")
    return typed[0] if typed else None


def fetch(path, plot, name, points, real):
    try:
        wave = np.array(plot.get_wave(name))
    except Exception as error:
        raise MeasurementError(f"{path}: vector {name} could not be read ({error})") from error
    if len(wave) != points:
        raise MeasurementError(f"{path}: vector {name} holds {len(wave)} points where the header says {points}")
    if len(wave) == 0:
        raise MeasurementError(f"{path}: vector {name} is empty")
    bad = np.flatnonzero(~np.isfinite(wave))
    if len(bad):
        raise MeasurementError(f"{path}: vector {name} holds {len(bad)} NaN or infinite values, first at point {bad[0]}")
    if real and np.iscomplexobj(wave):
        if np.any(wave.imag != 0):
            raise MeasurementError(f"{path}: vector {name} is complex where a real one was expected")
        wave = wave.real
    return wave.astype(complex if np.iscomplexobj(wave) else float)


def pick_plot(path, headers, analysis):
    wanted = PLOT_NAMES[analysis]
    matches = [i for i, header in enumerate(headers) if header.name.lower().startswith(wanted)]
    if not matches:
        found = ", ".join(header.name for header in headers)
        raise MeasurementError(f"{path}: no {wanted} plot (the file holds {found})")
    if len(matches) > 1:
        raise MeasurementError(f"{path}: {len(matches)} {wanted} plots, so the one to judge is unclear")
    return matches[0]


def scan_plots(path, blob):
    """Walk the headers and data of every plot and check their sizes."""
    headers = []
    offset = 0
    while blob[offset:].strip():
        header, offset = scan_header(path, blob, offset)
        if header.points == 0:
            raise MeasurementError(f"{path}: plot '{header.name}' holds no points, "
                                   "so the run stopped before ngspice wrote its point count")
        if header.binary:
            offset = scan_binary(path, blob, offset, header)
        else:
            offset = scan_values(path, blob, offset, header)
        headers.append(header)
    return headers


def scan_header(path, blob, offset):
    fields = {}
    variables = []
    expected = None
    first = True
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise MeasurementError(f"{path}: header is cut short at byte {offset}, so the file is truncated")
        text = blob[offset:end]
        offset = end + 1

        # Expect a title first, which may hold any text of the deck
        if first:
            if not text.startswith(b"Title:"):
                raise MeasurementError(f"{path}: garbled header, it does not begin with 'Title:'")
            first = False
            continue

        try:
            line = text.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise MeasurementError(f"{path}: garbled header, line at byte {offset - len(text) - 1} is not text") from None

        # Stop at the data marker
        if line in ("Binary:", "Values:"):
            break

        # Collect the variable list
        if expected is not None:
            parts = line.split("\t")
            if len(parts) < 4 or parts[0] != "" or not parts[1].isdigit() or not parts[2]:
                raise MeasurementError(f"{path}: garbled header, bad variable line '{line}'")
            if int(parts[1]) != len(variables):
                raise MeasurementError(f"{path}: garbled header, variable {parts[2]} is numbered {parts[1]}")
            variables.append(parts[2])
            continue

        key, colon, value = line.partition(":")
        if not colon or not key or not key[0].isalpha():
            raise MeasurementError(f"{path}: garbled header, cannot parse '{line}'")
        key = key.strip().lower()
        if key == "variables":
            missing = [name for name in REQUIRED_KEYS if name not in fields]
            if missing:
                raise MeasurementError(f"{path}: garbled header, no {', '.join(missing)} line")
            expected = count(path, fields, "no. variables")
            continue
        fields[key] = value.strip()

    if expected is None:
        raise MeasurementError(f"{path}: garbled header, no 'Variables:' line")
    if len(variables) != expected:
        raise MeasurementError(f"{path}: garbled header, {len(variables)} variables listed where it says {expected}")
    flags = fields["flags"].lower().split()
    if "real" not in flags and "complex" not in flags:
        raise MeasurementError(f"{path}: garbled header, flags '{fields['flags']}' say neither real nor complex")
    header = PlotHeader(fields["plotname"], "complex" in flags, count(path, fields, "no. points"),
                        variables, line == "Binary:")
    return header, offset


def count(path, fields, key):
    text = fields[key]
    if not text.isdigit():
        raise MeasurementError(f"{path}: garbled header, '{key}' is '{text}'")
    return int(text)


def scan_binary(path, blob, offset, header):
    width = 16 if header.complex_data else 8
    record = width * len(header.variables)
    available = len(blob) - offset
    if available < header.points * record:
        whole, part = divmod(available, record)
        cut = f" and is cut mid-record after {part} bytes" if part else ""
        raise MeasurementError(f"{path}: truncated, the header says {header.points} points "
                               f"but the file holds {whole} whole points{cut}")
    offset += header.points * record

    # Allow only another plot after the data
    rest = blob[offset:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise MeasurementError(f"{path}: {len(rest)} stray bytes after the data of plot '{header.name}'")
    return offset


def scan_values(path, blob, offset, header):
    size = len(header.variables)
    lines = blob[offset:].split(b"\n")
    point = 0
    column = 0
    position = offset
    for number, raw_line in enumerate(lines):
        last = number == len(lines) - 1
        line = raw_line.decode("ascii", errors="replace").strip()
        if point == header.points:
            if line.startswith("Title:"):
                return position
            if line:
                raise MeasurementError(f"{path}: stray text '{line[:40]}' after the data of plot '{header.name}'")
            position += len(raw_line) + 1
            continue
        if not line:
            position += len(raw_line) + 1
            continue
        if last:
            raise MeasurementError(f"{path}: truncated, the last value line '{line}' has no end, "
                                   f"after {point} whole points of {header.points}")

        # Read the point number on the first column
        if column == 0:
            index, tab, line = line.partition("\t")
            if not tab or not index.isdigit() or int(index) != point:
                raise MeasurementError(f"{path}: garbled data, point {point} is numbered '{index}'")
        check_value(path, line.strip(), header, point)
        column += 1
        if column == size:
            column = 0
            point += 1
        position += len(raw_line) + 1

    if point < header.points:
        raise MeasurementError(f"{path}: truncated, the header says {header.points} points "
                               f"but the file holds {point} whole points")
    return len(blob)


def check_value(path, text, header, point):
    parts = text.split(",")
    if len(parts) != (2 if header.complex_data else 1):
        raise MeasurementError(f"{path}: garbled data at point {point}, '{text}'")
    for part in parts:
        try:
            float(part)
        except ValueError:
            raise MeasurementError(f"{path}: garbled data at point {point}, '{text}'") from None
