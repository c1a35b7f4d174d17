"""Freshness of the sign-off and model runs"""

import argparse
import fnmatch
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

SOURCES = ("benches", "spice", "xschem", "layout", "rtl", "signoff", "gavcurveref")
REPORT = "report.json"
VALUES = "spec/values.csv"
PENDING = "signoff/pending"


class StaleError(Exception):
    """Runs that do not come from a commit that git can name."""


class UncommittedError(StaleError):
    """Sources that differ from HEAD, so that no run made now would come from a commit."""


def git(root, *args, binary=False):
    try:
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StaleError(f"git {' '.join(args)} cannot run ({error})") from None
    if result.returncode != 0:
        message = result.stderr.decode(errors="replace").strip().splitlines()
        raise StaleError(f"git {' '.join(args)} failed: {message[-1] if message else 'no message'}")
    return result.stdout if binary else result.stdout.decode(errors="replace")


def short_commit(root, revision="HEAD"):
    return git(root, "rev-parse", "--short", f"{revision}^{{commit}}").strip()


def newest_source(root):
    """The tracked source file changed last, and its time."""
    names = [name for name in git(root, "ls-files", "-z", "--", *SOURCES).split("\0") if name]
    if not names:
        raise StaleError(f"git tracks no file under {', '.join(SOURCES)}")
    times = {name: (Path(root) / name).stat().st_mtime for name in names if (Path(root) / name).exists()}
    newest = max(times, key=times.get)
    return newest, times[newest]


def check_committed(root):
    """Refuse sources that differ from HEAD, untracked ones included."""
    lines = git(root, "status", "--porcelain", "--untracked-files=all", "--", *SOURCES).splitlines()
    changed = [line[3:] for line in lines if line.strip()]
    if changed:
        raise UncommittedError(f"the sources differ from HEAD ({', '.join(changed[:3])}), so no run comes from a "
                               f"commit; commit them first")


def end_time(folder, marker):
    path = Path(folder) / marker
    return path.stat().st_mtime if path.is_file() else None


def read_report(folder):
    path = Path(folder) / REPORT
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StaleError(f"{path}: cannot be read ({error})") from None
    if not isinstance(report, dict):
        raise StaleError(f"{path}: holds no report")
    return report


def recorded_inputs(folder):
    """The inputs and their SHA-256 digests that a sign-off report records."""
    inputs = read_report(folder).get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise StaleError(f"{Path(folder) / REPORT}: records no inputs")
    return {os.path.normpath(name): digest for name, digest in inputs.items()}


def check_inputs(root, folder, revision=None):
    """Compare the tracked inputs that a report records with a commit, or with the working tree."""
    listing = ("ls-files", "-z") if revision is None else ("ls-tree", "-r", "-z", "--name-only", revision)
    tracked = set(git(root, *listing).split("\0"))
    checked = 0
    for name, digest in sorted(recorded_inputs(folder).items()):
        if name not in tracked:
            continue
        if revision is None:
            content = (Path(root) / name).read_bytes()
        else:
            content = git(root, "show", f"{revision}:{name}", binary=True)
        if hashlib.sha256(content).hexdigest() != digest:
            where = f"commit {revision}" if revision else "the working tree"
            raise StaleError(f"{Path(folder) / REPORT}: input {name} differs from {where}")
        checked += 1
    if not checked:
        raise StaleError(f"{Path(folder) / REPORT}: no recorded input is tracked by git, so no commit can be named")
    return checked


def check_pending(root, folder, revision=None):
    """Compare the pending reasons that a report quotes with the pending list of a commit or the working tree.

    signoff copies each reason as it stands, so a run made from another pending list shows here, which the
    recorded inputs alone would miss when only the configuration changed."""
    report = read_report(folder)
    if not isinstance(report.get("name"), str):
        raise StaleError(f"{Path(folder) / REPORT}: names no configuration")
    if revision is None:
        path = Path(root) / PENDING
        text = path.read_text() if path.is_file() else ""
    else:
        listed = git(root, "ls-tree", "--name-only", revision, "--", PENDING).strip()
        text = git(root, "show", f"{revision}:{PENDING}") if listed else ""
    entries = [line.strip().partition(" ")[::2] for line in text.splitlines() if line.strip()]
    checks = report.get("checks") if isinstance(report.get("checks"), dict) else {}
    items = checks.get("spec", {}).get("items", []) if isinstance(checks.get("spec"), dict) else []
    where = f"commit {revision}" if revision else "the working tree"
    for item in items:
        if not isinstance(item, dict) or not item.get("pending"):
            continue
        key = f"{report.get('name')}:spec:{item.get('name')}"
        reasons = [reason.strip() for pattern, reason in entries if fnmatch.fnmatchcase(key, pattern)]
        if not reasons or reasons[0] != item["pending"].strip():
            raise StaleError(f"{Path(folder) / REPORT}: row {item.get('name')} is pending for a reason that "
                             f"{PENDING} of {where} does not give")


def runs_commit(root, folders, marker, revision=None):
    """Name the commit of a set of runs, or say why none can be named.

    Without a revision the runs come from HEAD when the sources are committed and every run ended after the
    newest of them. A revision names runs made in another checkout, such as CI's clone, and is checked against
    the inputs that their reports record."""
    root = Path(root)
    missing = [str(folder) for folder in folders if end_time(root / folder, marker) is None]
    if missing:
        raise StaleError(f"{', '.join(missing)}: no {marker}, so the run is missing or did not end")
    if revision is not None:
        commit = short_commit(root, revision)
        for folder in folders:
            check_inputs(root, root / folder, revision)
            check_pending(root, root / folder, revision)
        return commit
    check_committed(root)
    source, changed_at = newest_source(root)
    for folder in folders:
        if end_time(root / folder, marker) <= changed_at:
            raise StaleError(f"{folder} is older than {source}")
        if marker == REPORT:
            check_inputs(root, root / folder)
            check_pending(root, root / folder)
    return short_commit(root)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.freshness",
                                     description="Exit 0 when the runs come from HEAD, and print that commit.")
    parser.add_argument("folders", nargs="*", help="run folders, relative to the project root")
    parser.add_argument("--committed", action="store_true", help="check only that the sources are committed")
    parser.add_argument("--marker", default=REPORT,
                        help=f"file that a run writes last, {REPORT} of signoff run by default or {VALUES} of "
                             f"signoff sim")
    args = parser.parse_args(argv)
    try:
        if args.committed:
            check_committed(Path.cwd())
            print("freshness: the sources are committed", file=sys.stderr)
            return 0
        if not args.folders:
            parser.error("name the run folders, or give --committed")
        commit = runs_commit(Path.cwd(), args.folders, args.marker)
    except UncommittedError as error:
        print(f"freshness: {error}", file=sys.stderr)
        return 1
    except StaleError as error:
        print(f"freshness: run again, {error}", file=sys.stderr)
        return 1
    print(f"freshness: {', '.join(args.folders)} come from commit {commit}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
