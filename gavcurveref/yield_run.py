"""Yield of the reference on the error model"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError
from gavcurveref.model import Mismatch, load_parameters, temperature_grid, vref_model
from gavcurveref.post import PROJECT_ROOT, typical_vref

SEED = 1
WINDOW = 0.03
TC_LIMIT = 15.0
TC_STRETCH = 8.0
MINIMUM_SAMPLES = 10
CHUNK = 2000

# Whole-macro mismatch sigma at slow, 3.0 V, -20 C over the 40 fixed seeds (Layout, Mismatch on the extracted cells)
TRANSISTOR_SIGMA_MV = {"extracted": 9.42, "schematic": 7.68}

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
    for bench, (names, share) in BLOCK_FIGURES.items():
        logs = sorted((folder / "spec" / bench).glob(f"{corner}_sample_*/run.log"))
        if len(logs) < MINIMUM_SAMPLES:
            raise MeasurementError(f"{folder / 'spec' / bench}: {len(logs)} sample runs at {corner}, "
                                   f"at least {MINIMUM_SAMPLES} needed")
        rows = [read_figures(log, names + [share]) for log in logs]
        samples[bench] = {name: np.array([row[name] for row in rows]) for name in names + [share]}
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


def box_tc_ppm(temps, curves, nominal=27.0):
    reference = np.array([np.interp(nominal, temps, curve) for curve in curves.T])
    return (curves.max(axis=0) - curves.min(axis=0)) / reference / (temps[-1] - temps[0]) * 1e6


def summarise(slow, typical, fast, samples, count, rng):
    """Every figure of the summary, in its order."""
    temps = slow.temps
    cold = int(np.argmin(np.abs(temps - temps[0])))
    spread = spreads(samples)
    target = typical_vref(PROJECT_ROOT)

    # Run the slow corner with every group
    mismatch = draw(spread, count, rng)
    vref_cold = evaluate(slow, mismatch)[cold]
    landed = np.abs(vref_cold - target) <= WINDOW * target
    nominal_cold = float(vref_model(slow)[0][cold])

    # Run the typical corner with the same draw
    tc = box_tc_ppm(typical.temps, evaluate(typical, mismatch))
    nominal_tc = float(box_tc_ppm(typical.temps, vref_model(typical)[0][:, None])[0])

    rows = [("samples", count, "", "mismatch draws, seed 1"),
            ("typical_vref_v", target, "V", "benches/vref_typical.inc"),
            ("slow_nominal_vref_m20c_v", nominal_cold, "V", "model at slow, 3.0 V, -20 C, no mismatch"),
            ("slow_mean_vref_m20c_v", float(np.mean(vref_cold)), "V", "model at slow, 3.0 V, -20 C"),
            ("slow_sigma_vref_m20c_mv", float(np.std(vref_cold, ddof=1) * 1e3), "mV",
             "model at slow, 3.0 V, -20 C"),
            ("slow_landed_share", float(np.mean(landed)), "", f"within {WINDOW:.0%} of typical VREF"),
            ("slow_landed_count", int(np.sum(landed)), "", f"of {count}")]
    for netlist, sigma in TRANSISTOR_SIGMA_MV.items():
        rows.append((f"transistor_sigma_{netlist}_mv", sigma, "mV",
                     f"mismatch bench, 40 seeds, {netlist} gcr_core and gcr_squarer"))

    # Compare each group's share with the block run's own figure
    for group, bench in (("delta_vbe", "array_delta_vbe"), ("vos", "opamp_offset"), ("mirror", "core_mirror"),
                         ("copy", "core_copy_ratio"), ("r1a_r1b", "core_resistors"),
                         ("squarer", "squarer_mismatch")):
        share = evaluate(slow, draw(spread, min(count, 4000), np.random.default_rng(SEED), only=group))[cold]
        block = samples[bench][BLOCK_FIGURES[bench][1]]
        rows.append((f"share_{group}_model_mv", float(np.std(share, ddof=1) * 1e3), "mV", "model, this group alone"))
        rows.append((f"share_{group}_block_mv", float(np.std(block, ddof=1)), "mV",
                     f"{bench}, {len(block)} samples"))

    for name, params in (("slow", slow), ("fast", fast)):
        curve = vref_model(params)[0][:, None]
        rows.append((f"{name}_nominal_tc_ppm", float(box_tc_ppm(params.temps, curve)[0]), "ppm/C",
                     f"model at {name}, no mismatch, process corner"))
    rows += [("typical_nominal_tc_ppm", nominal_tc, "ppm/C", "model at typical, no mismatch"),
             ("typical_tc_mean_ppm", float(np.mean(tc)), "ppm/C", "box method, -20 to 85 C"),
             ("typical_tc_median_ppm", float(np.median(tc)), "ppm/C", "box method, -20 to 85 C"),
             ("typical_tc_p95_ppm", float(np.percentile(tc, 95)), "ppm/C", "box method, -20 to 85 C"),
             ("typical_tc_max_ppm", float(np.max(tc)), "ppm/C", "box method, -20 to 85 C"),
             ("typical_tc_share_within_15", float(np.mean(tc <= TC_LIMIT)), "", "share at most 15 ppm/C"),
             ("typical_tc_share_within_8", float(np.mean(tc <= TC_STRETCH)), "", "share at most 8 ppm/C")]
    return rows, vref_cold, tc, target


def write_csv(path, rows, command):
    lines = [f"# generated by {command}",
             "figure,value,unit,about"]
    for name, value, unit, about in rows:
        text = f"{value:d}" if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        lines.append(f"{name},{text},{unit},\"{about}\"")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def write_histogram(path, vref_cold, tc, target, count):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    left.hist(vref_cold * 1e3, bins=60, color="tab:blue")
    for bound in (1 - WINDOW, 1 + WINDOW):
        left.axvline(bound * target * 1e3, color="tab:red", linestyle="--", linewidth=1)
    left.set_xlabel("VREF at slow, 3.0 V, -20 C (mV)")
    left.set_ylabel("samples")
    right.hist(tc, bins=60, color="tab:green")
    right.axvline(TC_LIMIT, color="tab:red", linestyle="--", linewidth=1)
    right.set_xlabel("Box TC at typical (ppm/C)")
    figure.suptitle(f"Error model, {count} mismatch samples", fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    if Path(path).stat().st_size > 100_000:
        raise MeasurementError(f"{path}: the histogram is larger than 100 kB")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gavcurveref.yield_run",
                                     description="Draw mismatch samples of the model's parameters and write the "
                                                 "yield summary.")
    parser.add_argument("--samples", type=int, default=20000)
    parser.add_argument("--blocks", required=True, help="signoff run folder of the block benches with samples")
    parser.add_argument("--slow", required=True, help="model run folder at the slow corner")
    parser.add_argument("--typical", required=True, help="model run folder at the typical corner")
    parser.add_argument("--fast", required=True, help="model run folder at the fast corner")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--histogram", required=True)
    args = parser.parse_args(argv)
    if args.samples < 100:
        print("yield_run: at least 100 samples are needed", file=sys.stderr)
        return 1

    try:
        temps = temperature_grid()[3]
        print(f"yield_run: reading the model runs {args.slow}, {args.typical} and {args.fast}", file=sys.stderr,
              flush=True)
        slow = load_parameters(args.slow, temps)
        typical = load_parameters(args.typical, temps)
        fast = load_parameters(args.fast, temps)
        print(f"yield_run: reading the block samples in {args.blocks}", file=sys.stderr, flush=True)
        samples = read_block_samples(args.blocks)
        print(f"yield_run: drawing {args.samples} samples", file=sys.stderr, flush=True)
        rows, vref_cold, tc, target = summarise(slow, typical, fast, samples, args.samples,
                                                 np.random.default_rng(SEED))
        command = (f"python3 -m gavcurveref.yield_run --samples {args.samples} (make yield N={args.samples}), "
                   f"block samples from {args.blocks}")
        write_csv(args.csv, rows, command)
        write_histogram(args.histogram, vref_cold, tc, target, args.samples)
    except (MeasurementError, OSError) as error:
        print(f"yield_run: cannot be judged: {error}", file=sys.stderr)
        return 1
    for name, value, unit, _ in rows:
        print(f"{name} = {value:.6g}" if not isinstance(value, (int, np.integer)) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
