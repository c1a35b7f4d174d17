"""Device stress over power-up and wake"""

import fnmatch
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError, run_command
from gavcurveref.measure import worst_case
from gavcurveref.rawdata import read_raw

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DECK = PROJECT_ROOT / "benches" / "stress.sp"
ASSEMBLY = PROJECT_ROOT / "spice" / "gavcurveref.spice"
SUPPLIES = PROJECT_ROOT / "benches" / "supplies.inc"
TRIM_DRIVERS = PROJECT_ROOT / "benches" / "trim_drivers.inc"
CASES = ("sequence", "pdhigh", "slow")
TOP = ("xdut", ("vdda", "vddd", "0", "pd", "trim3", "trim2", "trim1", "trim0", "vref"), "gavcurveref")
GROUNDS = {"0", "gnd"}

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
NPN_MODELS = {"npn13g2"}
MOS_PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}

# Devices that see the whole VDDA by design, each with the reason
RAIL_DEVICES = {
    "xdut.xblocks.xpdshift.*": "level shifter, switches between VSS and VDDA",
    "xdut.xblocks.xtrimshift*": "trim bit level shifter, switches between VSS and VDDA",
}
RAIL_GATES = {
    "xdut.xblocks.en": "PD switch, gate driven to VSS in power-down",
    "xdut.xblocks.en_b": "PD switch, gate driven to VDDA in power-down",
}


@dataclass
class Subcircuit:
    name: str
    ports: list[str]
    instances: list[tuple[str, list[str], str]] = field(default_factory=list)


