"""Error model of the reference"""

import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from gavcurveref import COMMAND_VARIABLES, MeasurementError, missing_variables
from gavcurveref.rawdata import read_raw

PROJECT_ROOT = Path(__file__).resolve().parent.parent
VREF_TEMP_DECK = PROJECT_ROOT / "benches" / "vref_temp.sp"
ASSEMBLY = PROJECT_ROOT / "spice" / "gavcurveref.spice"
SUPPLIES = PROJECT_ROOT / "benches" / "supplies.inc"
TRIM_DRIVERS = PROJECT_ROOT / "benches" / "trim_drivers.inc"

# Drawn units of gcr_core, in rppd units, npn13G2 instances and leg fingers
R1_UNITS = 115.75
R2_UNITS = 16
R3_UNITS = 105
R4_UNITS = 24
TRIM_STEP_UNITS = 0.6
UNTRIMMED_CODE = 8
Q1_UNITS = 16
Q2_UNITS = 128
QC_UNITS = 16
LEG_FINGERS = 4
MASTER_FINGERS = 4
OUTPUT_FINGERS = 4
IA_FINGERS = 1
IA2_FINGERS = 2

# Q1 currents of the bipolar run, wide enough for every corner
CURRENT_LEVELS = np.geomspace(0.6e-6, 4.0e-6, 9)
NOMINAL_TEMP = 27.0
MISMATCH_TEMP = -20.0
BOLTZMANN_OVER_Q = 8.617333262e-5

# Plausible ranges of the block results
VBE_RANGE = (0.3, 1.0)
# K includes the 2/11 output mirror of the squarer
K_RANGE = (0.01, 0.1)
VOS_LIMIT = 0.01
RUNNING_VREF = (0.9, 1.5)
SQUARER_CASES = (("", 1.0, 1.0), ("_ia", 1.01, 1.0), ("_ia2", 1.0, 1.01))
NOISE_BANDS = {"noise_0p1hz_10hz_uvrms_estimate": (0.1, 10.0),
               "noise_10hz_100khz_uvrms_estimate": (10.0, 100e3)}


@dataclass
class Parameters:
    """Block results on the temperature grid (rows) and the Q1 current levels (columns)."""
    temps: np.ndarray
    levels: np.ndarray
    vbe1: np.ndarray
    vbe2: np.ndarray
    base_qc: np.ndarray
    collector_qc: np.ndarray
    unit_ohm: np.ndarray
    k_squarer: np.ndarray
    vos: np.ndarray
    isq_per_ia: np.ndarray | None = None
    isq_per_ia2: np.ndarray | None = None


def check_parameters(params, squarer=True):
    """Refuse block results that are missing, garbled or out of range."""
    temps = np.asarray(params.temps, dtype=float)
    levels = np.asarray(params.levels, dtype=float)
    if temps.ndim != 1 or len(temps) < 3 or np.any(np.diff(temps) <= 0):
        raise MeasurementError("the temperature grid needs at least three rising points")
    if levels.ndim != 1 or len(levels) < 2 or np.any(np.diff(levels) <= 0) or levels[0] <= 0:
        raise MeasurementError("the current levels need at least two rising positive points")
    shape = (len(temps), len(levels))
    for name in ("vbe1", "vbe2", "base_qc", "collector_qc"):
        table = np.asarray(getattr(params, name), dtype=float)
        if table.shape != shape:
            raise MeasurementError(f"{name} holds {table.shape} values where {shape} were expected")
        if not np.all(np.isfinite(table)):
            raise MeasurementError(f"{name} holds NaN or infinite values")
    for name in ("unit_ohm", "vos") + (("k_squarer",) if squarer else ()):
        row = np.asarray(getattr(params, name), dtype=float)
        if row.shape != temps.shape:
            raise MeasurementError(f"{name} holds {row.size} values for {len(temps)} temperatures")
        if not np.all(np.isfinite(row)):
            raise MeasurementError(f"{name} holds NaN or infinite values")
    for name in ("vbe1", "vbe2"):
        table = np.asarray(getattr(params, name))
        if table.min() < VBE_RANGE[0] or table.max() > VBE_RANGE[1]:
            raise MeasurementError(f"{name} runs from {table.min():.4g} to {table.max():.4g} V, "
                                   f"outside {VBE_RANGE[0]} to {VBE_RANGE[1]} V")
    if np.any(np.asarray(params.base_qc) < 0) or np.any(np.asarray(params.collector_qc) <= 0):
        raise MeasurementError("the IPTAT copy carries no collector current or a negative base current")
    if np.any(np.asarray(params.unit_ohm) <= 0):
        raise MeasurementError("the rppd unit has no positive resistance")
    k = np.asarray(params.k_squarer)
    if squarer and (k.min() < K_RANGE[0] or k.max() > K_RANGE[1]):
        raise MeasurementError(f"K of the squarer runs from {k.min():.4g} to {k.max():.4g}, "
                               f"outside {K_RANGE[0]} to {K_RANGE[1]}")
    if np.max(np.abs(params.vos)) > VOS_LIMIT:
        raise MeasurementError(f"the op-amp offset reaches {np.max(np.abs(params.vos)) * 1e3:.3g} mV")


