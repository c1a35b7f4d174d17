"""Yield of the reference on the error model"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError
from gavcurveref.model import Mismatch, Parameters, code_ratio, load_parameters, temperature_grid, vref_model
from gavcurveref.post import PROJECT_ROOT, typical_vref
from gavcurveref.trim import CODES, design_step, production_codes, trim_target
from gavcurveref.trim_summary import commit

SEED = 1
PROCESS_SEED = 2
WINDOW = 0.03
TC_LIMIT = 15.0
TC_STRETCH = 8.0
MINIMUM_SAMPLES = 10
CHUNK = 2000

# Process corners of the kit, placed at -3 and +3 sigma of one process variable
CORNERS = ("slow", "typical", "fast")
CORNER_SIGMAS = 3.0

# Supplies of the landing share and of the TC spread
LANDING_VDD = 3.0
TC_VDD = 3.3

# Round each sample's process variable to this step so that samples sharing a value are solved at once
PROCESS_STEP = 0.01

# Trim at wafer test, and the trim_search row's allowance beyond half a step
TRIM_TEMP = 27.0
TRIM_MARGIN_PCT = 0.05
TRIM_SUMMARY = PROJECT_ROOT / "doc" / "trim_summary.csv"

# Whole-macro mismatch sigma at slow, 3.0 V, -20 C over the 40 fixed seeds, extracted cells (CI sign-off of 0ff851b)
TRANSISTOR_SIGMA_MV = {"extracted": 7.30}

# Per-sample figures of the block runs, and the printed VREF share of each
BLOCK_FIGURES = {
    "array_delta_vbe": (["delta_vbe_mv"], "delta_vbe_vref_mv"),
    "opamp_offset": (["offset_mv"], "vref_share_mv"),
    "core_mirror": (["leg_a_pct", "leg_out_pct", "leg_ia_pct", "leg_ia2_pct"], "mirror_vref_mv"),
    "core_copy_ratio": (["copy_ratio_pct"], "copy_vref_mv"),
    "core_resistors": (["r1a_r1b_pct"], "resistor_vref_mv"),
    "squarer_mismatch": (["isq_na"], "vref_share_mv"),
}


def read_figures(path, names):
    """Read 'name = number' lines of one run log, refusing a missing or garbled figure."""
    text = Path(path).read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasurementError(f"{path}: expected one '{name} = number' line, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{path}: {name} is not a number ({found[0]})") from error
        if not np.isfinite(values[name]):
            raise MeasurementError(f"{path}: {name} is not finite")
    return values


def read_block_samples(folder, corner="slow"):
    """Collect every sample's figures of the block benches in a signoff run folder."""
    folder = Path(folder)
    samples = {}
    counts = {}
    for bench, (names, share) in BLOCK_FIGURES.items():
        runs = (folder / "spec" / bench).glob(f"{corner}_sample_*")
        numbers = sorted(int(run.name.rsplit("_", 1)[1]) for run in runs if run.name.rsplit("_", 1)[1].isdigit())
        if len(numbers) < MINIMUM_SAMPLES:
            raise MeasurementError(f"{folder / 'spec' / bench}: {len(numbers)} sample runs at {corner}, "
                                   f"at least {MINIMUM_SAMPLES} needed")

        # Refuse a gap in the numbering, which a lost run would leave
        if numbers != list(range(1, len(numbers) + 1)):
            raise MeasurementError(f"{folder / 'spec' / bench}: the sample runs at {corner} are not numbered "
                                   f"1 to {len(numbers)}")
        logs = [folder / "spec" / bench / f"{corner}_sample_{number}" / "run.log" for number in numbers]
        rows = [read_figures(log, names + [share]) for log in logs]
        samples[bench] = {name: np.array([row[name] for row in rows]) for name in names + [share]}
        counts[bench] = len(numbers)
    if len(set(counts.values())) != 1:
        raise MeasurementError(f"{folder}: the block benches hold different numbers of samples "
                               f"({', '.join(f'{bench} {count}' for bench, count in counts.items())})")
    return samples