@dataclass
class Device:
    name: str
    model: str
    terminals: dict[str, str]

    @property
    def kind(self):
        return "npn" if self.model in NPN_MODELS else "mos"


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError(f"continuation line with nothing to continue: '{stripped}'")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_netlist(paths):
    """Read the subcircuits of SPICE files, with their X instances."""
    subcircuits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: netlist is missing")
        current = None
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}: .subckt {words[1]} opens inside {current.name}")
                if len(words) < 2:
                    raise MeasurementError(f"{path}: .subckt without a name")
                ports = [word for word in words[2:] if "=" not in word]
                current = Subcircuit(words[1], ports)
            elif words[0] == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends without .subckt")
                subcircuits[current.name] = current
                current = None
            elif current is not None and words[0][0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if len(nodes) < 2:
                    raise MeasurementError(f"{path}: instance {words[0]} names no subcircuit")
                current.instances.append((words[0], nodes[:-1], nodes[-1]))
            elif current is not None and words[0][0] in "mqj":
                raise MeasurementError(f"{path}: built-in device {words[0]} in {current.name} is not a kit device")
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def flatten(subcircuits, top=TOP):
    """List every hv MOS and npn13G2 below the top instance with its nets."""
    instance, nodes, model = top
    devices = []

    def walk(path, model, nodes, depth):
        if depth > 20:
            raise MeasurementError(f"{path}: the hierarchy is deeper than 20 levels")
        cell = subcircuits[model]
        if len(nodes) != len(cell.ports):
            raise MeasurementError(f"{path}: {len(nodes)} nodes for the {len(cell.ports)} ports of {model}")
        nets = dict(zip(cell.ports, nodes))
        for name, local_nodes, child in cell.instances:
            mapped = [net_name(nets, path, node) for node in local_nodes]
            child_path = f"{path}.{name}"
            if child in MOS_MODELS:
                devices.append(Device(child_path, child, terminal_map(child_path, mapped, "dgsb")))
            elif child in NPN_MODELS:
                devices.append(Device(child_path, child, terminal_map(child_path, mapped, ("c", "b", "e", "bn"))))
            elif child in subcircuits:
                walk(child_path, child, mapped, depth + 1)

    if model not in subcircuits:
        raise MeasurementError(f"the netlist has no subcircuit {model}")
    walk(instance, model, list(nodes), 0)
    if not devices:
        raise MeasurementError(f"{instance} holds no hv MOS or npn13G2")
    return devices


def net_name(nets, path, node):
    if node in nets:
        return nets[node]
    if node in GROUNDS:
        return "0"
    return f"{path}.{node}"


def terminal_map(path, nodes, names):
    if len(nodes) != len(names):
        raise MeasurementError(f"{path}: {len(nodes)} terminals where the device has {len(names)}")
    return dict(zip(names, nodes))


def vector_names(devices):
    nets = {net for device in devices for net in device.terminals.values() if net != "0"}
    return sorted(f"v({net})" for net in nets)


def voltage(record, net):
    if net == "0":
        return np.zeros_like(record.scale)
    return record[f"v({net})"]


def device_stress(device, record):
    """Worst terminal-pair voltages of one device over one record."""
    wave = {terminal: voltage(record, net) for terminal, net in device.terminals.items()}
    if device.kind == "mos":
        return {name: float(np.max(np.abs(wave[a] - wave[b]))) for name, (a, b) in MOS_PAIRS.items()}
    return {"vce": float(np.max(wave["c"] - wave["e"])),
            "veb": float(np.max(wave["e"] - wave["b"])),
            "vcb": float(np.max(wave["c"] - wave["b"]))}


def rail_reason(device, rail=RAIL_DEVICES, rail_gates=RAIL_GATES):
    for pattern, reason in rail.items():
        if fnmatch.fnmatchcase(device.name, pattern):
            return reason
    return rail_gates.get(device.terminals.get("g"))


def measure(folder, netlists, top=TOP, rail=RAIL_DEVICES, rail_gates=RAIL_GATES, cases=CASES):
    """Figures of the stress run from its raw files and its netlist."""
    folder = Path(folder)
    devices = flatten(parse_netlist(netlists), top)
    names = vector_names(devices)

    # Take each device's worst over every case
    worst = {device.name: {} for device in devices}
    for case in cases:
        record = read_raw(folder / f"stress_{case}.raw", "tran", names, scale="time")
        for device in devices:
            for pair, value in device_stress(device, record).items():
                if value > worst[device.name].get(pair, (-np.inf, ""))[0]:
                    worst[device.name][pair] = (value, case)

    # Split the rail devices from the signal path
    groups = {"signal": {}, "rail": {}, "npn": {}}
    for device in devices:
        pairs = worst[device.name]
        if device.kind == "npn":
            groups["npn"][device.name] = pairs
        else:
            groups["rail" if rail_reason(device, rail, rail_gates) else "signal"][device.name] = pairs

    figures = {"stress_devices": len(devices)}
    report = []
    for group in ("signal", "rail"):
        members = {name: max(value for value, _ in pairs.values()) for name, pairs in groups[group].items()}
        if members:
            name, value = worst_case(members, "max")
            figures[f"stress_{group}_max_v"] = value
            report.append(f"worst {group} device {name}: {value:.4g} V")
    if groups["npn"]:
        for pair in ("vce", "veb", "vcb"):
            members = {name: pairs[pair][0] for name, pairs in groups["npn"].items()}
            name, value = worst_case(members, "max")
            figures[f"npn_{pair}_max_v"] = value
            report.append(f"worst npn13G2 {pair.upper()} {name}: {value:.4g} V")
    if "stress_signal_max_v" not in figures:
        raise MeasurementError("no signal-path MOS was found, so the signal-path stress is undecided")

    # Keep the whole table beside the raw files
    lines = [f"{'device':48} {'group':6} " + " ".join(f"{pair:>14}" for pair in ("vgs/vce", "vgd/veb", "vds/vcb"))]
    for group, members in groups.items():
        for name in sorted(members, key=lambda key: -max(value for value, _ in members[key].values())):
            cells = [f"{value:7.3f} {case:>6}" for value, case in members[name].values()]
            lines.append(f"{name:48} {group:6} " + " ".join(cells))
    (folder / "stress_report.txt").write_text("\n".join(lines) + "\n")
    return figures, report


def case_spans(lines, runs):
    """Line spans of the deck's cases, each from its first line to the write after its tran."""
    spans = []
    start = None
    for index, run in enumerate(runs):
        writes = [i for i in range(run + 1, len(lines)) if lines[i].strip().lower().startswith("write ")]
        if not writes:
            raise MeasurementError(f"{DECK}: the tran line of case {CASES[index]} has no write after it")
        if start is None:
            control = [i for i, line in enumerate(lines[:run]) if line.strip().lower() in (".control", "")
                       or line.strip().lower().startswith("set ")]
            start = max(control) + 1
        spans.append((start, writes[0]))
        start = writes[0] + 1
    return spans


def write_deck(folder, header, netlist, case=None):
    """Write the run deck, which saves only the nets of the devices' terminals, for one case or all of them."""
    devices = flatten(parse_netlist([netlist, ASSEMBLY]))
    text = DECK.read_text()
    lines = text.splitlines()
    fixture = [i for i, line in enumerate(lines) if line.strip().lower() == ".include fixture.inc"]
    runs = [i for i, line in enumerate(lines) if line.strip().lower().startswith("tran ")]
    if len(fixture) != 1 or len(runs) != len(CASES):
        raise MeasurementError(f"{DECK}: expected one '.include fixture.inc' line and {len(CASES)} tran lines")

    # Leave out the other cases when one is chosen
    dropped = set()
    if case is not None:
        if case not in CASES:
            raise MeasurementError(f"stress case {case} is none of {', '.join(CASES)}")
        for name, (start, end) in zip(CASES, case_spans(lines, runs)):
            if name != case:
                dropped.update(range(start, end + 1))

    # Replace the fixture with the header, the cells and the assembly
    setup = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{ASSEMBLY}"', f'.include "{SUPPLIES}"',
             f'.include "{TRIM_DRIVERS}"',
             f"{TOP[0]} {' '.join(TOP[1])} {TOP[2]}"]

    # Save the terminal nets before every run, because reset clears the list
    saves = [f"save {' '.join(chunk)}" for chunk in chunks(vector_names(devices), 8)]
    body = []
    for index, line in enumerate(lines):
        if index in dropped:
            continue
        if index == fixture[0]:
            body += setup
            continue
        if index in runs:
            body += saves
        body.append(line)
    deck = Path(folder) / "stress_run.sp"
    deck.write_text("\n".join(body) + "\n")
    return deck


