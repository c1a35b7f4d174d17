#!/usr/bin/env python3
"""Block runs of the plan review"""

import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Each run is a deck, a corner and its overrides
RUNS = [
    ("npn_vbe", "typical", []),
    ("squarer_temp", "typical", []),
    ("squarer_temp", "slow", []),
    ("squarer_temp", "fast", []),
    ("vref_squarer_open", "typical", []),
    ("opamp_ac", "typical", []),
    ("opamp_ac", "fast", ["--vdd", "3.0", "--tag", "_3v0"]),
    ("pdshift_toggle", "typical", []),
    ("pdshift_toggle", "slow", ["--vdd", "3.6", "--vddd", "1.08", "--tag", "_ss_3v6"]),
    ("pdshift_toggle", "slow", ["--process", "sf", "--vdd", "3.6", "--vddd", "1.08", "--tag", "_sf_3v6"]),
]

# Each sampled run is a deck, a corner, its seeds and the figure whose spread is wanted
SAMPLED = [
    ("array_delta_vbe", "slow", range(1, 41), "delta_vbe_mv"),
    ("opamp_offset", "typical", range(1, 21), "offset_mv"),
]


def run(deck, corner, extra):
    command = [sys.executable, str(ROOT / "scripts/blockrun.py"), str(ROOT / f"benches/blocks/{deck}.sp"), "--corner", corner, *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+)\s*=\s*(\S+)$", result.stdout, re.M))
    if result.returncode != 0 or not figures:
        raise SystemExit(f"blocks: {deck} at {corner} {' '.join(extra)} failed\n{result.stdout}{result.stderr}")
    return figures


def main():
    for deck, corner, extra in RUNS:
        print(f"blocks: {deck} at {corner} {' '.join(extra)}", flush=True)
        for name, value in run(deck, corner, extra).items():
            print(f"  {name} = {value}")

    for deck, corner, seeds, figure in SAMPLED:
        print(f"blocks: {deck} at {corner}, seeds {seeds.start} to {seeds.stop - 1}", flush=True)
        values = []
        for seed in seeds:
            figures = run(deck, corner, ["--seed", str(seed), "--tag", f"_seed{seed}"])
            if figure not in figures:
                raise SystemExit(f"blocks: {deck} seed {seed} printed no {figure}")
            values.append(float(figures[figure]))
        print(f"  {figure}_mean = {statistics.mean(values):.4g}")
        print(f"  {figure}_sigma = {statistics.stdev(values):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