def spreads(samples):
    """Turn the block samples into the sigmas and the covariance that the draw uses."""
    mirror = np.array([samples["core_mirror"][name] for name in BLOCK_FIGURES["core_mirror"][0]]) / 100
    isq = samples["squarer_mismatch"]["isq_na"]
    return {"delta_vbe": np.std(samples["array_delta_vbe"]["delta_vbe_mv"], ddof=1) / 1e3,
            "vos": np.std(samples["opamp_offset"]["offset_mv"], ddof=1) / 1e3,
            "mirror": np.cov(mirror),
            "copy": np.std(samples["core_copy_ratio"]["copy_ratio_pct"], ddof=1) / 100,
            "r1a_r1b": np.std(samples["core_resistors"]["r1a_r1b_pct"], ddof=1) / 100,
            "squarer": np.std(isq, ddof=1) / np.mean(isq)}


def draw(spread, count, rng, only=None):
    """Draw mismatch samples of the model's parameters, all groups or one."""
    def normal(name, sigma):
        return rng.normal(0.0, sigma, count) if only in (None, name) else np.zeros(count)

    legs = len(spread["mirror"])
    mirror = rng.multivariate_normal(np.zeros(legs), spread["mirror"], count) if only in (None, "mirror") \
        else np.zeros((count, legs))
    return Mismatch(delta_vbe=normal("delta_vbe", spread["delta_vbe"]),
                    vos=normal("vos", spread["vos"]),
                    leg_a=mirror[:, 0], leg_out=mirror[:, 1], leg_ia=mirror[:, 2], leg_ia2=mirror[:, 3],
                    copy=normal("copy", spread["copy"]),
                    r1a_r1b=normal("r1a_r1b", spread["r1a_r1b"]),
                    squarer=normal("squarer", spread["squarer"]))


def evaluate(params, mismatch):
    """VREF over the grid for every sample, in chunks to bound the memory."""
    count = len(mismatch.vos)
    curves = []
    for start in range(0, count, CHUNK):
        part = Mismatch(**{name: np.asarray(value)[start:start + CHUNK] for name, value in vars(mismatch).items()})
        curves.append(vref_model(params, part)[0])
    return np.concatenate(curves, axis=1)


def model_runs(folder):
    """Name the model run of each process corner at the landing supply and at the TC supply."""
    runs = {}
    missing = []
    for vdd in (LANDING_VDD, TC_VDD):
        for corner in CORNERS:
            run = Path(folder) / "spec" / "model" / f"{corner}_vdd_{vdd:.1f}"
            runs[corner, vdd] = run
            if not run.is_dir():
                missing.append(run.name)
    if missing:
        raise MeasurementError(f"{folder}: the model runs {', '.join(missing)} are missing")
    return runs


def load_corners(folder, temps):
    """Fit the model's parameters at the three corners, for each of the two supplies."""
    runs = model_runs(folder)
    corners = {}
    for vdd in (LANDING_VDD, TC_VDD):
        for corner in CORNERS:
            print(f"yield_run: reading the model run {runs[corner, vdd]}", file=sys.stderr, flush=True)
            corners.setdefault(vdd, {})[corner] = load_parameters(runs[corner, vdd], temps)
    return corners


