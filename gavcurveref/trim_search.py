"""Trim search on one mismatch sample"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError, run_command
from gavcurveref.model import run_deck
from gavcurveref.post import RUNNING_VREF, typical_vref
from gavcurveref.rawdata import read_raw
from gavcurveref.trim import CODES, UNTRIMMED_CODE, design_step, production_code, trim_target

PROJECT_ROOT = Path(__file__).resolve().parent.parent
ASSEMBLY = PROJECT_ROOT / "spice" / "gavcurveref.spice"
SUPPLIES = PROJECT_ROOT / "benches" / "supplies.inc"
TRIM_DRIVERS = PROJECT_ROOT / "benches" / "trim_drivers.inc"

# Taps of gcr_trim from r3top (code 0) to vtop (code 15)
TAPS = ["xdut.xblocks.r3top"] + [f"xdut.xblocks.xtrim.tap[{code}]" for code in range(1, CODES - 1)] + \
       ["xdut.xblocks.vtop"]

# Core levels that a running macro holds, so the operating point starts near them
NODESETS = {"xdut.xblocks.na": 0.66, "xdut.xblocks.nb": 0.66, "xdut.gate": "{vdd-1.1}",
            "xdut.xblocks.vtop": 1.22, "xdut.xblocks.r3top": 1.16, "vref": 1.19}
DIODE_RANGE = (0.4, 0.9)
TREE_AGREEMENT = 0.2e-3


def macro_lines(header, netlist, drivers=True):
    """The macro with its supplies and load, and with the ideal trim drivers unless told otherwise."""
    lines = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ASSEMBLY}"', f'.include "{SUPPLIES}"']
    if drivers:
        lines.append(f'.include "{TRIM_DRIVERS}"')
    return lines + ["xdut vdda vddd 0 pd trim3 trim2 trim1 trim0 vref gavcurveref",
                    "vvdda vdda_source 0 dc {vdd}",
                    "vvddd vddd_source 0 dc {vddd}"]


def running_lines(header, netlist):
    """The macro with PD low at the ideal drivers' code, its operating point started from the nodesets."""
    nodesets = " ".join(f"v({node})={value}" for node, value in NODESETS.items())
    return macro_lines(header, netlist) + ["vpd pd_source 0 dc 0", f".nodeset {nodesets}"]


def deck_text(header, netlist, target, share):
    return "\n".join([
        "gavcurveref trim search on one sample",
        *running_lines(header, netlist),
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "",
        "* Measure VREF and the taps at code 8",
        "op",
        "* Write every node, because ngspice reads the bus names of the taps as vector indices",
        "* and puts the plot's scale ahead of a list of vectors, which can name a vector twice",
        "write trim_search_code8.raw",
        "",
        "* Compute the code from the design step, as the tester does",
        f"let target = {target:.9g}",
        f"let share = {share:.9g}",
        f"let code = {UNTRIMMED_CODE} + floor((target/v(vref) - 1)/share + 0.5)",
        "if code < 0 | code > 15",
        "  echo \"trim_search: code $&code lies outside 0 to 15, so the part is rejected\"",
        "  let code = 8",
        "end",
        "echo \"trim_search: chosen code $&code\"",
        "",
        "* Check the chosen code through the tree",
        "alter vtrim_code dc = $&code",
        "op",
        "write trim_search_trimmed.raw",
        ".endc",
        ".end",
    ]) + "\n"


def chosen_code(log):
    found = re.findall(r"(?m)^trim_search: chosen code\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise MeasurementError(f"the deck reported {len(found)} chosen codes where it reports one")
    return int(round(float(found[0])))


def read_code_bits(record):
    """Code that the trim drivers held in the trimmed run, from their levels."""
    levels = [record.value(f"v(trim{bit})") for bit in (3, 2, 1, 0)]
    high = max(levels)
    if high <= 0.5:
        return 0
    return int("".join("1" if level > high / 2 else "0" for level in levels), 2)


def measure(folder, log, target, share):
    """Figures of one sample from its taps and its check through the tree."""
    names = ["v(vref)", "v(xdut.xblocks.na)", "v(xdut.xblocks.nb)"] + [f"v({tap})" for tap in TAPS]
    untrimmed = read_raw(Path(folder) / "trim_search_code8.raw", "op", names)
    vref_code8 = untrimmed.value("v(vref)")
    if not RUNNING_VREF[0] <= vref_code8 <= RUNNING_VREF[1]:
        raise MeasurementError(f"the core has not started: VREF at code 8 is {vref_code8:.4g} V")
    for node in ("v(xdut.xblocks.na)", "v(xdut.xblocks.nb)"):
        level = untrimmed.value(node)
        if not DIODE_RANGE[0] <= level <= DIODE_RANGE[1]:
            raise MeasurementError(f"the core has not started: {node} is {level:.4g} V")
    taps = np.array([untrimmed.value(f"v({tap})") for tap in TAPS])
    if np.any(np.diff(taps) <= 0):
        raise MeasurementError("the taps do not rise from r3top to vtop")

    # Run the procedure on the measured VREF at code 8
    code = production_code(vref_code8, target, share)
    if code is None:
        raise MeasurementError(f"VREF at code 8 of {vref_code8:.5g} V needs a code outside 0 to 15, "
                               "so the part is rejected")
    if chosen_code(log) != code:
        raise MeasurementError(f"the deck chose code {chosen_code(log)} where the procedure gives {code}")

    # Check the code through the tree against its tap
    trimmed = read_raw(Path(folder) / "trim_search_trimmed.raw", "op", ["v(vref)"] +
                       [f"v(trim{bit})" for bit in (3, 2, 1, 0)])
    if read_code_bits(trimmed) != code:
        raise MeasurementError(f"the drivers held code {read_code_bits(trimmed)} in the check of code {code}")
    vref_trimmed = trimmed.value("v(vref)")
    if abs(vref_trimmed - taps[code]) > TREE_AGREEMENT:
        raise MeasurementError(f"VREF through the tree at code {code} is {vref_trimmed:.6g} V against "
                               f"{taps[code]:.6g} V at its tap")
    return {"code": code,
            "trimmed_error_pct": (vref_trimmed - target) / target * 100,
            "vref_code8_v": vref_code8,
            "vref_trimmed_v": vref_trimmed,
            "tap_error_mv": (vref_trimmed - taps[code]) * 1e3}


def run(folder, measure_only):
    share = design_step(PROJECT_ROOT)
    target = trim_target(typical_vref(PROJECT_ROOT), share)
    if measure_only:
        log = (folder / "trim_search.log").read_text(errors="replace")
    else:
        log = run_deck(folder, "trim_search", deck_text(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                        target, share),
                       caller="trim_search", timeout=600)
    figures = measure(folder, log, target, share)
    print(f"trim_search: target {target:.6g} V, code {figures['code']}", file=sys.stderr)
    return figures


def main(argv=None):
    return run_command("trim_search", "Run the production trim procedure on one mismatch sample.", run, argv,
                       digits=6)


if __name__ == "__main__":
    sys.exit(main())
