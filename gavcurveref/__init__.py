"""Bandgap reference measurements"""


class MeasurementError(Exception):
    """A record or a signal that cannot be judged."""


COMMAND_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def missing_variables(names=COMMAND_VARIABLES):
    """The variables of a command bench that signoff has not set."""
    import os
    return [name for name in names if not os.environ.get(name)]


def run_command(caller, description, work, argv=None, digits=7):
    """Run a command bench's work in $SIGNOFF_DIR and print its figures, or none unless all are judged."""
    import argparse
    import os
    import subprocess
    import sys
    from pathlib import Path

    parser = argparse.ArgumentParser(prog=f"python3 -m gavcurveref.{caller}", description=description)
    parser.add_argument("--measure-only", action="store_true", help="read the raw files of an earlier run")
    args = parser.parse_args(argv)

    missing = missing_variables()
    if missing:
        print(f"{caller}: {', '.join(missing)} not set, so there is nothing to run", file=sys.stderr)
        return 1
    try:
        figures = work(Path(os.environ["SIGNOFF_DIR"]), args.measure_only)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{caller}: cannot be judged: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    return 0