@dataclass
class Mismatch:
    """Relative errors of one or many samples, each a scalar or an array over the samples."""
    delta_vbe: object = 0.0
    vos: object = 0.0
    leg_a: object = 0.0
    leg_out: object = 0.0
    leg_ia: object = 0.0
    leg_ia2: object = 0.0
    copy: object = 0.0
    r1a_r1b: object = 0.0
    squarer: object = 0.0


@dataclass
class Core:
    """Operating point of the core at each temperature (rows), and of each sample (columns)."""
    iq1: np.ndarray
    iq2: np.ndarray
    vna: np.ndarray
    vnb: np.ndarray
    vq2: np.ndarray
    i0: np.ndarray
    iptat: np.ndarray
    ia: np.ndarray


def solve_core(params, mismatch=None):
    """Find the core's currents and node voltages at each temperature.

    The op-amp holds node B at Vos above node A. Leg A feeds Q1, R1A and the base of the
    IPTAT copy QC, and leg B feeds R2 with Q2 and R1B, so the two diode currents differ by
    the QC base current and by Vos/R1.
    """
    check_parameters(params, squarer=False)
    mismatch = mismatch or Mismatch()
    samples = np.broadcast(*(np.asarray(value, dtype=float) for value in vars(mismatch).values())).shape
    log_levels = np.log(params.levels)
    low, high = log_levels[0], log_levels[-1]
    rows = {name: [] for name in Core.__dataclass_fields__}

    for index, temp in enumerate(params.temps):
        vbe1 = CubicSpline(log_levels, params.vbe1[index])
        vbe2 = CubicSpline(log_levels, params.vbe2[index])
        base_qc = CubicSpline(log_levels, params.base_qc[index])
        collector_qc = CubicSpline(log_levels, params.collector_qc[index])
        r1b = R1_UNITS * params.unit_ohm[index]
        r1a = r1b * (1 + np.asarray(mismatch.r1a_r1b))
        r2 = R2_UNITS * params.unit_ohm[index]
        vos = params.vos[index] + np.asarray(mismatch.vos)

        # Scale the delta-VBE error, drawn at -20 C, with absolute temperature, as an area ratio does
        delta_vbe_error = np.asarray(mismatch.delta_vbe) * (temp + 273.15) / (MISMATCH_TEMP + 273.15)

        def currents(log_iq1):
            iq1 = np.exp(log_iq1)
            vna = vbe1(log_iq1)
            vnb = vna + vos
            i0 = (iq1 + vna / r1a + base_qc(log_iq1)) / (1 + np.asarray(mismatch.leg_a))
            iq2 = i0 - vnb / r1b
            return iq1, vna, vnb, iq2, i0

        def residual(log_iq1):
            _, _, vnb, iq2, _ = currents(log_iq1)
            positive = iq2 > 0
            safe = np.log(np.where(positive, iq2, 1.0))
            vq2 = vbe2(safe) - delta_vbe_error
            return np.where(positive, (vnb - vq2) / r2 - iq2, 1.0)

        # Bisect every sample at once in log current
        lower = np.full(samples, low)
        upper = np.full(samples, high)
        at_lower = residual(lower)
        if np.any(at_lower * residual(upper) > 0):
            raise MeasurementError(f"at {temp:g} C the core's balance lies outside the swept Q1 currents "
                                   f"{params.levels[0] * 1e6:.3g} to {params.levels[-1] * 1e6:.3g} uA")
        for _ in range(60):
            middle = (lower + upper) / 2
            at_middle = residual(middle)
            same = at_middle * at_lower > 0
            lower = np.where(same, middle, lower)
            at_lower = np.where(same, at_middle, at_lower)
            upper = np.where(same, upper, middle)
        iq1, vna, vnb, iq2, i0 = currents((lower + upper) / 2)
        if np.any(iq2 < params.levels[0]) or np.any(iq2 > params.levels[-1]):
            raise MeasurementError(f"at {temp:g} C the Q2 current lies outside the swept levels")
        rows["iq1"].append(iq1)
        rows["iq2"].append(iq2)
        rows["vna"].append(vna)
        rows["vnb"].append(vnb)
        rows["vq2"].append(vbe2(np.log(iq2)) - delta_vbe_error)
        rows["i0"].append(i0)
        copy = QC_UNITS / Q1_UNITS * (1 + np.asarray(mismatch.copy))
        rows["iptat"].append(collector_qc(np.log(iq1)) * copy)
        rows["ia"].append(i0 * IA_FINGERS / LEG_FINGERS)
    return Core(**{name: np.array(values, dtype=float) for name, values in rows.items()})


