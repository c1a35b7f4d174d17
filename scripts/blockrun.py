#!/usr/bin/env python3
"""Block bench runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = MODELS.parent / ".spiceinit"


def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff/gavcurveref.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"blockrun: no corner named {name}")


def model_lines(process, res, cap, hbt, mismatch):
    end = "_mismatch" if mismatch else ""
    diode = process if process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{process}{end}"), ("MOShv", f"mos_{process}{end}"), ("RES", f"res_{res}{end}"),
                ("CAP", f"cap_{cap}{end}"), ("HBT", f"hbt_{hbt}{end}"), ("DIO", f"dio_{diode}")]
    return [f".lib {MODELS}/corner{file}.lib {section}" for file, section in sections]


def main():
    parser = argparse.ArgumentParser(description="Run one block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--process")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddd", type=float)
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed")
    parser.add_argument("--tag", default="", help="suffix of the run folder")
    args = parser.parse_args()

    # Resolve the corner and its overrides
    corner = dict(corner_settings(args.corner))
    params = dict(corner.get("params", {}))
    process = args.process or corner["process"]
    temp = corner["temp"] if args.temp is None else args.temp
    vdd = corner["vdd"] if args.vdd is None else args.vdd
    if args.vddd is not None:
        params["vddd"] = args.vddd
    res, cap, hbt = (corner.get(key, "typ") for key in ("res", "cap", "hbt"))

    # Lay out the run folder
    deck = Path(args.deck).resolve()
    folder = ROOT / "build/blocks" / deck.stem / f"{args.corner}{args.tag}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")

    # Write the header, the netlists and the deck body
    lines = deck.read_text().splitlines()
    used = {line.split()[-1].lower() for line in lines if re.match(r"(?i)^x\S*\s", line)}
    netlists = sorted(path for path in (ROOT / "build/netlist").glob("*.spice") if path.stem.lower() in used)
    missing = {name for name in used if name.startswith("gcr_") or name == "gavcurveref"} - {path.stem.lower() for path in netlists}
    if missing:
        raise SystemExit(f"blockrun: no netlist for {', '.join(sorted(missing))} in build/netlist; run make netlist first")
    header = [lines[0], f"* {process}, {vdd} V, {temp} C, seed {args.seed}"]
    header += model_lines(process, res, cap, hbt, args.seed is not None)
    header += [f".option seed={args.seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    header += [f".param {name}={value}" for name, value in params.items()]
    header += [f'.include "{path}"' for path in netlists]
    body = [re.sub(r"\$ROOT\b", str(ROOT), line) for line in lines[1:]]
    (folder / "run.sp").write_text("\n".join(header + body) + "\n")

    # Run ngspice on one thread
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(MODELS.parents[3]))
    print(f"blockrun: {deck.name} at {args.corner} ({process}, {vdd} V, {temp} C) in {folder}", flush=True)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=1800)
    text = (folder / "run.log").read_text(errors="replace")
    for line in text.splitlines():
        if re.match(r"^\s*[A-Za-z_]\w*\s*=\s*[-+0-9.eE]+\s*$", line):
            print(line.strip())
    failed = result.returncode != 0 or re.search(r"(?im)^error|simulation\(s\) aborted|timestep too small", text)
    if failed:
        print(f"blockrun: the simulation failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
