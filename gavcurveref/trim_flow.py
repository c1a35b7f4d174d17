"""Stock OpenROAD flow of gcr_trimctl"""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from gavcurveref import MeasurementError

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DESIGN = "gcr_trimctl"
PLATFORM = "ihp-sg13g2"
DESIGN_FOLDER = PROJECT_ROOT / "flow" / DESIGN
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_MINUTES = 6
STA_MINUTES = 1

# Logs of the flow's steps through routing and its final report
STEP_LOGS = ["1_1_yosys_canonicalize.log", "1_2_yosys.log", "1_synth.log", "2_1_floorplan.log",
             "2_2_floorplan_macro.log", "2_3_floorplan_tapcell.log", "2_4_floorplan_pdn.log",
             "3_1_place_gp_skip_io.log", "3_2_place_iop.log", "3_3_place_gp.log", "3_4_place_resized.log",
             "3_5_place_dp.log", "4_1_cts.log", "5_1_grt.log", "5_2_route.log", "5_3_fillcell.log", "6_1_fill.log",
             "6_1_merge.log", "6_report.log"]
ERROR_LINE = re.compile(r"^(\[ERROR [A-Z]+-\d+\].*|Error: .*|ERROR: .*)$", re.MULTILINE)
# PD enters through the synchronizer on a false path, so check_setup lists it and the first stage alone
ASYNCHRONOUS_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (?:input ports? missing set_input_delay|"
                                  r"unconstrained endpoints?)\.$")
ASYNCHRONOUS_PIN = re.compile(r"^(PD|pd_sync\[0\]\S*/D)$")
FIGURES = ["route_drc_violations", "setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
           "hold_slack_fast_ns"]


def say(text):
    print(f"trim_flow: {text}", file=sys.stderr, flush=True)


def work_folder():
    """The folder the flow works in: the run folder under signoff, else build/flow."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return PROJECT_ROOT / "build" / "flow"


def flow_folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("logs", "reports", "results")}


def run(command, log_path, minutes, cwd, env=None):
    """Run one command into its log, and fail on a non-zero exit or a time-out."""
    say(f"running {' '.join(str(part) for part in command)}, log {log_path}")
    with open(log_path, "w") as log:
        process = subprocess.Popen([str(part) for part in command], cwd=cwd, env=env, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            # End the whole group, since make leaves OpenROAD and Yosys behind it
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise MeasurementError(f"{command[0]} ran past {minutes} minutes, see {log_path}")
    if code != 0:
        raise MeasurementError(f"{command[0]} failed with exit {code}, see {log_path}")


def check_steps(logs):
    """Fail on a step whose log is missing or names an error."""
    for name in STEP_LOGS:
        path = logs / name
        if not path.is_file():
            raise MeasurementError(f"the flow left no log {path}, so a step did not run")
        error = ERROR_LINE.search(path.read_text(errors="replace"))
        if error:
            raise MeasurementError(f"step {path.stem} failed: {error.group(0).strip()}")


def route_violations(report, route_log):
    """Violations in the detailed router's report, which must agree with the count in its log."""
    if not report.is_file():
        raise MeasurementError(f"the detailed router left no report {report}")
    listed = len(re.findall(r"(?m)^violation type:", report.read_text(errors="replace")))
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                        route_log.read_text(errors="replace"))
    if not counts:
        raise MeasurementError(f"{route_log} gives no count of routing violations")
    if int(counts[-1]) != listed:
        raise MeasurementError(f"{report} lists {listed} violations where {route_log} counts {counts[-1]}")
    return listed


def section(text, name):
    found = re.findall(rf"(?ms)^trim_flow_sta: {name} begin\n(.*?)^trim_flow_sta: {name} end$", text)
    if len(found) != 1:
        raise MeasurementError(f"the timing log holds {len(found)} sections '{name}' where it holds one")
    return found[0]