def process_parameters(corners, position):
    """Parameters at a process position in sigmas, on the quadratic through slow, typical and fast.

    Slow sits at -3 sigma and fast at +3 sigma, so each table value follows its own parabola
    through the three fits and meets each fit exactly at its corner.
    """
    slow, typical, fast = (corners[name] for name in CORNERS)
    for name in ("temps", "levels"):
        if not (np.array_equal(getattr(slow, name), getattr(typical, name))
                and np.array_equal(getattr(fast, name), getattr(typical, name))):
            raise MeasurementError(f"the three corner fits do not share their {name}")
    unit = position / CORNER_SIGMAS
    weights = (unit * (unit - 1) / 2, 1 - unit * unit, unit * (unit + 1) / 2)
    values = {"temps": typical.temps, "levels": typical.levels}
    for name in Parameters.__dataclass_fields__:
        if name in values:
            continue
        tables = [getattr(fit, name) for fit in (slow, typical, fast)]
        if all(table is None for table in tables):
            values[name] = None
            continue
        if any(table is None for table in tables):
            raise MeasurementError(f"{name} is missing from some of the three corner fits")
        tables = [np.asarray(table, dtype=float) for table in tables]
        if len({table.shape for table in tables}) != 1:
            raise MeasurementError(f"{name} has different shapes at the three corners")
        values[name] = sum(weight * table for weight, table in zip(weights, tables))
    return Parameters(**values)


def coldest(params, count=3):
    """Keep the coldest few points of the grid, which is all that the landing share reads.

    The model solves each temperature on its own, so VREF at -20 C is the same as on the whole grid.
    """
    values = {}
    for name in Parameters.__dataclass_fields__:
        value = getattr(params, name)
        values[name] = value if name == "levels" or value is None else np.asarray(value)[:count]
    return Parameters(**values)


def evaluate_process(corners, positions, mismatch):
    """VREF over the grid for every sample at its own process position and mismatch."""
    steps = np.rint(np.asarray(positions) / PROCESS_STEP).astype(int)
    curves = None
    for step in np.unique(steps):
        members = np.flatnonzero(steps == step)
        part = Mismatch(**{name: np.broadcast_to(np.asarray(value, dtype=float), steps.shape)[members]
                           for name, value in vars(mismatch).items()})
        params = process_parameters(corners, step * PROCESS_STEP)
        curve = evaluate(params, part)
        if curves is None:
            curves = np.empty((curve.shape[0], len(steps)))
        curves[:, members] = curve
    return curves


def box_tc_ppm(temps, curves, nominal=27.0):
    reference = np.array([np.interp(nominal, temps, curve) for curve in curves.T])
    return (curves.max(axis=0) - curves.min(axis=0)) / reference / (temps[-1] - temps[0]) * 1e6


def landing_rows(prefix, about, vref_cold, target, count):
    landed = np.abs(vref_cold - target) <= WINDOW * target
    return [(f"{prefix}_mean_vref_m20c_v", float(np.mean(vref_cold)), "V", about),
            (f"{prefix}_sigma_vref_m20c_mv", float(np.std(vref_cold, ddof=1) * 1e3), "mV", about),
            (f"{prefix}_landed_share", float(np.mean(landed)), "", f"{about}, within {WINDOW:.0%} of typical VREF"),
            (f"{prefix}_landed_count", int(np.sum(landed)), "", f"{about}, of {count}")]


def tc_rows(prefix, about, tc):
    return [(f"{prefix}_tc_mean_ppm", float(np.mean(tc)), "ppm/C", about),
            (f"{prefix}_tc_median_ppm", float(np.median(tc)), "ppm/C", about),
            (f"{prefix}_tc_p95_ppm", float(np.percentile(tc, 95)), "ppm/C", about),
            (f"{prefix}_tc_max_ppm", float(np.max(tc)), "ppm/C", about),
            (f"{prefix}_tc_share_within_15", float(np.mean(tc <= TC_LIMIT)), "", f"{about}, at most 15 ppm/C"),
            (f"{prefix}_tc_share_within_8", float(np.mean(tc <= TC_STRETCH)), "", f"{about}, at most 8 ppm/C")]


