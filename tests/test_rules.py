"""Layout rule measurements"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gavcurveref.rules import LAYERS, SPACING_RULES

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "rules"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
RESULT_LINE = re.compile(r"^(\S+) (.+): (\d+) violations(?: \((.*)\))?$")
LABELS = ["LU.b", *(f"{rule.label} {rule.name}" for rule in SPACING_RULES)]


def write_gds(path, boxes, cell_name=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name or path.stem)
    for name, shapes in boxes.items():
        layer = layout.layer(*LAYERS[name])
        for left, bottom, right, top in shapes:
            cell.shapes(layer).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run_rules(*paths):
    command = [sys.executable, "-m", "gavcurveref.rules", *map(str, paths)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(result.stdout, result.stderr)
    return result


def results(text):
    parsed = {}
    for line in text.splitlines():
        match = RESULT_LINE.match(line)
        if match:
            cell, label, count, note = match.groups()
            parsed[(cell, label.replace(" wide spacing", ""))] = (int(count), note or "")
    return parsed


def worst_distance(note):
    match = re.search(r"worst distance ([0-9.]+) um", note)
    assert match, f"no worst distance in '{note}'"
    return float(match.group(1))


@pytest.mark.parametrize("case", sorted(path.stem for path in CASES.glob("*.json")))
def test_case(case, tmp_path):
    spec = json.loads((CASES / f"{case}.json").read_text())
    print(f"{case}: {spec['description']}")
    result = run_rules(write_gds(tmp_path / f"{case}.gds", spec["boxes"]))

    found = results(result.stdout)
    assert sorted(label for _, label in found) == sorted(LABELS)
    for label in LABELS:
        assert found[(case, label)][0] == spec["violations"].get(label, 0), label
    if "worst_distance" in spec:
        assert worst_distance(found[(case, "LU.b")][1]) == pytest.approx(spec["worst_distance"], abs=0.01)

    failing = bool(spec["violations"])
    assert result.returncode == (1 if failing else 0)
    assert result.stdout.splitlines()[-1] == ("rules: FAIL" if failing else "rules: PASS")


def test_missing_gds(tmp_path):
    result = run_rules(tmp_path / "gcr_core.gds")
    assert result.returncode == 1
    assert "cannot be measured: the file does not exist" in result.stdout
    assert result.stdout.splitlines()[-1] == "rules: FAIL"


def test_garbage_gds(tmp_path):
    path = tmp_path / "gcr_core.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run_rules(path)
    assert result.returncode == 1
    assert "cannot be measured" in result.stdout
    assert result.stdout.splitlines()[-1] == "rules: FAIL"


def test_empty_file(tmp_path):
    path = tmp_path / "gcr_core.gds"
    path.write_bytes(b"")
    result = run_rules(path)
    assert result.returncode == 1
    assert "the file is empty" in result.stdout


def test_empty_top_cell(tmp_path):
    result = run_rules(write_gds(tmp_path / "gcr_core.gds", {}))
    assert result.returncode == 1
    assert "holds no shapes" in result.stdout


def test_no_activ(tmp_path):
    result = run_rules(write_gds(tmp_path / "gcr_core.gds", {"Metal1": [[0, 0, 1, 5]]}))
    assert result.returncode == 1
    assert "no Activ, so LU.b cannot be measured" in result.stdout
    assert not results(result.stdout)


def test_no_metal(tmp_path):
    boxes = {"Activ": [[0, 0, 1, 1], [2, 0, 3, 1]], "pSD": [[-0.2, -0.2, 1.2, 1.2]]}
    result = run_rules(write_gds(tmp_path / "gcr_core.gds", boxes))
    assert result.returncode == 1
    assert "so the spacing cannot be measured" in result.stdout


def write_two_tops(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in names:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 1, 1))
        cell.shapes(layout.layer(*LAYERS["pSD"])).insert(db.DBox(-0.2, -0.2, 1.2, 1.2))
        cell.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0.1, 0.1, 0.9, 0.9))
    layout.write(str(path))
    return path


def test_several_top_cells_undecided(tmp_path):
    result = run_rules(write_two_tops(tmp_path / "gcr_core.gds", ["first", "second"]))
    assert result.returncode == 1
    assert "2 top cells (first, second) and none is named gcr_core" in result.stdout


def test_several_top_cells_named_like_file(tmp_path):
    result = run_rules(write_two_tops(tmp_path / "gcr_core.gds", ["gcr_core", "spare"]))
    assert result.returncode == 0
    assert "top cell gcr_core" in result.stdout
    assert results(result.stdout)[("gcr_core", "LU.b")] == (0, "no N+ outside NWell")


def test_one_failing_file_fails_the_run(tmp_path):
    passing = json.loads((CASES / "lub_reach_19p5.json").read_text())["boxes"]
    failing = json.loads((CASES / "lub_reach_20p5.json").read_text())["boxes"]
    result = run_rules(write_gds(tmp_path / "gcr_core.gds", passing),
                       write_gds(tmp_path / "gcr_squarer.gds", failing),
                       tmp_path / "gcr_missing.gds")
    found = results(result.stdout)
    assert found[("gcr_core", "LU.b")][0] == 0
    assert found[("gcr_squarer", "LU.b")][0] == 1
    assert "gcr_missing.gds cannot be measured" in result.stdout
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "rules: FAIL"


def test_kit_npn_array(tmp_path):
    if not KIT_CELLS.is_file():
        pytest.fail(f"the kit's device cells are not at {KIT_CELLS}, so the npn13G2 array cannot be measured")

    # Place a 3 by 3 array of the kit's npn13G2 beside an nmosHV and its tie
    source = db.Layout()
    source.read(str(KIT_CELLS))
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell("npn_array")
    cells = {}
    for name in ("npn13G2", "nmosHV", "ptap1"):
        cells[name] = layout.create_cell(name)
        cells[name].copy_tree(source.cell(name))
    for column in range(3):
        for row in range(3):
            top.insert(db.DCellInstArray(cells["npn13G2"].cell_index(), db.DTrans(db.DVector(column * 6.7, row * 7.11))))
    top.insert(db.DCellInstArray(cells["nmosHV"].cell_index(), db.DTrans(db.DVector(30, 0))))
    top.insert(db.DCellInstArray(cells["ptap1"].cell_index(), db.DTrans(db.DVector(33, 0))))
    path = tmp_path / "npn_array.gds"
    layout.write(str(path))

    result = run_rules(path)
    found = results(result.stdout)
    assert found[("npn_array", "LU.b")][0] == 0
    assert worst_distance(found[("npn_array", "LU.b")][1]) == pytest.approx(3.0, abs=0.01)
    assert result.returncode == 0