def code_ratio(code):
    """VREF at a trim code over VREF at code 8, from the string's ratio."""
    base = R3_UNITS + R4_UNITS
    return (base + np.asarray(code, dtype=float) * TRIM_STEP_UNITS) / (base + UNTRIMMED_CODE * TRIM_STEP_UNITS)


def vref_model(params, mismatch=None, code=UNTRIMMED_CODE):
    """VREF(T) = R/R1 (VBE1 + Vos) + R/R2 (VT ln N + Vos) + R Isq at code 8, with its core.

    R is the whole branch under VREF at code 8, R3+R4 and eight trim steps, which carries I0 and Isq alike.
    Another code takes the tap that many steps from r3top, so it scales the whole VREF(T) by the string's
    ratio. code is one code or one per sample.
    """
    check_parameters(params)
    mismatch = mismatch or Mismatch()
    core = solve_core(params, mismatch)
    shape = (-1,) + (1,) * (core.i0.ndim - 1)
    vos = params.vos.reshape(shape) + np.asarray(mismatch.vos)
    copy = OUTPUT_FINGERS / LEG_FINGERS * (1 + np.asarray(mismatch.leg_out))
    branch_units = R3_UNITS + R4_UNITS + UNTRIMMED_CODE * TRIM_STEP_UNITS
    branch_over_r1 = branch_units / R1_UNITS * copy
    branch_over_r2 = branch_units / R2_UNITS * copy
    branch = branch_units * params.unit_ohm.reshape(shape)

    # Square the IPTAT copy
    isq = params.k_squarer.reshape(shape) * (1 + np.asarray(mismatch.squarer)) * core.iptat ** 2 / core.ia

    # Add the Ia and 2 Ia leg errors through the squarer's own response to each
    # Isq is the loop's sum less 2 Ia, so a leg error moves it by about 2 Ia times the error, not by -Isq times it.
    for error, response in ((mismatch.leg_ia, params.isq_per_ia), (mismatch.leg_ia2, params.isq_per_ia2)):
        if np.any(np.asarray(error) != 0):
            if response is None:
                raise MeasurementError("a leg error of Ia or 2 Ia needs the squarer's response to it")
            isq = isq + response.reshape(shape) * np.asarray(error)

    # Sum the three paths to VREF
    # VT ln N is the delta-VBE at the currents that Q1 and Q2 carry, so it includes the QC base current.
    # The leg currents are referred to leg B, so its branch (R1B, R2 and Q2) gives I0.
    vt_ln_n = core.vna - core.vq2
    vref = branch_over_r1 * (core.vna + vos) + branch_over_r2 * (vt_ln_n + vos) + branch * isq
    return vref * code_ratio(code), core, isq