def trim_rows(temps, curves, typical):
    """Run the production procedure on every sample's VREF(T) at 3.3 V and judge the trimmed parts."""
    share = design_step(PROJECT_ROOT)
    target = trim_target(typical, share)
    window_pct = share / 2 * 100 + TRIM_MARGIN_PCT
    about = f"process and mismatch, {TC_VDD:.1f} V, trimmed at {TRIM_TEMP:g} C from code 8 with the design step"

    # Measure at code 8 and choose each code as the tester does
    untrimmed = np.array([np.interp(TRIM_TEMP, temps, curve) for curve in curves.T])
    codes = production_codes(untrimmed, target, share)
    accepted = codes >= 0
    ratio = code_ratio(np.where(accepted, codes, 0))

    # Judge the trimmed VREF at 27 C and over the whole range
    error_pct = (untrimmed * ratio - target) / target * 100
    box_pct = np.max(np.abs(curves * ratio - target), axis=0) / target * 100
    within = accepted & (np.abs(error_pct) <= window_pct)
    kept = error_pct[accepted]
    counts = np.bincount(codes[accepted], minlength=CODES)
    return [("trim_target_v", target, "V", "half a design step below the typical VREF"),
            ("trim_window_pct", window_pct, "%", "half a design step plus 0.05%, as the trim_search row"),
            ("trim_sigma_vref_27c_mv", float(np.std(untrimmed, ddof=1) * 1e3), "mV", f"{about}, untrimmed"),
            ("trim_rejected_count", int(np.sum(~accepted)), "", f"{about}, code outside 0 to 15"),
            ("trim_within_share", float(np.mean(within)), "", f"{about}, accepted and within the window"),
            ("trim_lowest_code", int(np.flatnonzero(counts)[0]), "", about),
            ("trim_highest_code", int(np.flatnonzero(counts)[-1]), "", about),
            ("trim_error_27c_sigma_pct", float(np.std(kept, ddof=1)), "%", f"{about}, accepted parts"),
            ("trim_error_27c_max_pct", float(np.max(np.abs(kept))), "%", f"{about}, accepted parts"),
            ("trim_box_error_median_pct", float(np.median(box_pct[accepted])), "%",
             f"{about}, worst distance from the target over -20 to 85 C, accepted parts"),
            ("trim_box_error_p95_pct", float(np.percentile(box_pct[accepted], 95)), "%",
             f"{about}, worst distance from the target over -20 to 85 C, accepted parts"),
            ("trim_box_error_max_pct", float(np.max(box_pct[accepted])), "%",
             f"{about}, worst distance from the target over -20 to 85 C, accepted parts")]


