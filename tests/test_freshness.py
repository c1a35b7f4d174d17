"""Run freshness tests"""

import hashlib
import json
import os
import subprocess
import time

import pytest

from gavcurveref import freshness
from gavcurveref.freshness import StaleError, UncommittedError, runs_commit

GIT = ["git", "-c", "user.name=freshness test", "-c", "user.email=freshness-test@localhost"]


def git(root, *args):
    result = subprocess.run([*GIT, *args], cwd=root, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def write_report(folder, inputs, pending=None):
    folder.mkdir(parents=True, exist_ok=True)
    items = [{"name": row, "status": "fail", "text": "test case", "pending": reason}
             for row, reason in (pending or {}).items()]
    report = {"name": "gavcurveref", "verdict": "OPEN" if items else "PASS", "inputs": inputs,
              "checks": {"spec": {"status": "open" if items else "pass", "items": items}}}
    (folder / "report.json").write_text(json.dumps(report))


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@pytest.fixture
def project(tmp_path):
    """A committed project with one sign-off run and one model run, both newer than its sources."""
    print(f"building a project in {tmp_path}")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "vref_temp.sp").write_text("vref_temp test deck\n.end\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "gavcurveref.toml").write_text('kind = "models"\n')
    (tmp_path / "signoff" / "pending").write_text("gavcurveref:spec:noise_*  over the plan's 40 uV: the mirrors lead\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "notes.rst").write_text("Notes\n")
    (tmp_path / ".gitignore").write_text("build/\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "-A")
    git(tmp_path, "commit", "-q", "-m", "start")
    past = time.time() - 1000
    for name in ("benches/vref_temp.sp", "signoff/gavcurveref.toml", "signoff/pending", "doc/notes.rst"):
        os.utime(tmp_path / name, (past, past))
    write_report(tmp_path / "build" / "signoff" / "gavcurveref",
                 {"benches/../benches/vref_temp.sp": digest(tmp_path / "benches" / "vref_temp.sp"),
                  "build/netlist/gcr_core.spice": "0" * 64},
                 {"noise_0p1_10hz": "over the plan's 40 uV: the mirrors lead"})
    (tmp_path / "build" / "model" / "typical" / "spec").mkdir(parents=True)
    (tmp_path / "build" / "model" / "typical" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return tmp_path


RUN = ["build/signoff/gavcurveref"]
MODEL = ["build/model/typical"]


def test_fresh_runs_come_from_head(project):
    head = git(project, "rev-parse", "--short", "HEAD")
    assert runs_commit(project, RUN, freshness.REPORT) == head
    assert runs_commit(project, MODEL, freshness.VALUES) == head


def test_a_document_edited_after_the_runs_leaves_them_fresh(project):
    (project / "doc" / "notes.rst").write_text("Notes, edited\n")
    assert runs_commit(project, RUN, freshness.REPORT)


def test_source_edited_after_the_runs_is_stale(project):
    os.utime(project / "benches" / "vref_temp.sp")
    with pytest.raises(StaleError, match="build/signoff/gavcurveref is older than benches/vref_temp.sp"):
        runs_commit(project, RUN, freshness.REPORT)


def test_uncommitted_and_untracked_sources_are_no_commit(project):
    (project / "signoff" / "late.toml").write_text("kind = 'models'\n")
    with pytest.raises(UncommittedError, match=r"differ from HEAD \(signoff/late.toml\).*commit them first"):
        runs_commit(project, MODEL, freshness.VALUES)


def test_run_made_with_another_pending_list_is_stale(project):
    first = git(project, "rev-parse", "--short", "HEAD")
    (project / "signoff" / "pending").write_text("gavcurveref:spec:noise_*  over the plan's 40 uV: retried\n")
    git(project, "commit", "-q", "-am", "change the reason")
    os.utime(project / "signoff" / "pending", (time.time() - 500, time.time() - 500))
    with pytest.raises(StaleError, match="row noise_0p1_10hz is pending for a reason that signoff/pending of the "
                                         "working tree does not give"):
        runs_commit(project, RUN, freshness.REPORT)
    assert runs_commit(project, RUN, freshness.REPORT, first) == first


def test_missing_run_is_named(project):
    with pytest.raises(StaleError, match="build/signoff/blocks: no report.json"):
        runs_commit(project, RUN + ["build/signoff/blocks"], freshness.REPORT)


def test_recorded_input_that_differs_is_stale(project):
    write_report(project / "build" / "signoff" / "gavcurveref", {"benches/vref_temp.sp": "1" * 64},
                 {"noise_0p1_10hz": "over the plan's 40 uV: the mirrors lead"})
    with pytest.raises(StaleError, match="input benches/vref_temp.sp differs from the working tree"):
        runs_commit(project, RUN, freshness.REPORT)


def test_runs_of_an_older_commit_are_checked_against_it(project):
    first = git(project, "rev-parse", "--short", "HEAD")
    (project / "benches" / "vref_temp.sp").write_text("vref_temp test deck, changed\n.end\n")
    git(project, "commit", "-q", "-am", "change the deck")
    second = git(project, "rev-parse", "--short", "HEAD")
    assert runs_commit(project, RUN, freshness.REPORT, first) == first
    with pytest.raises(StaleError, match=f"input benches/vref_temp.sp differs from commit {second}"):
        runs_commit(project, RUN, freshness.REPORT, second)


def test_report_without_tracked_input_names_no_commit(project):
    write_report(project / "build" / "signoff" / "gavcurveref", {"build/gds/gcr_core.gds": "2" * 64},
                 {"noise_0p1_10hz": "over the plan's 40 uV: the mirrors lead"})
    with pytest.raises(StaleError, match="no recorded input is tracked by git"):
        runs_commit(project, RUN, freshness.REPORT)


def test_folder_outside_git_names_no_commit(tmp_path):
    write_report(tmp_path / "build" / "signoff" / "gavcurveref", {"a": "b"})
    with pytest.raises(StaleError, match="git .* failed"):
        runs_commit(tmp_path, RUN, freshness.REPORT)


def test_command_prints_the_commit_or_the_reason(project, monkeypatch, capsys):
    monkeypatch.chdir(project)
    head = git(project, "rev-parse", "--short", "HEAD")
    assert freshness.main(RUN) == 0
    assert f"freshness: build/signoff/gavcurveref come from commit {head}" in capsys.readouterr().err
    assert freshness.main(["--marker", "spec/values.csv", *MODEL]) == 0
    os.utime(project / "signoff" / "gavcurveref.toml")
    assert freshness.main(RUN) == 1
    assert "freshness: run again, build/signoff/gavcurveref is older than signoff/gavcurveref.toml" \
        in capsys.readouterr().err
    assert freshness.main(["--committed"]) == 0
    (project / "rtl").mkdir()
    (project / "rtl" / "gcr_trimctl.sv").write_text("module gcr_trimctl;\nendmodule\n")
    assert freshness.main(["--committed"]) == 1
    assert "freshness: the sources differ from HEAD (rtl/gcr_trimctl.sv)" in capsys.readouterr().err