def relative_to_nominal(temps, values, nominal=NOMINAL_TEMP):
    """Subtract the value at the nominal temperature, interpolated on the grid as vref_temp does."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if not temps[0] <= nominal <= temps[-1]:
        raise MeasurementError(f"the grid {temps[0]:g} to {temps[-1]:g} C does not hold {nominal:g} C")
    return values - np.interp(nominal, temps, values)


def agreement(temps, vref_model_v, vref_transistor_v):
    """Error of the model's VREF(T) shape against the transistor curve, in mV at each point."""
    temps = np.asarray(temps, dtype=float)
    model = np.asarray(vref_model_v, dtype=float)
    transistor = np.asarray(vref_transistor_v, dtype=float)
    if model.shape != temps.shape or transistor.shape != temps.shape:
        raise MeasurementError("the model and transistor curves do not share the temperature grid")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise MeasurementError("a VREF curve holds NaN or infinite values")
    return (relative_to_nominal(temps, model) - relative_to_nominal(temps, transistor)) * 1e3


def at_nominal(temps, values):
    return float(np.interp(NOMINAL_TEMP, temps, values))


def band_rms(freq, density, low, high):
    """RMS of a noise density (V per root Hz) over a band, integrated on a log grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or len(freq) < 3 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("the noise spectrum needs a rising positive frequency axis")
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise MeasurementError(f"the noise spectrum {freq[0]:g} to {freq[-1]:g} Hz does not cover "
                               f"{low:g} to {high:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("the noise spectrum holds negative, NaN or infinite values")
    grid = np.geomspace(low, high, 400)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.trapezoid(power * grid, np.log(grid))))


# Decks


def temperature_grid(deck=VREF_TEMP_DECK):
    """Read the temperature sweep of the vref_temp testbench."""
    text = Path(deck).read_text(errors="replace")
    found = re.findall(r"(?im)^\s*dc\s+temp\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"{deck}: expected one 'dc temp START STOP STEP' line, found {len(found)}")
    start, stop, step = (float(value) for value in found[0])
    if step <= 0 or stop <= start:
        raise MeasurementError(f"{deck}: the sweep {start:g} to {stop:g} by {step:g} does not rise")
    count = int(round((stop - start) / step)) + 1
    return start, stop, step, start + step * np.arange(count)


def setup_lines(header, netlist, corner):
    return [f'.include "{header}"', f'.include "{netlist}"',
            f".param vdd={corner['vdd']} vddd={corner['vddd']}",
            ".option method=gear reltol=1e-4"]


def pwl_of_temperature(temps, values):
    pairs = ", ".join(f"{temp:g}, {value:.9e}" for temp, value in zip(temps, values))
    return f"pwl(temper, {pairs})"


def macro_deck(header, netlist, corner, sweep):
    start, stop, step, _ = sweep
    lines = [f"gavcurveref model, whole macro at {corner['name']}"]
    lines += setup_lines(header, netlist, corner)
    lines += [f'.include "{ASSEMBLY}"', f'.include "{SUPPLIES}"', f'.include "{TRIM_DRIVERS}"',
              "xdut vdda vddd 0 pd trim3 trim2 trim1 trim0 vref gavcurveref",
              "vvdda vdda_source 0 dc {vdd} ac 1",
              "vvddd vddd_source 0 dc {vddd}",
              "vpd pd_source 0 dc 0",
              ".option sparse",
              ".control",
              "set num_threads=1",
              "set filetype=binary",
              "",
              "* Take the noise at the corner's own temperature",
              "op",
              "write model_macro_op.raw v(vref)",
              "noise v(vref) vvdda dec 20 0.1 100k",
              "setplot noise1",
              "wrdata model_noise.txt onoise_spectrum",
              "setplot noise2",
              "print onoise_total",
              "",
              "* Sweep the grid of vref_temp",
              f"dc temp {start:g} {stop:g} {step:g}",
              "write model_macro.raw v(vref)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bipolar_deck(header, netlist, corner, sweep, levels=CURRENT_LEVELS):
    start, stop, step, _ = sweep
    lines = [f"gavcurveref model, Q1, Q2 and the IPTAT copy at {corner['name']}"]
    lines += setup_lines(header, netlist, corner)
    lines.append("")
    lines.append("* Q1 and Q2 arrays, diode-connected, fed with equal currents")
    lines.append("iq1 0 q1 1u")
    lines.append("iq2 0 q2 1u")
    lines += [f"xq1_{i} q1 q1 0 0 npn13G2 Nx=1" for i in range(Q1_UNITS)]
    lines += [f"xq2_{i} q2 q2 0 0 npn13G2 Nx=1" for i in range(Q2_UNITS)]
    lines.append("")
    lines.append("* IPTAT copy with its base at the Q1 level and its collector where MNC holds it")
    lines.append("eqc qc_drive 0 q1 0 1")
    lines.append("vqc_base qc_drive qc_base 0")
    lines.append("vqc_collector qc_col 0 0.8")
    lines += [f"xqc_{i} qc_col qc_base 0 0 npn13G2 Nx=1" for i in range(QC_UNITS)]
    lines.append("")
    lines.append("* One rppd unit of the core's strings")
    lines.append("vunit unit 0 0.05")
    lines.append("xunit unit 0 0 rppd w=2e-6 l=13e-6 m=1 b=0")
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for index, level in enumerate(levels):
        lines += [f"alter iq1 dc = {level:.6e}", f"alter iq2 dc = {level:.6e}",
                  f"dc temp {start:g} {stop:g} {step:g}",
                  f"write model_bipolar_{index}.raw v(q1) v(q2) i(vqc_base) i(vqc_collector) i(vunit)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def branch_lines(top, prefix, unit="rppd w=2e-6 l=13e-6 m=1 b=0"):
    """Output branch under VREF at code 8: eight trim steps of R || (R + R/2), then R3+R4 to ground."""
    lines = []
    node = top
    for step in range(UNTRIMMED_CODE):
        below, middle = f"{prefix}_step{step}", f"{prefix}_mid{step}"
        lines += [f"x{prefix}_sa{step} {node} {below} 0 {unit}", f"x{prefix}_sb{step} {node} {middle} 0 {unit}",
                  f"x{prefix}_sp{step} {middle} {below} 0 {unit}", f"x{prefix}_sq{step} {middle} {below} 0 {unit}"]
        node = below
    count = R3_UNITS + R4_UNITS
    nodes = [node] + [f"{prefix}_r{i}" for i in range(count - 1)] + ["0"]
    lines += [f"x{prefix}_r{i} {nodes[i]} {nodes[i + 1]} 0 {unit}" for i in range(count)]
    return lines


def squarer_deck(header, netlist, corner, sweep, core):
    start, stop, step, temps = sweep
    ia2 = core.i0 * IA2_FINGERS / LEG_FINGERS
    lines = [f"gavcurveref model, squarer at {corner['name']}"]
    lines += setup_lines(header, netlist, corner)
    lines += ["",
              "vvdda vdda 0 {vdd}",
              "ven en 0 {vdd}",
              "venb en_b 0 0"]

    # Repeat the squarer with Ia, then 2 Ia, a step above the core's
    for suffix, ia_scale, ia2_scale in SQUARER_CASES:
        lines += ["",
                  f"* Squarer with Ia times {ia_scale:g} and 2 Ia times {ia2_scale:g}",
                  f"xsq{suffix} vdda 0 en en_b ia{suffix} ia2{suffix} iptat{suffix} isq{suffix} gcr_squarer",
                  f"bia{suffix} vdda ia{suffix} I = {pwl_of_temperature(temps, core.ia * ia_scale)}",
                  f"bia2{suffix} vdda ia2{suffix} I = {pwl_of_temperature(temps, ia2 * ia2_scale)}",
                  f"biptat{suffix} iptat{suffix} 0 I = {pwl_of_temperature(temps, core.iptat)}",
                  f"vmeter{suffix} isq{suffix} vtop{suffix} 0",
                  f"bi0{suffix} vdda vtop{suffix} I = {pwl_of_temperature(temps, core.i0)}"]
        lines += branch_lines(f"vtop{suffix}", f"b{suffix}")
    meters = " ".join(f"i(vmeter{suffix})" for suffix, _, _ in SQUARER_CASES)
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"dc temp {start:g} {stop:g} {step:g}",
              f"write model_squarer.raw {meters}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def opamp_deck(header, netlist, corner, sweep, core):
    start, stop, step, temps = sweep
    lines = [f"gavcurveref model, op-amp offset at {corner['name']}"]
    lines += setup_lines(header, netlist, corner)
    lines += ["",
              ".nodeset v(bn)=0.6 v(bp)={vdd-1.3} v(casp)={vdd-1.8} v(gate)={vdd-1.1} v(stage1)=0.9",
              "vvdda vdda 0 {vdd}",
              "ven en 0 {vdd}",
              "venb en_b 0 0",
              "xbias vdda 0 en en_b bn bp casp casn gcr_bias",
              "xopamp vdda 0 en en_b inp inn bp gate stage1 gcr_opamp",
              "",
              "* Leg master of gcr_core as the load, with an ammeter",
              "vmaster vdda master_source 0",
              "xpm master_drain gate master_source vdda sg13_hv_pmos w=36u l=18u ng=4 m=1",
              "xpmc gate casp master_drain vdda sg13_hv_pmos w=18u l=2u ng=4 m=1",
              "",
              "* Hold node B at the core's level",
              f"binn inn 0 V = {pwl_of_temperature(temps, core.vnb)}",
              "",
              "* Move node A until the master carries the core's I0",
              "* This stands in for the core's feedback at DC, so the offset is read at the macro's running point.",
              f"bi0 0 target I = {pwl_of_temperature(temps, core.i0 * MASTER_FINGERS / LEG_FINGERS)}",
              "rtarget target 0 1",
              "binp inp 0 V = v(inn) + 1e5*(v(target) - i(vmaster))",
              ".control", "set num_threads=1", "set filetype=binary",
              f"dc temp {start:g} {stop:g} {step:g}",
              "write model_opamp.raw v(inp) v(inn) i(vmaster) v(gate)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs


def run_deck(folder, name, text, caller="model", timeout=1500):
    """Run one deck in the run folder, fail on any ngspice error and return its log."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log_path = Path(folder) / f"{name}.log"
    print(f"{caller}: running ngspice on {deck.name}", file=sys.stderr, flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout)
    log = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^error|timestep too small|simulation\(s\) aborted", log):
        raise MeasurementError(f"ngspice failed on {deck.name}, see {log_path.name}")
    return log


