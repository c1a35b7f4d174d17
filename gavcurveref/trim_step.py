"""Trim register with the macro"""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from gavcurveref import MeasurementError, run_command
from gavcurveref.measure import edges, window, window_mean
from gavcurveref.model import run_deck
from gavcurveref.post import check_running, pd_edges
from gavcurveref.rawdata import read_raw
from gavcurveref.trim_search import macro_lines, running_lines

PROJECT_ROOT = Path(__file__).resolve().parent.parent
RTL = PROJECT_ROOT / "rtl" / "gcr_trimctl.sv"
REGISTER = "gcr_trimctl.vvp"

TOP_CODE = 15
BOTTOM_CODE = 0
FINAL_WINDOW = 1e-6
WATCH = 1e-6

# Cap the step as power_up does through a wake, since coarser steps stall the kit's HBTs
MAX_STEP = 40e-9
PINS = ["v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
RECORD = ["v(vref)", "v(pd)", "v(trim_load)"] + PINS


@dataclass(frozen=True)
class Sequence:
    """Times of the register's inputs, all on falling clock edges.

    The first wake starts from the operating point with PD high and settles slowest. At slow it is
    still 0.16 mV below its last microsecond 18 us after the release, so it gets 20 us. The wake
    after the 2 us pulse is within 0.02 mV 15 us after its release there, so it gets 16 us.
    """
    clock_period: float = 100e-9
    edge: float = 1e-9
    reset_release: float = 0.3e-6
    first_load: float = 0.5e-6
    first_release: float = 1e-6
    first_settle: float = 20e-6
    load_delay: float = 0.5e-6
    power_down: float = 2e-6
    second_settle: float = 16e-6
    hold: float = 1.5e-6

    @property
    def second_entry(self):
        return self.first_release + self.first_settle

    @property
    def second_load(self):
        return self.second_entry + self.load_delay

    @property
    def second_release(self):
        return self.second_entry + self.power_down

    @property
    def third_load(self):
        return self.second_release + self.second_settle

    @property
    def end(self):
        return self.third_load + self.hold

    def loads(self):
        """Each load's time and code: two while PD is high, the last while PD is low."""
        return [(self.first_load, TOP_CODE), (self.second_load, BOTTOM_CODE), (self.third_load, TOP_CODE)]


def spice_time(seconds):
    """Time in microseconds from 1 us up, in nanoseconds below."""
    if seconds >= 1e-6:
        return f"{seconds * 1e6:.6g}u"
    return f"{seconds * 1e9:.6g}n"


def pwl(start, changes, edge):
    """PWL text that starts at one level and moves to each new level with the given edge."""
    points = [("0", start)]
    level = start
    for time, new in changes:
        points += [(spice_time(time), level), (spice_time(time + edge), new)]
        level = new
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


def stimulus(sequence):
    """Sources of the register's inputs and of PD, at the VDDD level."""
    high = "{vddd}"
    period, edge = sequence.clock_period, sequence.edge
    loads = sequence.loads()

    # Run the clock through the whole transient and release the reset
    lines = [f"vclk clk 0 pulse(0 {high} {spice_time(period / 2)} {spice_time(edge)} {spice_time(edge)} "
             f"{spice_time(period / 2 - edge)} {spice_time(period)})",
             f"vrst rst_n 0 {pwl('0', [(sequence.reset_release, high)], edge)}"]

    # Load for one clock period each time
    pulses = []
    for time, _ in loads:
        pulses += [(time, high), (time + period, "0")]
    lines.append(f"vload trim_load 0 {pwl('0', pulses, edge)}")

    # Present each code one clock period before its load and keep it until the next
    for bit in (3, 2, 1, 0):
        changes = [(time - period, high if code >> bit & 1 else "0") for time, code in loads]
        lines.append(f"vin{bit} trim_in{bit} 0 {pwl('0', changes, edge)}")

    # Hold PD high from the start, then power down once more for the second load
    changes = [(sequence.first_release, "0"), (sequence.second_entry, high), (sequence.second_release, "0")]
    lines.append(f"vpd pd_source 0 {pwl(high, changes, edge)}")
    return lines


def step_deck(header, netlist, register, sequence):
    inputs = "clk rst_n trim_load trim_in3 trim_in2 trim_in1 trim_in0 pd"
    logic_inputs = " ".join(f"d_{node}" for node in inputs.split())
    logic_outputs = " ".join(f"d_trim{bit}" for bit in (3, 2, 1, 0))
    return "\n".join([
        "gavcurveref trim register steps the code through PD",
        *macro_lines(header, netlist, drivers=False),
        "",
        "* Register inputs and PD from the chip's logic",
        *stimulus(sequence),
        "",
        "* Register RTL in Icarus, between bridges at the VDDD level",
        f"abridge_in [{inputs}] [{logic_inputs}] vddd_input",
        f"aregister [{logic_inputs}] [{logic_outputs}] gcr_trimctl",
        f"abridge_out [{logic_outputs}] [trim3_source trim2_source trim1_source trim0_source] vddd_output",
        ".model vddd_input adc_bridge in_low={vddd/2} in_high={vddd/2}",
        f'.model gcr_trimctl d_cosim simulation="ivlng" sim_args=["{register}"]',
        ".model vddd_output dac_bridge out_low=0 out_high={vddd} "
        f"t_rise={spice_time(sequence.edge)} t_fall={spice_time(sequence.edge)}",
        "",
        "* Solve with KLU, which takes a fifth less CPU a time point than the default solver here",
        ".option klu",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "* Keep the default trtol, which XSPICE would lower to 1 for the whole circuit",
        "set xtrtol=7",
        f"save {' '.join(RECORD)}",
        f"tran 10n {spice_time(sequence.end)} 0 {spice_time(MAX_STEP)}",
        f"write trim_step.raw {' '.join(RECORD)}",
        ".endc",
        ".end",
    ]) + "\n"


def reference_deck(header, netlist):
    lines = ["gavcurveref VREF at codes 15 and 0 through ideal drivers",
             *running_lines(header, netlist),
             "",
             ".control",
             "set num_threads=1",
             "set filetype=binary",
             "* Write every node, because ngspice puts the operating point's scale ahead of a list of",
             "* vectors, which names VREF twice"]
    for code in (TOP_CODE, BOTTOM_CODE):
        lines += ["", f"* Settle at code {code}", f"alter vtrim_code dc = {code}", "op",
                  f"write trim_step_code{code}.raw"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def pin_codes(time, pins, threshold, t0, t1):
    """Codes that the TRIM pins show from t0 to t1."""
    bits = [window(time, level, t0, t1)[1] > threshold for level in pins]
    return sorted({int(sum(int(bit) << (3 - index) for index, bit in enumerate(sample)))
                   for sample in zip(*bits)})


def landed(time, vref, pins, threshold, end, code, name):
    """Mean VREF over the window before end, with the pins checked to show code."""
    shown = pin_codes(time, pins, threshold, end - FINAL_WINDOW, end)
    if shown != [code]:
        raise MeasurementError(f"the TRIM pins show code {', '.join(map(str, shown))} where code {code} "
                               f"was loaded, before {name}")
    level = window_mean(time, vref, end - FINAL_WINDOW, end)
    check_running(level, f"at code {code}, before {name}")
    return level


def reference(folder, code):
    level = read_raw(Path(folder) / f"trim_step_code{code}.raw", "op", ["v(vref)"]).value("v(vref)")
    check_running(level, f"at code {code} through the ideal drivers")
    return level


def count(found, expected, what, path):
    if len(found) != expected:
        raise MeasurementError(f"{path}: {len(found)} {what} where the sequence makes {expected}")


def measure(folder, end):
    """Figures of one run from its transient and its two reference points."""
    path = Path(folder) / "trim_step.raw"
    record = read_raw(path, "tran", RECORD, scale="time")
    time, vref = record.scale, record["v(vref)"]
    if time[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"{path}: the record stops at {time[-1] * 1e6:.4g} us, before the sequence "
                               f"ends at {end * 1e6:.4g} us")

    # Find both releases, the entry between them and the three loads
    rising, falling, starts = pd_edges(time, record["v(pd)"], path)
    count(falling, 2, "PD releases", path)
    count(rising, 1, "PD entries", path)
    count(starts, 1, "starts of a PD entry", path)
    high = float(record["v(pd)"].max())
    loads = edges(time, record["v(trim_load)"], high / 2, "rising")
    count(loads, 3, "loads", path)
    if not loads[0] < falling[0] < starts[0] < loads[1] < falling[1] < loads[2]:
        raise MeasurementError(f"{path}: the loads and PD edges are out of order")
    if time[-1] - loads[2] < WATCH:
        raise MeasurementError(f"{path}: the record ends {(time[-1] - loads[2]) * 1e6:.3g} us after the load "
                               f"while PD is low, short of {WATCH * 1e6:.3g} us")

    # Read VREF before the second power-down and before the load while PD is low
    pins = [record[name] for name in PINS]
    vref_top = landed(time, vref, pins, high / 2, starts[0], TOP_CODE, "the second power-down")
    vref_bottom = landed(time, vref, pins, high / 2, loads[2], BOTTOM_CODE, "the load while PD is low")

    # Take the largest move of VREF after the load while PD is low
    _, after = window(time, vref, loads[2], time[-1])
    shift = float(np.max(np.abs(after - vref_bottom)))

    reference_top = reference(folder, TOP_CODE)
    reference_bottom = reference(folder, BOTTOM_CODE)
    return {"vref_code15_v": vref_top,
            "vref_code0_v": vref_bottom,
            "reference_code15_v": reference_top,
            "reference_code0_v": reference_bottom,
            "code15_error_mv": (vref_top - reference_top) * 1e3,
            "code0_error_mv": (vref_bottom - reference_bottom) * 1e3,
            "shift_after_load_mv": shift * 1e3}


def compile_register(folder):
    target = Path(folder) / REGISTER
    command = ["iverilog", "-g2012", "-o", str(target), str(RTL)]
    print(f"trim_step: compiling {RTL.name} with iverilog", file=sys.stderr, flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"iverilog failed on {RTL.name}: {result.stderr.strip()}")
    return target


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, measure_only):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    sequence = Sequence()
    if not measure_only:
        register = compile_register(folder)
        run_deck(folder, "trim_step_reference", reference_deck(header, netlist), caller="trim_step", timeout=600)
        print(f"trim_step: compile and reference points took {cpu_seconds():.1f} s of CPU", file=sys.stderr,
              flush=True)
        run_deck(folder, "trim_step", step_deck(header, netlist, register, sequence), caller="trim_step",
                 timeout=900)
        print(f"trim_step: both runs took {cpu_seconds():.1f} s of CPU", file=sys.stderr, flush=True)
    return measure(folder, sequence.end)


def main(argv=None):
    return run_command("trim_step", "Run gcr_trimctl's RTL with the macro and step the code through PD.", run, argv)


if __name__ == "__main__":
    sys.exit(main())
