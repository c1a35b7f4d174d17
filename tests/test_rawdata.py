"""Raw file reader tests"""

import struct

import numpy as np
import pytest

from gavcurveref import MeasurementError
from gavcurveref.rawdata import read_raw


def data_start(blob, marker=b"Binary:\n"):
    return blob.index(marker) + len(marker)


def write_copy(tmp_path, source, name, transform):
    path = tmp_path / name
    path.write_bytes(transform(source.read_bytes()))
    return path


# Whole files

@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_transient_reads_in_both_formats(formats_folder, kind):
    record = read_raw(formats_folder / f"tran_{kind}.raw", "tran", ["v(vref)", "i(vsup)"], scale="time")
    assert record.scale_name == "time"
    assert record.scale[0] == 0 and record.scale[-1] == pytest.approx(5e-6)
    assert np.all(np.diff(record.scale) > 0)

    # Check the charge phase against the RC response
    time, vref = record.scale, record["v(vref)"]
    late = (time > 1.0e-6) & (time < 2.5e-6)
    expected = 1.65 * (1 - np.exp(-(time[late] - 0.505e-6) / 0.5e-6))
    assert vref[late] == pytest.approx(expected, abs=1e-3)
    assert record["i(vsup)"][late] == pytest.approx(-(3.3 - vref[late]) / 1e3, rel=1e-6)


def test_binary_and_ascii_agree(formats_folder):
    binary = read_raw(formats_folder / "tran_binary.raw", "tran", ["v(vref)"])
    ascii_ = read_raw(formats_folder / "tran_ascii.raw", "tran", ["v(vref)"])
    assert binary.scale == pytest.approx(ascii_.scale, rel=1e-12)
    assert binary["v(vref)"] == pytest.approx(ascii_["v(vref)"], rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_ac_is_complex(formats_folder, kind):
    record = read_raw(formats_folder / f"ac_{kind}.raw", "ac", ["v(vref)", "v(vdda)"], scale="frequency")
    freq = record.scale
    assert freq.dtype == float and freq[0] == pytest.approx(1) and freq[-1] == pytest.approx(1e6)
    assert np.iscomplexobj(record["v(vref)"])
    expected = 1 / (2 + 2j * np.pi * freq * 1e3 * 1e-9)
    assert record["v(vref)"] == pytest.approx(expected, rel=1e-6)
    assert record["v(vdda)"] == pytest.approx(np.ones_like(freq), rel=1e-12)


def test_operating_point(formats_folder):
    record = read_raw(formats_folder / "op.raw", "op", ["v(vref)"])
    assert record.scale is None
    assert record.value("v(vref)") == pytest.approx(1.65, rel=1e-9)


def test_names_match_without_case(formats_folder):
    record = read_raw(formats_folder / "tran_binary.raw", "TRAN".lower(), ["V(VREF)", "I(Vsup)"], scale="TIME")
    assert record["v(vref)"] is record["V(VREF)"]


def test_let_vectors_by_plain_name(formats_folder):
    # ngspice writes a copied voltage as v(copy) and a computed one as double
    record = read_raw(formats_folder / "let_binary.raw", "ac", ["copy", "double"])
    assert np.abs(record["copy"][0]) == pytest.approx(0.5, rel=1e-3)
    assert record["double"] == pytest.approx(2 * record["copy"], rel=1e-12)


# Wrong requests

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match=r"nothing\.raw: raw file is missing"):
        read_raw(tmp_path / "nothing.raw", "tran", ["v(vref)"])


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasurementError, match=r"empty\.raw: raw file is empty"):
        read_raw(path, "tran", ["v(vref)"])


def test_missing_vector(formats_folder):
    with pytest.raises(MeasurementError, match=r"tran_binary\.raw: vector v\(vout\) is missing"):
        read_raw(formats_folder / "tran_binary.raw", "tran", ["v(vout)"])


def test_wrong_analysis(formats_folder):
    with pytest.raises(MeasurementError, match="no ac analysis plot"):
        read_raw(formats_folder / "tran_binary.raw", "ac", ["v(vref)"])


def test_wrong_scale(formats_folder):
    with pytest.raises(MeasurementError, match="scale is time where temp-sweep was expected"):
        read_raw(formats_folder / "tran_binary.raw", "tran", ["v(vref)"], scale="temp-sweep")


# Truncated files

def test_binary_cut_mid_record(formats_folder, tmp_path):
    source = formats_folder / "tran_binary.raw"
    blob = source.read_bytes()
    path = write_copy(tmp_path, source, "cut.raw", lambda b: b[:data_start(b) + 100 * 24 + 11])
    assert len(path.read_bytes()) < len(blob)
    with pytest.raises(MeasurementError, match=r"cut\.raw: truncated.* 100 whole points and is cut mid-record"):
        read_raw(path, "tran", ["v(vref)"])


def test_binary_cut_between_records(formats_folder, tmp_path):
    path = write_copy(tmp_path, formats_folder / "tran_binary.raw", "cut.raw", lambda b: b[:data_start(b) + 100 * 24])
    with pytest.raises(MeasurementError, match=r"truncated, the header says 524 points but the file holds 100 whole"):
        read_raw(path, "tran", ["v(vref)"])


def test_binary_cut_in_header(formats_folder, tmp_path):
    path = write_copy(tmp_path, formats_folder / "tran_binary.raw", "cut.raw", lambda b: b[:data_start(b) - 20])
    with pytest.raises(MeasurementError, match=r"cut\.raw: header is cut short"):
        read_raw(path, "tran", ["v(vref)"])