def read_sweep(path, names, temps):
    record = read_raw(path, "dc", names, scale="temp-sweep")
    if len(record.scale) != len(temps) or np.max(np.abs(record.scale - temps)) > 1e-6:
        raise MeasurementError(f"{path}: the sweep does not run over the grid of vref_temp")
    return record


def read_bipolar(folder, temps, levels=CURRENT_LEVELS):
    names = ["v(q1)", "v(q2)", "i(vqc_base)", "i(vqc_collector)", "i(vunit)"]
    tables = {name: [] for name in names}
    for index in range(len(levels)):
        record = read_sweep(Path(folder) / f"model_bipolar_{index}.raw", names, temps)
        for name in names:
            tables[name].append(record[name])
    vbe1 = np.array(tables["v(q1)"]).T
    vbe2 = np.array(tables["v(q2)"]).T
    base_qc = np.array(tables["i(vqc_base)"]).T
    collector_qc = -np.array(tables["i(vqc_collector)"]).T
    unit_ohm = -0.05 / np.array(tables["i(vunit)"])[0]
    return vbe1, vbe2, base_qc, collector_qc, unit_ohm


def read_squarer(folder, temps, core):
    """K of the squarer and its current's change per relative error of the Ia and 2 Ia legs."""
    names = [f"i(vmeter{suffix})" for suffix, _, _ in SQUARER_CASES]
    record = read_sweep(Path(folder) / "model_squarer.raw", names, temps)
    isq, ia_step, ia2_step = (record[name] for name in names)
    if np.any(isq <= 0):
        raise MeasurementError("model_squarer.raw: the squarer delivers no current into vtop")
    return (isq * core.ia / core.iptat ** 2, (ia_step - isq) / (SQUARER_CASES[1][1] - 1),
            (ia2_step - isq) / (SQUARER_CASES[2][2] - 1))


