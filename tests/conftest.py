"""Shared test fixtures"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from gavcurveref import post as post_module

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_ngspice(deck, folder, changes=None):
    """Copy a case deck into folder, apply text changes and run it in batch mode."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw files cannot be made")
    text = (CASES / deck).read_text()
    for old, new in (changes or {}).items():
        assert old in text, f"{deck} has no '{old}' to change"
        text = text.replace(old, new)
    (folder / deck).write_text(text)

    print(f"running ngspice -b {deck} in {folder}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}"
    return folder


def run_post(bench, folder=None, environment=None):
    """Run the post command as the bench runner does and return its result."""
    command = [sys.executable, "-m", "gavcurveref.post", bench]
    if folder is not None:
        command += ["--dir", str(folder)]
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    env.update(environment or {})
    print("running", " ".join(command))
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120, env=env)


def figures(text):
    """Parse 'name = number' lines, failing on any other line."""
    parsed = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name and name not in parsed, f"unexpected line '{line}'"
        parsed[name] = float(value)
    return parsed


@pytest.fixture
def ngspice():
    return run_ngspice


@pytest.fixture
def post():
    return run_post


@pytest.fixture
def parse():
    return figures


@pytest.fixture
def post_in_process(capsys):
    """Run a post command inside the test process, so that monkeypatched paths hold."""
    def run(bench, folder):
        capsys.readouterr()
        code = post_module.main([bench, "--dir", str(folder)])
        captured = capsys.readouterr()
        print(captured.err, end="")
        return code, captured
    return run


@pytest.fixture(scope="session")
def formats_folder(tmp_path_factory):
    return run_ngspice("formats.sp", tmp_path_factory.mktemp("formats"))