def test_ascii_cut_mid_number(formats_folder, tmp_path):
    # spicelib reads this file without complaint and takes the shortened number
    path = write_copy(tmp_path, formats_folder / "tran_ascii.raw", "cut.raw", lambda b: b.rstrip()[:-6])
    with pytest.raises(MeasurementError, match=r"cut\.raw: truncated, the last value line"):
        read_raw(path, "tran", ["v(vref)"])


def test_ascii_cut_between_records(formats_folder, tmp_path):
    def cut(blob):
        return blob[:blob.index(b"\n 300\t") + 1]
    path = write_copy(tmp_path, formats_folder / "tran_ascii.raw", "cut.raw", cut)
    with pytest.raises(MeasurementError, match=r"header says 524 points but the file holds 300 whole points"):
        read_raw(path, "tran", ["v(vref)"])


def test_second_plot_cut_in_header(formats_folder, tmp_path):
    # spicelib drops the cut plot quietly and returns the first one alone
    first = (formats_folder / "tran_binary.raw").read_bytes()
    second = (formats_folder / "ac_binary.raw").read_bytes()
    path = tmp_path / "two.raw"
    path.write_bytes(first + second[:120])
    with pytest.raises(MeasurementError, match=r"two\.raw: header is cut short"):
        read_raw(path, "tran", ["v(vref)"])


def test_run_killed_before_point_count(formats_folder, tmp_path):
    # ngspice -r leaves the count at zero until the run ends
    def kill(blob):
        return blob.replace(b"No. Points: 524", b"No. Points: 0  ")[:data_start(blob) + 50 * 24]
    path = write_copy(tmp_path, formats_folder / "tran_binary.raw", "killed.raw", kill)
    with pytest.raises(MeasurementError, match=r"killed\.raw: plot 'Transient Analysis' holds no points"):
        read_raw(path, "tran", ["v(vref)"])


def test_header_promises_more_points(formats_folder, tmp_path):
    def grow(blob):
        return blob.replace(b"No. Points: 524", b"No. Points: 525")
    path = write_copy(tmp_path, formats_folder / "tran_binary.raw", "long.raw", grow)
    with pytest.raises(MeasurementError, match="says 525 points but the file holds 524 whole points"):
        read_raw(path, "tran", ["v(vref)"])


def test_stray_bytes_after_data(formats_folder, tmp_path):
    path = write_copy(tmp_path, formats_folder / "tran_binary.raw", "stray.raw", lambda b: b + b"\x01" * 40)
    with pytest.raises(MeasurementError, match="40 stray bytes"):
        read_raw(path, "tran", ["v(vref)"])


# Garbled files

@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 524", b"No. Points: 5x4", "'no. points' is '5x4'"),
    (b"No. Points: 524", b"Nr. Points: 524", "no no. points line"),
    (b"Binary:", b"Binaru:", "bad variable line 'Binaru:'"),
    (b"No. Variables: 3", b"No. Variables: 4", "3 variables listed where it says 4"),
    (b"\t1\tv(vref)\tvoltage", b"\t2\tv(vref)\tvoltage", "numbered 2"),
    (b"Flags: real", b"Flags: fuzzy", "neither real nor complex"),
    (b"Title:", b"Tittle:", "does not begin with 'Title:'"),
])
def test_garbled_header(formats_folder, tmp_path, old, new, message):
    def garble(blob):
        assert old in blob
        return blob.replace(old, new, 1)
    path = write_copy(tmp_path, formats_folder / "tran_binary.raw", "garbled.raw", garble)
    with pytest.raises(MeasurementError, match=r"garbled\.raw: garbled header") as caught:
        read_raw(path, "tran", ["v(vref)"])
    assert message in str(caught.value)


def test_binary_noise(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(np.random.default_rng(3).integers(0, 256, 4000, dtype=np.uint8).tobytes())
    with pytest.raises(MeasurementError, match=r"noise\.raw: garbled header"):
        read_raw(path, "tran", ["v(vref)"])


def test_garbled_ascii_value(formats_folder, tmp_path):
    def garble(blob):
        start = blob.index(b"\n 200\t") + 6
        return blob[:start] + b"1.0e-0x" + blob[start + 7:]
    path = write_copy(tmp_path, formats_folder / "tran_ascii.raw", "garbled.raw", garble)
    with pytest.raises(MeasurementError, match="garbled data at point 200"):
        read_raw(path, "tran", ["v(vref)"])


# Bad values

def test_nan_value(formats_folder, tmp_path):
    def poison(blob):
        start = data_start(blob) + 200 * 24 + 8
        return blob[:start] + struct.pack("<d", float("nan")) + blob[start + 8:]
    path = write_copy(tmp_path, formats_folder / "tran_binary.raw", "nan.raw", poison)
    with pytest.raises(MeasurementError, match=r"nan\.raw: vector v\(vref\) holds 1 NaN or infinite values, first at "
                                               r"point 200"):
        read_raw(path, "tran", ["v(vref)"])


def test_nan_in_ascii(formats_folder, tmp_path):
    def poison(blob):
        start = blob.index(b"\n 10\t") + 1
        line_end = blob.index(b"\n", start)
        value_end = blob.index(b"\n", line_end + 1)
        return blob[:line_end + 1] + b"\tnan" + blob[value_end:]
    path = write_copy(tmp_path, formats_folder / "tran_ascii.raw", "nan.raw", poison)
    with pytest.raises(MeasurementError, match="NaN"):
        read_raw(path, "tran", ["v(vref)"])