def read_opamp(folder, temps, core):
    record = read_sweep(Path(folder) / "model_opamp.raw", ["v(inp)", "v(inn)", "i(vmaster)"], temps)
    master = record["i(vmaster)"]
    if np.max(np.abs(master / core.i0 - 1)) > 1e-3:
        raise MeasurementError("model_opamp.raw: the master does not carry the core's I0, so the offset "
                               "was not taken at the running point")
    return record["v(inn)"] - record["v(inp)"]


def read_noise(folder):
    path = Path(folder) / "model_noise.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: noise spectrum is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: noise spectrum cannot be read ({error})") from error
    if data.shape[1] != 2 or len(data) < 3:
        raise MeasurementError(f"{path}: expected two columns of frequency and density")
    bands = {name: band_rms(data[:, 0], data[:, 1], low, high) * 1e6 for name, (low, high) in NOISE_BANDS.items()}

    # Check the integration against ngspice's own total over the whole sweep
    log = Path(folder) / "model_macro.log"
    found = re.findall(r"(?m)^\s*onoise_total\s*=\s*(\S+)", log.read_text(errors="replace")) if log.is_file() else []
    if len(found) != 1:
        raise MeasurementError(f"{log}: expected one onoise_total line, found {len(found)}")
    total = band_rms(data[:, 0], data[:, 1], data[0, 0], data[-1, 0])
    if abs(total / float(found[0]) - 1) > 0.03:
        raise MeasurementError(f"the integrated noise {total * 1e6:.4g} uV differs from ngspice's "
                               f"{float(found[0]) * 1e6:.4g} uV by more than 3%")
    return bands


