"""Trim arithmetic and the production procedure"""

import re
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError

CODES = 16
UNTRIMMED_CODE = 8
TYPICAL_FILE = Path("benches") / "vref_typical.inc"


def bench_param(root, name):
    """Read one '.param NAME = number' line of the typical VREF file."""
    path = Path(root) / TYPICAL_FILE
    if not path.is_file():
        raise MeasurementError(f"{path}: typical VREF file is missing")
    pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$",
                         re.IGNORECASE | re.MULTILINE)
    values = pattern.findall(path.read_text(errors="replace"))
    if len(values) != 1:
        raise MeasurementError(f"{path}: expected one '.param {name} = number' line, found {len(values)}")
    return float(values[0])


def design_step(root):
    """Design step as a share of VREF at code 8, refused outside the plan's 0.30 to 0.45%."""
    share = bench_param(root, "trim_step_share")
    if not 0.003 <= share <= 0.0045:
        raise MeasurementError(f"the design step {share * 100:.4g}% lies outside 0.30 to 0.45% of VREF")
    return share


def trim_target(typical, share):
    """The trim target lies half a step below the typical VREF at code 8."""
    return typical * (1 - share / 2)


def production_codes(vref_code8, target, share):
    """Codes nearest to the target from VREF measured at code 8 and the design step, -1 where rejected."""
    vref_code8 = np.asarray(vref_code8, dtype=float)
    codes = UNTRIMMED_CODE + np.floor((target / vref_code8 - 1) / share + 0.5).astype(int)
    return np.where((codes >= 0) & (codes < CODES), codes, -1)


def production_code(vref_code8, target, share):
    """Code of one part, or None to reject it."""
    if not np.isfinite(vref_code8) or vref_code8 <= 0:
        raise MeasurementError(f"VREF at code 8 is {vref_code8:.4g} V, so no code can be computed")
    code = int(production_codes(vref_code8, target, share))
    return code if code >= 0 else None


def code_figures(vrefs, target, share):
    """Steps, range and monotonicity of VREF over the 16 codes, each step as a share of VREF at code 8."""
    vrefs = np.asarray(vrefs, dtype=float)
    if vrefs.shape != (CODES,):
        raise MeasurementError(f"expected VREF at {CODES} codes, got {vrefs.size}")
    if not np.all(np.isfinite(vrefs)):
        raise MeasurementError("VREF holds NaN or infinite values at some code")
    steps = np.diff(vrefs) / vrefs[UNTRIMMED_CODE]
    return {"step_min_pct": float(steps.min() * 100),
            "step_max_pct": float(steps.max() * 100),
            "step_share_error_pct": float(np.max(np.abs(steps / share - 1)) * 100),
            "monotonic": int(np.all(steps > 0)),
            "range_high_pct": float((vrefs[-1] - target) / target * 100),
            "range_low_pct": float((target - vrefs[0]) / target * 100)}
