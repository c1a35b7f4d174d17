"""Icarus benches of the trim register"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from gavcurveref import MeasurementError, missing_variables

PROJECT_ROOT = Path(__file__).resolve().parent.parent
RTL = PROJECT_ROOT / "rtl" / "gcr_trimctl.sv"
BENCH_FOLDER = PROJECT_ROOT / "benches" / "logic"

COMPILE_TIMEOUT = 60
RUN_TIMEOUT = 120

# Fields of each bench's summary line, in the order printed
BENCH_FIELDS = ("checks", "mismatches", "loads_pd_low", "loads_pd_high", "back_to_back_loads",
                "resets_in_load", "pd_pulses")
RESET_FIELDS = ("cases", "unknown_outputs")


def progress(message):
    print(f"trim_logic: {message}", file=sys.stderr, flush=True)


def read_summary(log, fields, name):
    """The one summary line of a bench log, with every field a whole number."""
    lines = [line for line in log.splitlines() if line.startswith("summary:")]
    if len(lines) != 1:
        raise MeasurementError(f"{name} printed {len(lines)} summary lines where it prints one")
    pattern = "summary: " + ", ".join(f"{field} = (\\d+)" for field in fields)
    found = re.fullmatch(pattern, lines[0].rstrip())
    if found is None:
        raise MeasurementError(f"{name} printed a malformed summary line: '{lines[0]}'")
    return dict(zip(fields, (int(value) for value in found.groups())))


def judge_bench(log):
    """Mismatch count of the self-checking bench, once every case was reached."""
    summary = read_summary(log, BENCH_FIELDS, "gcr_trimctl_tb")
    unreached = [field for field in BENCH_FIELDS if field != "mismatches" and summary[field] == 0]
    if unreached:
        raise MeasurementError(f"gcr_trimctl_tb reached no {', '.join(unreached)}, so it judged nothing there")
    if summary["mismatches"] > summary["checks"]:
        raise MeasurementError("gcr_trimctl_tb counted more mismatches than checks")
    return summary["mismatches"]


def judge_reset(log):
    """Unknown bits of TRIM after reset, once the test ran any case."""
    summary = read_summary(log, RESET_FIELDS, "gcr_trimctl_reset_tb")
    if summary["cases"] == 0:
        raise MeasurementError("gcr_trimctl_reset_tb ran no case")
    if summary["unknown_outputs"] > 4:
        raise MeasurementError("gcr_trimctl_reset_tb counted more unknown outputs than TRIM has bits")
    return summary["unknown_outputs"]


def run_logged(command, folder, log_path, timeout, what):
    """Run one tool into its log and return the log, refusing any failure."""
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{what} ran past {timeout} s, see {log_path.name}") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{what} ended with status {result.returncode}, see {log_path.name}")
    return text


def simulate(folder, name, sources, timeout=RUN_TIMEOUT):
    """Compile one bench with Icarus in folder, run it and return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not on PATH")
    folder = Path(folder)
    for source in sources:
        if not Path(source).is_file():
            raise MeasurementError(f"{source} is missing")

    progress(f"compiling {name}")
    compiled = folder / f"{name}.vvp"
    compiled.unlink(missing_ok=True)
    run_logged(["iverilog", "-g2012", "-o", compiled.name] + [str(Path(source).resolve()) for source in sources],
               folder, folder / f"{name}_compile.log", COMPILE_TIMEOUT, f"iverilog on {name}")

    # Run with -n, so that a $stop ends the run and never waits at a prompt
    progress(f"running {name}")
    return run_logged(["vvp", "-n", compiled.name], folder, folder / f"{name}.log", timeout, f"vvp on {name}")


def measure(folder):
    bench_log = simulate(folder, "gcr_trimctl_tb", [RTL, BENCH_FOLDER / "gcr_trimctl_tb.sv"])
    failures = judge_bench(bench_log)
    progress(f"gcr_trimctl_tb: {failures} mismatches")
    reset_log = simulate(folder, "gcr_trimctl_reset_tb", [RTL, BENCH_FOLDER / "gcr_trimctl_reset_tb.sv"])
    unknown = judge_reset(reset_log)
    progress(f"gcr_trimctl_reset_tb: {unknown} unknown bits of TRIM after reset")
    return {"failures": failures, "reset_unknown_outputs": unknown}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.trim_logic",
                                     description="Run the Icarus testbench and reset test of gcr_trimctl.")
    parser.parse_args(argv)

    missing = missing_variables(("SIGNOFF_DIR",))
    if missing:
        print("trim_logic: SIGNOFF_DIR not set, so there is no run folder", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = measure(folder)
    except (MeasurementError, OSError) as error:
        print(f"trim_logic: cannot be judged: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