def chunks(items, size):
    return [items[i:i + size] for i in range(0, len(items), size)]


def run(folder, header, netlist, case=None):
    deck = write_deck(folder, header, netlist, case)
    print(f"stress: running ngspice on {deck}", file=sys.stderr, flush=True)
    with open(Path(folder) / "stress_run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=1500)
    text = (Path(folder) / "stress_run.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"(?im)^error|timestep too small|simulation\(s\) aborted", text):
        raise MeasurementError(f"ngspice failed on {deck}, see stress_run.log")


def case_from_environment():
    """The case that the row's stress_case parameter chooses, counted from 1, or None for all three."""
    value = os.environ.get("SIGNOFF_STRESS_CASE")
    if value is None:
        return None
    try:
        number = float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_STRESS_CASE is '{value}', not a number") from None
    if number != int(number) or not 1 <= number <= len(CASES):
        raise MeasurementError(f"SIGNOFF_STRESS_CASE is {value}, not a whole number from 1 to {len(CASES)}")
    return CASES[int(number) - 1]


def worst_stress(folder, measure_only):
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    case = case_from_environment()
    cases = CASES if case is None else (case,)
    if not measure_only:
        run(folder, os.environ["SIGNOFF_HEADER"], netlist, case)
    print(f"stress: measuring {', '.join(cases)} in {folder}", file=sys.stderr, flush=True)
    figures, report = measure(folder, [netlist, ASSEMBLY], cases=cases)
    for line in report:
        print(f"stress: {line}", file=sys.stderr)
    return figures


def main(argv=None):
    return run_command("stress", "Run the stress deck at the signoff corner and print the worst terminal-pair "
                       "voltages.", worst_stress, argv, digits=6)


if __name__ == "__main__":
    sys.exit(main())