def setup_problem(text):
    """The first finding of check_setup other than the asynchronous PD, or None."""
    findings = []
    for line in text.splitlines():
        if line.startswith("Warning:"):
            findings.append((line.strip(), []))
        elif line.startswith(" ") and findings:
            findings[-1][1].append(line.strip())
        elif line.strip():
            return line.strip()
    for warning, pins in findings:
        kind = ASYNCHRONOUS_WARNING.match(warning)
        if not kind:
            return warning
        if int(kind.group(1)) != len(pins) or not all(ASYNCHRONOUS_PIN.match(pin) for pin in pins):
            return f"{warning} {' '.join(pins)}"
    return None


def corner_slacks(text, corner):
    """Worst setup and hold slack of one corner from the log of slack.tcl."""
    problem = setup_problem(section(text, "check_setup"))
    if problem:
        raise MeasurementError(f"check_setup at {corner}: {problem}")
    outside = text.replace(section(text, "check_setup"), "")
    message = re.search(r"(?mi)^(warning|error).*$", outside)
    if message:
        raise MeasurementError(f"OpenSTA at {corner}: {message.group(0).strip()}")
    violations = [line for line in section(text, "limit violations").splitlines() if line.strip()]
    if violations:
        raise MeasurementError(f"slew or capacitance limits broken at {corner}: {violations[0].strip()}")

    # Take each slack from its one line
    worst = section(text, "worst slack")
    slacks = {}
    for check, path_delay in (("setup", "max"), ("hold", "min")):
        found = re.findall(rf"(?m)^worst slack {path_delay} (\S+)\s*$", worst)
        if len(found) != 1:
            raise MeasurementError(f"the timing log at {corner} gives {len(found)} {check} slacks where it gives one")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasurementError(f"the {check} slack at {corner} reads '{found[0]}', not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise MeasurementError(f"the {check} slack at {corner} is {found[0]}, so no path was timed")
        slacks[f"{check}_slack_{corner}_ns"] = value
    return slacks


def run_flow(work, flow_home):
    """Run the stock flow from synthesis to its final report in a fresh work folder."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={DESIGN_FOLDER / 'config.mk'}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "finish"]
    # Keep the flow's make off the jobserver of a make that runs this script
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    started = time.monotonic()
    run(command, work / "flow.log", FLOW_MINUTES, work, env)
    say(f"the flow took {time.monotonic() - started:.0f} s")


def run_timing(work, flow_home, corner):
    """Run OpenSTA on the routed block at one corner, with its log in the work folder."""
    env = dict(os.environ,
               TRIM_FLOW_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]),
               TRIM_FLOW_RESULTS=str(flow_folders(work)["results"]),
               TRIM_FLOW_SDC=str(DESIGN_FOLDER / "constraint.sdc"))
    command = ["sta", "-no_init", "-no_splash", "-exit", DESIGN_FOLDER / "slack.tcl"]
    run(command, work / f"sta_{corner}.log", STA_MINUTES, work, env)


def judge(work):
    """The five figures of a finished flow from its logs and reports, or MeasurementError."""
    folders = flow_folders(work)
    check_steps(folders["logs"])
    figures = {"route_drc_violations": route_violations(folders["reports"] / "5_route_drc.rpt",
                                                        folders["logs"] / "5_2_route.log")}
    for corner in ("slow", "fast"):
        log = work / f"sta_{corner}.log"
        if not log.is_file():
            raise MeasurementError(f"the timing log {log} is missing")
        figures.update(corner_slacks(log.read_text(errors="replace"), corner))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.trim_flow",
                                     description="Run gcr_trimctl through the stock OpenROAD flow and print "
                                                 "its routing violations and its slack at slow and fast.")
    parser.add_argument("--reports-only", action="store_true",
                        help="judge the logs and reports already in the work folder")
    args = parser.parse_args(argv)

    work = work_folder()
    try:
        if not args.reports_only:
            if not os.environ.get("FLOW_HOME"):
                raise MeasurementError("FLOW_HOME is not set, so there is no flow to run")
            flow_home = Path(os.environ["FLOW_HOME"])
            say(f"running the stock flow of {DESIGN} in {work}")
            run_flow(work, flow_home)
            for corner in ("slow", "fast"):
                run_timing(work, flow_home, corner)
        say(f"reading the logs and reports in {work}")
        figures = judge(work)
    except (MeasurementError, OSError) as error:
        say(f"cannot be judged: {error}")
        return 1
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