def corner_from_environment():
    missing = missing_variables(COMMAND_VARIABLES + ("SIGNOFF_VDD",))
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set, so there is no corner to run")
    return {"name": os.environ.get("SIGNOFF_CORNER", "unnamed"),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddd": float(os.environ.get("SIGNOFF_VDDD", "1.2"))}


def first_pass(folder, temps):
    """Solve the core from the bipolar run alone, with no offset, for the other blocks' inputs."""
    vbe1, vbe2, base_qc, collector_qc, unit_ohm = read_bipolar(folder, temps)
    params = Parameters(temps, CURRENT_LEVELS, vbe1, vbe2, base_qc, collector_qc, unit_ohm,
                        k_squarer=np.full_like(temps, np.nan), vos=np.zeros_like(temps))
    return params, solve_core(params)


def load_parameters(folder, temps):
    """Rebuild the model's parameters from the block runs in a run folder."""
    params, first = first_pass(folder, temps)
    k_squarer, isq_per_ia, isq_per_ia2 = read_squarer(folder, temps, first)
    return replace(params, vos=read_opamp(folder, temps, first), k_squarer=k_squarer, isq_per_ia=isq_per_ia,
                   isq_per_ia2=isq_per_ia2)


def read_transistor(folder, temps):
    operating = read_raw(Path(folder) / "model_macro_op.raw", "op", ["v(vref)"]).value("v(vref)")
    if not RUNNING_VREF[0] <= operating <= RUNNING_VREF[1]:
        raise MeasurementError(f"the macro has not started at its operating point (VREF {operating:.4g} V)")
    transistor = read_sweep(Path(folder) / "model_macro.raw", ["v(vref)"], temps)["v(vref)"]
    if np.any(transistor < RUNNING_VREF[0]) or np.any(transistor > RUNNING_VREF[1]):
        raise MeasurementError("the macro has not started at every temperature of the sweep")
    return transistor


def run(folder, header, netlist, corner, simulate=True):
    sweep = temperature_grid()
    temps = sweep[3]

    # Simulate the transistor curve and the noise
    if simulate:
        run_deck(folder, "model_macro", macro_deck(header, netlist, corner, sweep))
    transistor = read_transistor(folder, temps)
    noise = read_noise(folder)

    # Fit the bipolars and the rppd unit
    if simulate:
        run_deck(folder, "model_bipolar", bipolar_deck(header, netlist, corner, sweep))
        _, first = first_pass(folder, temps)

        # Take Vos and K at the core's own running point
        run_deck(folder, "model_opamp", opamp_deck(header, netlist, corner, sweep, first))
        run_deck(folder, "model_squarer", squarer_deck(header, netlist, corner, sweep, first))
    params = load_parameters(folder, temps)

    vref, core, isq = vref_model(params)
    error_mv = agreement(temps, vref, transistor)
    return params, core, isq, vref, transistor, error_mv, noise


def figures_of(params, core, isq, vref, transistor, error_mv, noise):
    temps = params.temps
    vt = BOLTZMANN_OVER_Q * (temps + 273.15)
    vt_ln_n = core.vna - core.vq2
    worst = int(np.argmax(np.abs(error_mv)))
    slope = np.polyfit(temps, vt_ln_n, 1)[0]
    figures = {"max_error_mv": float(np.abs(error_mv[worst])),
               "max_error_temp_c": float(temps[worst]),
               "vref_transistor_27c_v": at_nominal(temps, transistor),
               "vref_model_27c_v": at_nominal(temps, vref),
               "vbe_27c_v": at_nominal(temps, core.vna),
               "iq1_27c_ua": at_nominal(temps, core.iq1) * 1e6,
               "ln_n": at_nominal(temps, vt_ln_n / vt),
               "ptat_uv_per_k": slope * 1e6,
               "k_squarer": at_nominal(temps, params.k_squarer),
               "ia_ua": at_nominal(temps, core.ia) * 1e6,
               "isq_27c_na": at_nominal(temps, isq) * 1e9,
               "vos_mv": at_nominal(temps, params.vos) * 1e3,
               "unit_27c_ohm": at_nominal(temps, params.unit_ohm)}
    figures.update(noise)
    return figures


def write_curve(path, temps, transistor, vref, error_mv):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["temp_c", "vref_transistor_v", "vref_model_v", "error_mv"])
        for row in zip(temps, transistor, vref, error_mv):
            writer.writerow([f"{row[0]:g}", f"{row[1]:.7f}", f"{row[2]:.7f}", f"{row[3]:.4f}"])