def transistor_trim_rows(path=TRIM_SUMMARY):
    """The 40-seed transistor trim search of make trim, from its committed summary."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the summary of make trim is missing")
    lines = path.read_text(errors="replace").splitlines()
    made = re.search(r"at commit (\w+)", lines[0]) if lines else None
    source = f"make trim at commit {made.group(1)}" if made else "make trim"
    rows = []
    for row in csv.DictReader(line for line in lines if not line.startswith("#")):
        try:
            rows += [(f"transistor_trim_sigma_27c_{row['corner']}_mv", float(row["sigma_vref_27c_mv"]), "mV",
                      f"mismatch only, {row['samples']} seeds, {source}"),
                     (f"transistor_trim_error_max_{row['corner']}_pct",
                      abs(float(row["worst_trimmed_error_pct"])), "%",
                      f"mismatch only, {row['samples']} seeds, {source}")]
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"{path}: a row cannot be read ({error})") from error
    if not rows:
        raise MeasurementError(f"{path}: no corner rows")
    return rows


def summarise(corners, samples, count, rng, process_rng):
    """Every figure of the summary, in its order, and the samples that the histogram shows."""
    landing = corners[LANDING_VDD]
    typical_supply = corners[TC_VDD]
    slow = landing["slow"]
    typical = typical_supply["typical"]
    temps = slow.temps
    cold = int(np.argmin(np.abs(temps - temps[0])))
    spread = spreads(samples)
    target = typical_vref(PROJECT_ROOT)
    mismatch = draw(spread, count, rng)
    positions = process_rng.standard_normal(count)
    rows = [("samples", count, "", f"each with a mismatch draw (seed {SEED}) and a process draw "
                                   f"(seed {PROCESS_SEED})"),
            ("process_corner_sigmas", CORNER_SIGMAS, "sigma",
             "slow and fast corners as -3 and +3 sigma of one process variable"),
            ("typical_vref_v", target, "V", "benches/vref_typical.inc")]

    # Land the mismatch draw at the slow corner
    print("yield_run: mismatch only, slow corner", file=sys.stderr, flush=True)
    vref_cold = evaluate(slow, mismatch)[cold]
    rows.append(("slow_nominal_vref_m20c_v", float(vref_model(slow)[0][cold]), "V",
                 "model at slow, 3.0 V, -20 C, no mismatch"))
    rows += landing_rows("slow", "mismatch only, model at slow, 3.0 V, -20 C", vref_cold, target, count)

    # Land the process and mismatch draws at 3.0 V, -20 C
    print(f"yield_run: process and mismatch at {LANDING_VDD:.1f} V, -20 C", file=sys.stderr, flush=True)
    landing_cold = {name: coldest(params) for name, params in landing.items()}
    process_cold = evaluate_process(landing_cold, positions, mismatch)[cold]
    process_alone = evaluate_process(landing_cold, positions, Mismatch())[cold]
    rows.append(("process_nominal_vref_m20c_v", float(vref_model(landing["typical"])[0][cold]), "V",
                 "model at typical process, 3.0 V, -20 C, no mismatch"))
    rows.append(("process_alone_sigma_vref_m20c_mv", float(np.std(process_alone, ddof=1) * 1e3), "mV",
                 "process only, 3.0 V, -20 C"))
    rows += landing_rows("process", "process and mismatch, 3.0 V, -20 C", process_cold, target, count)

    # Set the model's sigmas beside the transistor mismatch sigma
    for netlist, sigma in TRANSISTOR_SIGMA_MV.items():
        rows.append((f"transistor_sigma_{netlist}_mv", sigma, "mV",
                     f"mismatch only, mismatch bench at slow, 3.0 V, -20 C, 40 seeds, {netlist} gcr_core and "
                     f"gcr_squarer"))

    # Compare each group's share with the block run's own figure
    for group, bench in (("delta_vbe", "array_delta_vbe"), ("vos", "opamp_offset"), ("mirror", "core_mirror"),
                         ("copy", "core_copy_ratio"), ("r1a_r1b", "core_resistors"),
                         ("squarer", "squarer_mismatch")):
        share = evaluate(slow, draw(spread, min(count, 4000), np.random.default_rng(SEED), only=group))[cold]
        block = samples[bench][BLOCK_FIGURES[bench][1]]
        rows.append((f"share_{group}_model_mv", float(np.std(share, ddof=1) * 1e3), "mV",
                     "mismatch only, model at slow, this group alone"))
        rows.append((f"share_{group}_block_mv", float(np.std(block, ddof=1)), "mV",
                     f"{bench}, {len(block)} samples"))

    # Take the corners' own box TC at the TC supply
    for name in CORNERS:
        curve = vref_model(typical_supply[name])[0][:, None]
        rows.append((f"{name}_nominal_tc_ppm", float(box_tc_ppm(temps, curve)[0]), "ppm/C",
                     f"model at {name} process, {TC_VDD:.1f} V, no mismatch"))

    # Spread the box TC of the mismatch draw at typical
    print("yield_run: mismatch only, typical corner", file=sys.stderr, flush=True)
    tc = box_tc_ppm(temps, evaluate(typical, mismatch))
    rows += tc_rows("typical", "mismatch only, model at typical, 3.3 V, box method, -20 to 85 C", tc)

    # Spread the box TC of the process and mismatch draws at 3.3 V
    print(f"yield_run: process and mismatch at {TC_VDD:.1f} V", file=sys.stderr, flush=True)
    process_curves = evaluate_process(typical_supply, positions, mismatch)
    process_tc = box_tc_ppm(temps, process_curves)
    rows += tc_rows("process", "process and mismatch, 3.3 V, box method, -20 to 85 C", process_tc)

    # Trim every part, and set the transistor trim search beside it
    print(f"yield_run: production trim at {TRIM_TEMP:g} C, {TC_VDD:.1f} V", file=sys.stderr, flush=True)
    rows += trim_rows(temps, process_curves, target)
    rows += transistor_trim_rows()
    histogram = {"mismatch": (vref_cold, tc), "process": (process_cold, process_tc)}
    return rows, histogram, target


def write_csv(path, rows, command):
    lines = [f"# generated by {command}",
             "figure,value,unit,about"]
    for name, value, unit, about in rows:
        text = f"{value:d}" if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        lines.append(f"{name},{text},{unit},\"{about}\"")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def write_histogram(path, histogram, target, count, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80)
    labels = {"mismatch": "mismatch at slow (left) or typical (right)", "process": "process and mismatch"}
    colours = {"mismatch": "tab:blue", "process": "tab:orange"}

    # Draw VREF at 3.0 V, -20 C and the box TC at 3.3 V
    for name, (vref_cold, tc) in histogram.items():
        left.hist(vref_cold * 1e3, bins=60, histtype="step", color=colours[name], label=labels[name])
        right.hist(tc, bins=60, histtype="step", color=colours[name], label=labels[name])
    for bound in (1 - WINDOW, 1 + WINDOW):
        left.axvline(bound * target * 1e3, color="tab:red", linestyle="--", linewidth=1)
    right.axvline(TC_LIMIT, color="tab:red", linestyle="--", linewidth=1)
    left.set_xlabel("VREF at 3.0 V, -20 C (mV)")
    left.set_ylabel("samples")
    right.set_xlabel("Box TC at 3.3 V (ppm/C)")
    right.legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Error model, {count} samples ({run})", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if Path(path).stat().st_size > 100_000:
        raise MeasurementError(f"{path}: the histogram is larger than 100 kB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.yield_run",
                                     description="Draw mismatch and process samples of the model's parameters "
                                                 "and write the yield summary.")
    parser.add_argument("--samples", type=int, default=20000)
    parser.add_argument("--blocks", required=True, help="signoff run folder of the block benches with samples")
    parser.add_argument("--models", required=True,
                        help="signoff run folder of the model bench at slow, typical and fast, at 3.0 and 3.3 V")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--histogram", required=True)
    args = parser.parse_args(argv)
    if args.samples < 100:
        print("yield_run: at least 100 samples are needed", file=sys.stderr)
        return 1

    try:
        temps = temperature_grid()[3]
        corners = load_corners(args.models, temps)
        print(f"yield_run: reading the block samples in {args.blocks}", file=sys.stderr, flush=True)
        samples = read_block_samples(args.blocks)
        print(f"yield_run: drawing {args.samples} samples", file=sys.stderr, flush=True)
        rows, histogram, target = summarise(corners, samples, args.samples, np.random.default_rng(SEED),
                                            np.random.default_rng(PROCESS_SEED))
        command = (f"make yield N={args.samples} at commit {commit()} (python3 -m gavcurveref.yield_run "
                   f"--samples {args.samples}), block runs {args.blocks}, model runs {args.models}")
        write_csv(args.csv, rows, command)
        write_histogram(args.histogram, histogram, target, args.samples,
                        f"make yield N={args.samples} at commit {commit()}, block runs {args.blocks}")
    except (MeasurementError, OSError) as error:
        print(f"yield_run: cannot be judged: {error}", file=sys.stderr)
        return 1
    print(f"yield_run: wrote {args.csv} and {args.histogram}", file=sys.stderr)
    for name, value, unit, _ in rows:
        print(f"{name} = {value:.6g}" if not isinstance(value, (int, np.integer)) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
