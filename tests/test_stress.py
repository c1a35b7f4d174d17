"""Device stress measurement"""

import os
import subprocess
import sys

import pytest

from gavcurveref import MeasurementError
from gavcurveref.stress import CASES, flatten, main, measure, parse_netlist, write_deck

RAIL = {"xdut.xpdshift.*": "level shifter stand-in"}
CORE_LINES = ("XM2 inner gate VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1\n"
              "XQ1 VREF base VSS VSS npn13G2 Nx=1\n")


@pytest.fixture(scope="module")
def stress_folder(tmp_path_factory):
    from conftest import run_ngspice
    return run_ngspice("stress.sp", tmp_path_factory.mktemp("stress"))


def test_known_waveforms(stress_folder):
    figures, report = measure(stress_folder, [stress_folder / "stress.sp"], rail=RAIL)
    print(report)
    assert figures["stress_devices"] == 3
    assert figures["stress_signal_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["stress_rail_max_v"] == pytest.approx(3.9, abs=1e-6)
    assert figures["npn_vce_max_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["npn_veb_max_v"] == pytest.approx(0.8, abs=1e-6)
    assert figures["npn_vcb_max_v"] == pytest.approx(2.0, abs=1e-6)


def test_report_names_the_worst_case(stress_folder):
    measure(stress_folder, [stress_folder / "stress.sp"], rail=RAIL)
    rows = {line.split()[0]: line.split() for line in (stress_folder / "stress_report.txt").read_text().splitlines()[1:]}
    assert rows["xdut.xcore.xm2"][2:] == ["1.500", "pdhigh", "1.500", "pdhigh", "3.000", "pdhigh"]
    assert rows["xdut.xpdshift.xm1"][2:4] == ["3.900", "slow"]


def test_worst_in_both_orders(stress_folder, tmp_path):
    text = (stress_folder / "stress.sp").read_text()
    assert CORE_LINES in text
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(text.replace(CORE_LINES, "".join(reversed(CORE_LINES.splitlines(keepends=True)))))
    forward, _ = measure(stress_folder, [stress_folder / "stress.sp"], rail=RAIL)
    backward, _ = measure(stress_folder, [swapped], rail=RAIL)
    assert forward == backward


def test_cases_in_both_orders(stress_folder):
    forward, _ = measure(stress_folder, [stress_folder / "stress.sp"], rail=RAIL, cases=CASES)
    backward, _ = measure(stress_folder, [stress_folder / "stress.sp"], rail=RAIL, cases=tuple(reversed(CASES)))
    assert forward == backward


def test_rail_device_counts_as_signal_when_not_listed(stress_folder):
    figures, _ = measure(stress_folder, [stress_folder / "stress.sp"], rail={}, rail_gates={})
    assert figures["stress_signal_max_v"] == pytest.approx(3.9, abs=1e-6)
    assert "stress_rail_max_v" not in figures


def test_switch_counts_as_rail_by_its_gate(stress_folder):
    with pytest.raises(MeasurementError, match="no signal-path MOS"):
        measure(stress_folder, [stress_folder / "stress.sp"], rail=RAIL, rail_gates={"xdut.gate": "enable stand-in"})


def test_missing_node_fails(stress_folder, tmp_path):
    from conftest import run_ngspice
    folder = run_ngspice("stress.sp", tmp_path, {"write stress_slow.raw": "write stress_slow.raw v(vdda) v(pd)"})
    with pytest.raises(MeasurementError, match="missing"):
        measure(folder, [folder / "stress.sp"], rail=RAIL)


def test_missing_raw_fails(stress_folder, tmp_path):
    (tmp_path / "stress_sequence.raw").write_bytes((stress_folder / "stress_sequence.raw").read_bytes())
    with pytest.raises(MeasurementError, match="raw file is missing"):
        measure(tmp_path, [stress_folder / "stress.sp"], rail=RAIL)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="netlist is missing"):
        parse_netlist([tmp_path / "none.spice"])


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt gavcurveref VDDA VDDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF\nXM1 a b c d sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(MeasurementError, match="no .ends"):
        parse_netlist([path])


def test_port_count_mismatch_fails(tmp_path):
    path = tmp_path / "ports.spice"
    path.write_text(".subckt gavcurveref VDDA VDDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF\nXM1 a b c sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(MeasurementError, match="3 terminals"):
        flatten(parse_netlist([path]))


def test_no_devices_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt gavcurveref VDDA VDDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 VREF\nR1 VDDA VSS 1k\n.ends\n")
    with pytest.raises(MeasurementError, match="holds no hv MOS"):
        flatten(parse_netlist([path]))


def project_cells(folder):
    """The project's eight leaf netlists in one file, as signoff hands them to the command."""
    from conftest import ROOT
    cells = sorted((ROOT / "build" / "netlist").glob("gcr_*.spice"))
    if len(cells) != 8:
        pytest.fail("build/netlist lacks the eight leaf netlists; run make netlist first")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in cells))
    return netlist


def test_project_deck_saves_before_every_run(tmp_path):
    netlist = project_cells(tmp_path)
    deck = write_deck(tmp_path, tmp_path / "header.spice", netlist).read_text().splitlines()
    runs = [i for i, line in enumerate(deck) if line.startswith("tran ")]
    assert len(runs) == len(CASES)
    for index in runs:
        assert deck[index - 1].startswith("save ")
    saved = " ".join(line for line in deck if line.startswith("save "))
    assert "v(vref)" in saved and "v(xdut.xblocks.na)" in saved


def test_project_deck_keeps_one_case(tmp_path):
    netlist = project_cells(tmp_path)
    for case in CASES:
        deck = write_deck(tmp_path, tmp_path / "header.spice", netlist, case).read_text().splitlines()
        writes = [line for line in deck if line.startswith("write ")]
        print(case, writes)
        assert writes == [f"write stress_{case}.raw"]
        assert len([line for line in deck if line.startswith("tran ")]) == 1
    slow = write_deck(tmp_path, tmp_path / "header.spice", netlist, "slow").read_text()
    assert "alterparam vdda_end = 10.1m" in slow and "alterparam pd_high = 1" not in slow
    pdhigh = write_deck(tmp_path, tmp_path / "header.spice", netlist, "pdhigh").read_text()
    assert "alterparam pd_high = 1" in pdhigh and "vdda_end" not in pdhigh.split(".control")[1]


def test_unknown_case_fails(tmp_path, monkeypatch):
    from gavcurveref.stress import case_from_environment
    monkeypatch.setenv("SIGNOFF_STRESS_CASE", "4")
    with pytest.raises(MeasurementError, match="whole number from 1 to 3"):
        case_from_environment()
    monkeypatch.setenv("SIGNOFF_STRESS_CASE", "slow")
    with pytest.raises(MeasurementError, match="not a number"):
        case_from_environment()
    monkeypatch.setenv("SIGNOFF_STRESS_CASE", "3.0")
    assert case_from_environment() == "slow"


def test_command_needs_signoff_folder(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    assert "not set" in capsys.readouterr().err