def read_curve(path):
    """Read a model_curve.csv back, refusing a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: model curve is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    header = ["temp_c", "vref_transistor_v", "vref_model_v", "error_mv"]
    if not rows or rows[0] != header:
        raise MeasurementError(f"{path}: the first line is not {','.join(header)}")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: a value cannot be read ({error})") from error
    if data.ndim != 2 or data.shape[1] != 4 or len(data) < 3 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: expected at least three rows of four numbers")
    return data


def print_table(path):
    try:
        data = read_curve(path)
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"{'T (C)':>7} {'transistor (V)':>15} {'model (V)':>12} {'error (mV)':>11}")
    for temp, transistor, model, error in data:
        print(f"{temp:7g} {transistor:15.6f} {model:12.6f} {error:11.4f}")
    worst = int(np.argmax(np.abs(data[:, 3])))
    print(f"worst error {abs(data[worst, 3]):.4f} mV at {data[worst, 0]:g} C, against the transistor curve "
          f"relative to 27 C")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.model",
                                     description="Fit the error model from block runs at the signoff corner and "
                                                 "compare its VREF(T) with the whole macro's.")
    parser.add_argument("--measure-only", action="store_true", help="read the block runs of an earlier run")
    parser.add_argument("--table", metavar="CSV", help="print a model_curve.csv point by point and stop")
    args = parser.parse_args(argv)
    if args.table:
        return print_table(args.table)
    try:
        corner = corner_from_environment()
        folder = Path(os.environ["SIGNOFF_DIR"])
        results = run(folder, os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"]), corner,
                      simulate=not args.measure_only)
        figures = figures_of(*results)
        params, _, _, vref, transistor, error_mv, _ = results
        write_curve(folder / "model_curve.csv", params.temps, transistor, vref, error_mv)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model: cannot be judged: {error}", file=sys.stderr)
        return 1
    print("model: the noise figures are estimates from a .noise run of the whole macro", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
